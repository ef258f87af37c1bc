* core_pair: written by aalbiasprims.views from aalbiasprims.cells
.subckt core_pair g da VSS db sb
XMma da g VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=2
XMmb db g sb VSS sg13_lv_nmos w=2u l=1u ng=1 m=8
XMdummy VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=2
XMdummy_sb sb VSS sb VSS sg13_lv_nmos w=2u l=1u ng=1 m=8
.ends core_pair
