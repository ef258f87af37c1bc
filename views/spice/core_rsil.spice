* core_rsil: written by aalbiasprims.views from aalbiasprims.cells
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
