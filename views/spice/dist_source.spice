* dist_source: written by aalbiasprims.views from aalbiasprims.cells
.subckt dist_source_cascode vcp isrc0 isrc0_m isrc1 isrc1_m VDD
XMisrc0 isrc0 vcp isrc0_m VDD sg13_lv_pmos w=4u l=1u ng=1 m=4
XMisrc1 isrc1 vcp isrc1_m VDD sg13_lv_pmos w=4u l=1u ng=1 m=4
XMdummy_isrc0_m isrc0_m VDD isrc0_m VDD sg13_lv_pmos w=4u l=1u ng=1 m=4
XMdummy_isrc1_m isrc1_m VDD isrc1_m VDD sg13_lv_pmos w=4u l=1u ng=1 m=4
.ends dist_source_cascode
.subckt dist_source_mirror gp isrc0_m VDD isrc1_m
XMisrc0 isrc0_m gp VDD VDD sg13_lv_pmos w=4u l=6u ng=1 m=4
XMisrc1 isrc1_m gp VDD VDD sg13_lv_pmos w=4u l=6u ng=1 m=4
XMdummy VDD VDD VDD VDD sg13_lv_pmos w=4u l=6u ng=1 m=4
.ends dist_source_mirror
.subckt dist_source gp vcp isrc0 isrc1 VDD
Xcascode vcp isrc0 isrc0_m isrc1 isrc1_m VDD dist_source_cascode
Xmirror gp isrc0_m VDD isrc1_m dist_source_mirror
.ends dist_source
