* core_pair: written by aalbiasprims.views from aalbiasprims.cells
.subckt core_pair na VSS db sb
XMma na na VSS VSS sg13_lv_nmos w=6u l=2u ng=1 m=4
XMmb db na sb VSS sg13_lv_nmos w=6u l=2u ng=1 m=60
XMdummy VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 m=4
XMdummy_sb sb VSS sb VSS sg13_lv_nmos w=6u l=2u ng=1 m=60
.ends core_pair
