* source_mirror: written by aalbiasprims.views from aalbiasprims.cells
.subckt source_mirror in VDD out0 out1
XMin in in VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=4
XMout0 out0 in VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=4
XMout1 out1 in VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=4
XMdummy VDD VDD VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=6
.ends source_mirror
