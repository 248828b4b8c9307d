* a transmission-gate latch: X follows D while CLK is high and a weak inverter pair holds it while CLK is low
.subckt DFLAT_1 D CLK Q VDD VSS
XNC CB CLK VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XPC CB CLK VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
XNT D CLK X VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XPT D CB X VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
XNB XB X VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XPB XB X VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
XNK X XB VSS VSS sg13_hv_nmos w=0.3u l=2.0u ng=1 m=1
XPK X XB VDD VDD sg13_hv_pmos w=0.3u l=2.0u ng=1 m=1
XNQ Q XB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XPQ Q XB VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
.ends DFLAT_1
