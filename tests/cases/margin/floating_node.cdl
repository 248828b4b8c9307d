* X holds 50 fF with nothing to restore it but 1 Tohm to VDD, and Q reads it through a small inverter
.subckt DFLAT_1 D CLK Q VDD VSS
CX X VSS 50f
RX X VDD 1e12
XN Q X VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XP Q X VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
.ends DFLAT_1
