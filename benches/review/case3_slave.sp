static slave latch critical charge in hold, slow corner

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp 125

.param vdd=3.0 q=50f sx=1 sy=0 vx=3.0

VDD vdd 0 {vdd}
VCLK clk 0 0
VCLKB clkb 0 {vdd}
VD d 0 {vx}

* input clocked inverter, off in hold
XM1 a d vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
XM2 x clkb a vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
XM3 x clk b 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
XM4 b d 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1

* forward inverter
XM5 y x vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
XM6 y x 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1

* feedback clocked inverter, on in hold
XM7 c y vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
XM8 x clk c vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
XM9 x clkb e 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
XM10 e y 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1

* output inverter
XM11 qn y vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
XM12 qn y 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1

* strike currents, positive sx or sy discharges the node
* peak scaled so that the pulse carries exactly q
IX x 0 EXP(0 {sx*q/180p} 1n 20p 1n 200p)
IY y 0 EXP(0 {sy*q/180p} 1n 20p 1n 200p)

.ic v(x)={vx} v(y)={vdd-vx}

.control
set num_threads=1

* hit cases: x high, y low, x low, y high
setplot const
let sxv = vector(4)
let syv = vector(4)
let vxv = vector(4)
compose sxv values 1 0 (-1) 0
compose syv values 0 (-1) 0 1
compose vxv values 3.0 3.0 0 0
let qcrit = vector(4)
let k = 0

while k < 4
  let sxk = sxv[k]
  let syk = syv[k]
  let vxk = vxv[k]
  alterparam sx = $&sxk
  alterparam sy = $&syk
  alterparam vx = $&vxk
  let lo = 0
  let hi = 400e-15
  let n = 0
  while n < 13
    let mid = (lo + hi)/2
    alterparam q = $&mid
    reset
    tran 2p 4n
    let xlast = v(x)[length(v(x))-1]
    set xend = "$&xlast"
    setplot const
    if ($xend - 1.5)*(vxk - 1.5) lt 0
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let n = n + 1
  end
  let qcrit[k] = hi*1e15
  let k = k + 1
end

print qcrit
let qcrit_fc = vecmin(qcrit)
print qcrit_fc
.endc
.end
