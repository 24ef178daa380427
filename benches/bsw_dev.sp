rv_bsw device bench: Ron of one bootstrapped switch over IN = 0.65 .. 2.65 V, in a transient
.param T = 354.308n
.param itest = 10u
VDD vdd 0 {vdd}
VSS vss 0 0
VEN en 0 PULSE(0 {vdd} {T/2+4n} 0.5n 0.5n 165n {T})
VENB enb 0 PULSE({vdd} 0 {T/2+4n} 0.5n 0.5n 165n {T})
VIN in 0 PWL(0 0.65 {3*T+T/4} 0.65 {3*T+T/4+2n} 0.90 {6*T+T/4} 0.90 {6*T+T/4+2n} 1.15
+ {9*T+T/4} 1.15 {9*T+T/4+2n} 1.40 {12*T+T/4} 1.40 {12*T+T/4+2n} 1.65 {15*T+T/4} 1.65 {15*T+T/4+2n} 1.90
+ {18*T+T/4} 1.90 {18*T+T/4+2n} 2.15 {21*T+T/4} 2.15 {21*T+T/4+2n} 2.40 {24*T+T/4} 2.40 {24*T+T/4+2n} 2.65)
XDUT vdd vss in out en enb rv_bsw
* the bus load, and a 100 MOhm DC path that keeps the floating OUT near IN while the switch is off
COUT out 0 1p
ROUT out in 100meg
* test current into OUT, only inside the on phase
ITEST 0 out PULSE(0 {itest} {T/2+24n} 5n 5n 130n {T})
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8
.control
set num_threads=1
save v(in) v(out) v(xdut.g) v(xdut.cbt) v(xdut.cbb) v(en)
tran 0.1n 9.5658u 0 0.5n
let vd = v(out) - v(in)
let vg = v(xdut.g) - v(in)
let tp = 354.308e-9
let itest = 10e-6
let nfail = 0
let rmin = 1e12
let rmax = 0
let vbmin = 1e12
let vbmax = 0
let k = 0
let lev = 0.65
while k < 9
  let t1 = (3*k + 2)*tp + tp/2 + 60e-9
  let t2 = t1 + 60e-9
  let dvk = 1e99
  meas tran dvk avg vd from=$&t1 to=$&t2
  let vbk = 1e99
  meas tran vbk avg vg from=$&t1 to=$&t2
  if dvk > 1e90
    let nfail = nfail + 1
  end
  if vbk > 1e90
    let nfail = nfail + 1
  end
  let ronk = dvk/itest
  let mv = floor(lev*100 + 0.5)
  echo ron_in$&mv = $&ronk
  echo vb_in$&mv = $&vbk
  if ronk < rmin
    let rmin = ronk
  end
  if ronk > rmax
    let rmax = ronk
  end
  if vbk < vbmin
    let vbmin = vbk
  end
  if vbk > vbmax
    let vbmax = vbk
  end
  let k = k + 1
  let lev = lev + 0.25
end
let gmax = 1e99
meas tran gmax max vg from=1e-6 to=9.5e-6
if gmax > 1e90
  let nfail = nfail + 1
end
if nfail > 0
  echo meas_failed = $&nfail
else
  let var = (rmax/rmin - 1)*100
  echo ron_min = $&rmin
  echo ron_max = $&rmax
  echo ron_var_pct = $&var
  echo vb_mid_min = $&vbmin
  echo vb_mid_max = $&vbmax
  echo vg_boot_max = $&gmax
end
.endc
.end
