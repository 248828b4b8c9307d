* lines of exactly 50 fF and nothing else, for the capacitance measurement
.subckt DFLAT_1 D CLK Q VDD VSS
C1 SB VSS 50f
C2 RB VSS 50f
RQ Q VSS 1meg
.ends DFLAT_1
