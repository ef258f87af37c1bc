* dist_sink: written by aalbiasprims.views from aalbiasprims.cells
.subckt dist_sink_cascode vcn go diode_m isnk0 isnk0_m isnk1 isnk1_m isnk2 isnk2_m isnk3 isnk3_m VSS
XMdiode go vcn diode_m VSS sg13_lv_nmos w=4u l=1u ng=1 m=2
XMisnk0 isnk0 vcn isnk0_m VSS sg13_lv_nmos w=4u l=1u ng=1 m=4
XMisnk1 isnk1 vcn isnk1_m VSS sg13_lv_nmos w=4u l=1u ng=1 m=4
XMisnk2 isnk2 vcn isnk2_m VSS sg13_lv_nmos w=4u l=1u ng=1 m=4
XMisnk3 isnk3 vcn isnk3_m VSS sg13_lv_nmos w=4u l=1u ng=1 m=4
XMdummy_isnk0_m isnk0_m VSS isnk0_m VSS sg13_lv_nmos w=4u l=1u ng=1 m=4
XMdummy_isnk1_m isnk1_m VSS isnk1_m VSS sg13_lv_nmos w=4u l=1u ng=1 m=4
XMdummy_isnk2_m isnk2_m VSS isnk2_m VSS sg13_lv_nmos w=4u l=1u ng=1 m=4
XMdummy_isnk3_m isnk3_m VSS isnk3_m VSS sg13_lv_nmos w=4u l=1u ng=1 m=4
XMdummy_diode_m diode_m VSS diode_m VSS sg13_lv_nmos w=4u l=1u ng=1 m=2
.ends dist_sink_cascode
.subckt dist_sink_mirror go diode_m VSS isnk0_m isnk1_m isnk2_m isnk3_m
XMdiode diode_m go VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=4
XMisnk0 isnk0_m go VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=8
XMisnk1 isnk1_m go VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=8
XMisnk2 isnk2_m go VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=8
XMisnk3 isnk3_m go VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=8
XMdummy VSS VSS VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=18
.ends dist_sink_mirror
.subckt dist_sink go vcn isnk0 isnk1 isnk2 isnk3 VSS
Xcascode vcn go diode_m isnk0 isnk0_m isnk1 isnk1_m isnk2 isnk2_m isnk3 isnk3_m VSS dist_sink_cascode
Xmirror go diode_m VSS isnk0_m isnk1_m isnk2_m isnk3_m dist_sink_mirror
.ends dist_sink
