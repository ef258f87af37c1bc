* core_ncascode: written by aalbiasprims.views from aalbiasprims.cells
.subckt core_ncascode vcn gp db go od isnk0 o0 VSS
XMmcore gp vcn db VSS sg13_lv_nmos w=4u l=1u ng=1 m=4
XMmdiode go vcn od VSS sg13_lv_nmos w=4u l=1u ng=1 m=4
XMmout isnk0 vcn o0 VSS sg13_lv_nmos w=4u l=1u ng=1 m=8
XMdummy_o0 o0 VSS o0 VSS sg13_lv_nmos w=4u l=1u ng=1 m=8
XMdummy_db db VSS db VSS sg13_lv_nmos w=4u l=1u ng=1 m=4
XMdummy_od od VSS od VSS sg13_lv_nmos w=4u l=1u ng=1 m=4
.ends core_ncascode
