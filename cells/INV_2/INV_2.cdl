* INV_2, Y = !A
.subckt INV_2 A Y VDD VSS
XN0 Y A VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2 m=1
XP0 Y A VDD VDD sg13_hv_pmos w=6.96u l=0.45u ng=2 m=1
.ends INV_2
