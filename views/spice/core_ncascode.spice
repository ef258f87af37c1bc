* core_ncascode: written by aalbiasprims.views from aalbiasprims.cells
.subckt core_ncascode vcn gp db VSS
XMmcore gp vcn db VSS sg13_lv_nmos w=4u l=1u ng=1 m=4
XMdummy_db db VSS db VSS sg13_lv_nmos w=4u l=1u ng=1 m=2
.ends core_ncascode
