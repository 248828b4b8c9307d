two dflat_1 in series on one clock, typical corner

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include dflat_study.cir
.temp 25

VDD vdd 0 3.3
VCLK clk 0 PWL(0 0 10n 0 10.1n 3.3 20n 3.3 20.1n 0)
VD d1 0 3.3
X1 d1 clk q1 vdd 0 dflat_study
X2 q1 clk q2 vdd 0 dflat_study

* both stored 0 in the previous window
.ic v(x1.qi)=0 v(x1.qbi)=3.3 v(x2.qi)=0 v(x2.qbi)=3.3

.control
set num_threads=1
tran 10p 40n
meas tran q1_delay trig v(clk) val=1.65 rise=1 targ v(q1) val=1.65 rise=1
meas tran sb2_close find v(x2.sb) at=20n
meas tran rb2_close find v(x2.rb) at=20n
meas tran q1_after find v(q1) at=35n
meas tran q2_after find v(q2) at=35n
.endc
.end
