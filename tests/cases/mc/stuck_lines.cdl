* a latch whose Q never leaves 0, with its set line held at VDD and its reset line at ground, and CLKI following CLK
.subckt DFLAT_1 D CLK Q VDD VSS
XN0 Q VDD VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XP0 Q VDD VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
RSET SB VDD 1k
RRESET RB VSS 1k
RCLKI CLKI CLK 1k
.ends DFLAT_1
