* inverter whose output never leaves VSS
.subckt INV_2 A Y VDD VSS
B1 Y VSS V = 0
.ends INV_2
