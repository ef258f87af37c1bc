* core_mirror: written by aalbiasprims.views from aalbiasprims.cells
.subckt core_mirror gp VDD pa pc
XMmdiode gp gp VDD VDD sg13_lv_pmos w=4u l=6u ng=1 m=4
XMmcore pa gp VDD VDD sg13_lv_pmos w=4u l=6u ng=1 m=4
XMmcopy pc gp VDD VDD sg13_lv_pmos w=4u l=6u ng=1 m=4
XMdummy VDD VDD VDD VDD sg13_lv_pmos w=4u l=6u ng=1 m=6
.ends core_mirror
