* TAP, substrate and n-well ties
.subckt TAP VDD VSS
.ends TAP
