rail leakage of TAP and FILL_1
xtap vdd_tap vss TAP
xfill vdd_fill vss FILL_1
vtap vdd_tap 0 {vdd}
vfill vdd_fill 0 {vdd}
vss vss 0 0
vstep step 0 0
rstep step 0 1k
.dc vstep 0 1 1
.meas dc tap_leakage_pa find par('abs(i(vtap)) * 1e12') at=1
.meas dc fill1_leakage_pa find par('abs(i(vfill)) * 1e12') at=1
.end
