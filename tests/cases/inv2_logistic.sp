* ideal inverter, output vdd/(1 + exp((a - 1.2)/0.05))
.subckt INV_2 A Y VDD VSS
B1 Y VSS V = V(VDD)/(1+exp((V(A)-1.2)/0.05))
.ends INV_2
