* MUX2_1, Y = S ? A1 : A0, as NAND(NAND(A1, S), NAND(A0, !S))
.subckt MUX2_1 A0 A1 S Y VDD VSS
* select inverter
XNS SB S VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XPS SB S VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
* A1 side
XN1S X1 S VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN1A N1 A1 X1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XP1S N1 S VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
XP1A N1 A1 VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
* output
XNY1 Y N1 X2 VSS sg13_hv_nmos w=1.4u l=0.45u ng=1 m=1
XNY0 X2 N0 VSS VSS sg13_hv_nmos w=1.4u l=0.45u ng=1 m=1
XPY1 Y N1 VDD VDD sg13_hv_pmos w=2.4u l=0.45u ng=1 m=1
XPY0 Y N0 VDD VDD sg13_hv_pmos w=2.4u l=0.45u ng=1 m=1
* A0 side
XN0A X0 A0 VSS VSS sg13_hv_nmos w=1.4u l=0.45u ng=1 m=1
XN0S N0 SB X0 VSS sg13_hv_nmos w=1.4u l=0.45u ng=1 m=1
XP0A N0 A0 VDD VDD sg13_hv_pmos w=2.4u l=0.45u ng=1 m=1
XP0S N0 SB VDD VDD sg13_hv_pmos w=2.4u l=0.45u ng=1 m=1
.ends MUX2_1
