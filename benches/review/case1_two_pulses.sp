dflat_1 long evaluation window with two d pulses, slow corner

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.include dflat_study.cir
.temp 125

* tight step control, because the default tolerances step over the quantizer's
* regeneration at the closing edge and can return the opposite Q
.option reltol=1e-4 trtol=1

.param vdd=3.0 dlow=0 tclose=200.005u

VDD vdd 0 {vdd}
VCLK clk 0 PWL(0 0 5n 0 5.1n {vdd} {tclose} {vdd} {tclose+0.1n} 0)
VD d 0 PWL(0 {vdd} 50u {vdd} 50.0001u {dlow} 50.002u {dlow} 50.0021u {vdd}
+ 150u {vdd} 150.0001u {dlow} 150.002u {dlow} 150.0021u {vdd})
X1 d clk q vdd 0 dflat_study

* previous window stored 0
.ic v(x1.qi)=0 v(x1.qbi)={vdd}

.control
set num_threads=1

* two pulses in a 200 us window
tran 1n 200.05u 0 50n
meas tran rb_after_pulse1 find v(x1.rb) at=50.1u
meas tran q_after_pulse1 find v(q) at=50.1u
meas tran rb_after_pulse2 find v(x1.rb) at=150.1u
meas tran rb_window_end find v(x1.rb) at=200u
meas tran sb_window_end find v(x1.sb) at=200u
meas tran rb_lead trig v(x1.rb) val=1.5 td=200.005u rise=1 targ v(x1.sb) val=1.5 td=200.005u rise=1
meas tran q_after_close find v(q) at=200.04u

* no pulses, 10 ms window
alterparam dlow=3.0
alterparam tclose=10.000005m
reset
tran 1u 10.00005m 0 10u
meas tran rb_10ms_start find v(x1.rb) at=1u
meas tran rb_10ms find v(x1.rb) at=10m
meas tran sb_10ms find v(x1.sb) at=10m
meas tran q_10ms_close find v(q) at=10.00004m
.endc
.end
