* output_sink: written by aalbiasprims.views from aalbiasprims.cells
.subckt output_sink go od VSS o0
XMmdiode od go VSS VSS sg13_lv_nmos w=3u l=10u ng=1 m=4
XMmout o0 go VSS VSS sg13_lv_nmos w=3u l=10u ng=1 m=8
XMdummy VSS VSS VSS VSS sg13_lv_nmos w=3u l=10u ng=1 m=6
.ends output_sink
