INV_2 switching threshold
xinv a y vdd vss INV_2
vdd vdd 0 {vdd}
vss vss 0 0
vin a 0 0
.dc vin 0 {vdd} 1m
.meas dc vm_v when v(y)=v(a)
.end
