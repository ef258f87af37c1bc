* core_rppd: written by aalbiasprims.views from aalbiasprims.cells
.subckt core_rppd sb rm VSS
XR1 sb rm VSS rppd w=0.5u l=1u b=0 m=1
XRdummy1 VSS VSS VSS rppd w=0.5u l=1u b=0 m=1
XRdummy2 VSS VSS VSS rppd w=0.5u l=1u b=0 m=1
.ends core_rppd
