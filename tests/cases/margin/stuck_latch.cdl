* a latch whose Q never leaves 0, so no window stores 1
.subckt DFLAT_1 D CLK Q VDD VSS
XN0 Q VDD VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XP0 Q VDD VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
.ends DFLAT_1
