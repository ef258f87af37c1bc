* core_pcascode: written by aalbiasprims.views from aalbiasprims.cells
.subckt core_pcascode vcp na pa go pc VDD
XMmcore na vcp pa VDD sg13_lv_pmos w=4u l=1u ng=1 m=8
XMmcopy go vcp pc VDD sg13_lv_pmos w=4u l=1u ng=1 m=8
XMdummy_pa pa VDD pa VDD sg13_lv_pmos w=4u l=1u ng=1 m=8
XMdummy_pc pc VDD pc VDD sg13_lv_pmos w=4u l=1u ng=1 m=8
.ends core_pcascode
