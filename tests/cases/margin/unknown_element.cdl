.subckt DFLAT_1 D CLK Q VDD VSS
L1 Q X 1n
.ends DFLAT_1
