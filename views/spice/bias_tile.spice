* bias_tile: written by aalbiasprims.views from aalbiasprims.tile
.subckt core_pair na VSS db sb
XMma na na VSS VSS sg13_lv_nmos w=6u l=2u ng=1 m=4
XMmb db na sb VSS sg13_lv_nmos w=6u l=2u ng=1 m=60
XMdummy VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 m=4
XMdummy_sb sb VSS sb VSS sg13_lv_nmos w=6u l=2u ng=1 m=60
.ends core_pair

.subckt core_rsil rm rb VSS
XR1 rm n1 VSS rsil w=0.5u l=40u b=0 m=1
XR2 n1 n2 VSS rsil w=0.5u l=40u b=0 m=1
XR3 n2 n3 VSS rsil w=0.5u l=40u b=0 m=1
XR4 n3 n4 VSS rsil w=0.5u l=40u b=0 m=1
XR5 n4 n5 VSS rsil w=0.5u l=40u b=0 m=1
XR6 n5 n6 VSS rsil w=0.5u l=40u b=0 m=1
XR7 n6 n7 VSS rsil w=0.5u l=40u b=0 m=1
XR8 n7 n8 VSS rsil w=0.5u l=40u b=0 m=1
XR9 n8 n9 VSS rsil w=0.5u l=40u b=0 m=1
XR10 n9 n10 VSS rsil w=0.5u l=40u b=0 m=1
XR11 n10 n11 VSS rsil w=0.5u l=40u b=0 m=1
XR12 n11 n12 VSS rsil w=0.5u l=40u b=0 m=1
XR13 n12 n13 VSS rsil w=0.5u l=40u b=0 m=1
XR14 n13 n14 VSS rsil w=0.5u l=40u b=0 m=1
XR15 n14 n15 VSS rsil w=0.5u l=40u b=0 m=1
XR16 n15 n16 VSS rsil w=0.5u l=40u b=0 m=1
XR17 n16 n17 VSS rsil w=0.5u l=40u b=0 m=1
XR18 n17 n18 VSS rsil w=0.5u l=40u b=0 m=1
XR19 n18 n19 VSS rsil w=0.5u l=40u b=0 m=1
XR20 n19 n20 VSS rsil w=0.5u l=40u b=0 m=1
XR21 n20 n21 VSS rsil w=0.5u l=40u b=0 m=1
XR22 n21 n22 VSS rsil w=0.5u l=40u b=0 m=1
XR23 n22 n23 VSS rsil w=0.5u l=40u b=0 m=1
XR24 n23 n24 VSS rsil w=0.5u l=40u b=0 m=1
XR25 n24 n25 VSS rsil w=0.5u l=40u b=0 m=1
XR26 n25 n26 VSS rsil w=0.5u l=40u b=0 m=1
XR27 n26 n27 VSS rsil w=0.5u l=40u b=0 m=1
XR28 n27 n28 VSS rsil w=0.5u l=40u b=0 m=1
XR29 n28 n29 VSS rsil w=0.5u l=40u b=0 m=1
XR30 n29 n30 VSS rsil w=0.5u l=40u b=0 m=1
XR31 n30 n31 VSS rsil w=0.5u l=40u b=0 m=1
XR32 n31 rb VSS rsil w=0.5u l=40u b=0 m=1
XRdummy1 VSS VSS VSS rsil w=0.5u l=40u b=0 m=1
XRdummy2 VSS VSS VSS rsil w=0.5u l=40u b=0 m=1
.ends core_rsil

.subckt output_sink go od VSS o0
XMmdiode od go VSS VSS sg13_lv_nmos w=3u l=10u ng=1 m=4
XMmout o0 go VSS VSS sg13_lv_nmos w=3u l=10u ng=1 m=8
XMdummy VSS VSS VSS VSS sg13_lv_nmos w=3u l=10u ng=1 m=6
.ends output_sink

.subckt core_rppd sb rm VSS
XR1 sb rm VSS rppd w=0.5u l=1u b=0 m=1
XRdummy1 VSS VSS VSS rppd w=0.5u l=1u b=0 m=1
XRdummy2 VSS VSS VSS rppd w=0.5u l=1u b=0 m=1
.ends core_rppd

