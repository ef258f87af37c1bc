* sink_mirror: written by aalbiasprims.views from aalbiasprims.cells
.subckt sink_mirror in VSS out0 out1 out2 out3
XMin in in VSS VSS sg13_lv_nmos w=2u l=6u ng=1 m=2
XMout0 out0 in VSS VSS sg13_lv_nmos w=2u l=6u ng=1 m=4
XMout1 out1 in VSS VSS sg13_lv_nmos w=2u l=6u ng=1 m=4
XMout2 out2 in VSS VSS sg13_lv_nmos w=2u l=6u ng=1 m=4
XMout3 out3 in VSS VSS sg13_lv_nmos w=2u l=6u ng=1 m=4
XMdummy VSS VSS VSS VSS sg13_lv_nmos w=2u l=6u ng=1 m=18
.ends sink_mirror