.subckt core_mirror gp VDD pa pc
XMmdiode gp gp VDD VDD sg13_lv_pmos w=4u l=6u ng=1 m=4
XMmcore pa gp VDD VDD sg13_lv_pmos w=4u l=6u ng=1 m=4
XMmcopy pc gp VDD VDD sg13_lv_pmos w=4u l=6u ng=1 m=4
XMdummy VDD VDD VDD VDD sg13_lv_pmos w=4u l=6u ng=1 m=6
.ends core_mirror

.subckt core_pcascode vcp na pa go pc VDD
XMmcore na vcp pa VDD sg13_lv_pmos w=4u l=1u ng=1 m=8
XMmcopy go vcp pc VDD sg13_lv_pmos w=4u l=1u ng=1 m=8
XMdummy_pa pa VDD pa VDD sg13_lv_pmos w=4u l=1u ng=1 m=8
XMdummy_pc pc VDD pc VDD sg13_lv_pmos w=4u l=1u ng=1 m=8
.ends core_pcascode

.subckt core_ncascode vcn gp db go od isnk0 o0 VSS
XMmcore gp vcn db VSS sg13_lv_nmos w=4u l=1u ng=1 m=4
XMmdiode go vcn od VSS sg13_lv_nmos w=4u l=1u ng=1 m=4
XMmout isnk0 vcn o0 VSS sg13_lv_nmos w=4u l=1u ng=1 m=8
XMdummy_o0 o0 VSS o0 VSS sg13_lv_nmos w=4u l=1u ng=1 m=8
XMdummy_db db VSS db VSS sg13_lv_nmos w=4u l=1u ng=1 m=4
XMdummy_od od VSS od VSS sg13_lv_nmos w=4u l=1u ng=1 m=4
.ends core_ncascode

.subckt bias_p gp vcn VDD vcp y su
XMmfeed vcn gp VDD VDD sg13_lv_pmos w=0.74u l=10u ng=1 m=4
XMmdiode vcp vcp VDD VDD sg13_lv_pmos w=0.74u l=10u ng=1 m=2
XMmpull y y VDD VDD sg13_lv_pmos w=0.74u l=10u ng=1 m=2
XMmgate su vcn y VDD sg13_lv_pmos w=0.74u l=10u ng=1 m=2
XMdummy VDD VDD VDD VDD sg13_lv_pmos w=0.74u l=10u ng=1 m=8
XMdummy_y y VDD y VDD sg13_lv_pmos w=0.74u l=10u ng=1 m=2
.ends bias_p

.subckt start_sense na vcp VSS su
XMmbias vcp na VSS VSS sg13_lv_nmos w=1.2u l=2.4u ng=1 m=8
XMmsense su na VSS VSS sg13_lv_nmos w=1.2u l=2.4u ng=1 m=8
XMdummy VSS VSS VSS VSS sg13_lv_nmos w=1.2u l=2.4u ng=1 m=16
.ends start_sense

.subckt bias_n vcn xb VSS
XMmtop vcn vcn xb VSS sg13_lv_nmos w=1u l=8u ng=1 m=2
XMmbottom xb xb VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=2
XMdummy VSS VSS VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=2
XMdummy_xb xb VSS xb VSS sg13_lv_nmos w=1u l=8u ng=1 m=2
.ends bias_n

.subckt start_inject su gp sb vcp VSS
XMmcore gp su sb VSS sg13_lv_nmos w=1.2u l=1.2u ng=1 m=4
XMmbias vcp su sb VSS sg13_lv_nmos w=1.2u l=1.2u ng=1 m=4
XMdummy_sb sb VSS sb VSS sg13_lv_nmos w=1.2u l=1.2u ng=1 m=8
.ends start_inject

.subckt bias_tile VDD VSS isnk0
Xcore_pair na VSS db sb core_pair
Xcore_rsil rm VSS VSS core_rsil
Xoutput_sink go od VSS o0 output_sink
Xcore_rppd sb rm VSS core_rppd
Xcore_mirror gp VDD pa pc core_mirror
Xcore_pcascode vcp na pa go pc VDD core_pcascode
Xcore_ncascode vcn gp db go od isnk0 o0 VSS core_ncascode
Xbias_p gp vcn VDD vcp y su bias_p
Xstart_sense na vcp VSS su start_sense
Xbias_n vcn xb VSS bias_n
Xstart_inject su gp sb vcp VSS start_inject
.ends bias_tile
