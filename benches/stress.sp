* stress: every device of both rv_bsw and of rv_clkgen (with its rv_ls) in the whole stage over full-scale reversals
.param T = {1/2.8224e6}
VCLK CLK 0 PULSE(0 {vddd} {T/2} 1n 1n {T/2-1n} {T})
VRST RST 0 PWL(0 {vddd} {4*T} {vddd} {4*T+1n} 0)
* the time-step grid after each clock edge (py/tgrid.py, make stim)
.include $ROOT/build/cases/tgrid.inc
.model rv_dwa_cosim d_cosim simulation="$ROOT/build/rv_dwa/rv_dwa.so" delay=1n
acode [C3 C2 C1 C0] rv_dwa_code
.model rv_dwa_code d_source(input_file="$ROOT/build/cases/settle_step.dsrc")
.include $ROOT/benches/stage.inc
.option method=trap reltol=1e-3 rshunt=1e10 gmin=1e-10 klu
.save v(clkb) v(out) v(rstb) v(vdd) v(vddd) v(xdut.busn) v(xdut.busp) v(xdut.p1) v(xdut.p1b) v(xdut.p1e) v(xdut.p1eb)
+ v(xdut.p2) v(xdut.p2b) v(xdut.p2e) v(xdut.p2eb) v(xdut.rsth) v(xdut.xclk.a1) v(xdut.xclk.a2) v(xdut.xclk.ckh)
+ v(xdut.xclk.ckhb) v(xdut.xclk.d1a) v(xdut.xclk.d1b) v(xdut.xclk.d1r) v(xdut.xclk.d2a) v(xdut.xclk.d2b)
+ v(xdut.xclk.d2r) v(xdut.xclk.e1bi) v(xdut.xclk.e1i) v(xdut.xclk.e1x) v(xdut.xclk.e1y) v(xdut.xclk.e2bi)
+ v(xdut.xclk.e2i) v(xdut.xclk.e2x) v(xdut.xclk.e2y) v(xdut.xclk.f1) v(xdut.xclk.f2) v(xdut.xclk.g1a) v(xdut.xclk.g1b)
+ v(xdut.xclk.g1c) v(xdut.xclk.g1r) v(xdut.xclk.g2a) v(xdut.xclk.g2b) v(xdut.xclk.g2c) v(xdut.xclk.g2r)
+ v(xdut.xclk.l1bi) v(xdut.xclk.l1i) v(xdut.xclk.l1x) v(xdut.xclk.l1y) v(xdut.xclk.l2bi) v(xdut.xclk.l2i)
+ v(xdut.xclk.l2x) v(xdut.xclk.l2y) v(xdut.xclk.n1a) v(xdut.xclk.n1b) v(xdut.xclk.n1c) v(xdut.xclk.n2a)
+ v(xdut.xclk.n2b) v(xdut.xclk.n2c) v(xdut.xclk.rsh) v(xdut.xclk.rshb) v(xdut.xclk.xlsc.inb) v(xdut.xclk.xlsc.n1)
+ v(xdut.xclk.xlsc.n2) v(xdut.xclk.xlsr.inb) v(xdut.xclk.xlsr.n1) v(xdut.xclk.xlsr.n2) v(xdut.xcore.xbsn.cbb)
+ v(xdut.xcore.xbsn.cbt) v(xdut.xcore.xbsn.g) v(xdut.xcore.xbsn.npd) v(xdut.xcore.xbsn.q) v(xdut.xcore.xbsp.cbb)
+ v(xdut.xcore.xbsp.cbt) v(xdut.xcore.xbsp.g) v(xdut.xcore.xbsp.npd) v(xdut.xcore.xbsp.q)
+ v(xdut.xcore.xbsn.nm1) v(xdut.xcore.xbsn.gs) v(xdut.xcore.xbsn.glo) v(xdut.xcore.xbsp.nm1) v(xdut.xcore.xbsp.gs)
+ v(xdut.xcore.xbsp.glo)
.tran 2n {20*T}
.control
set num_threads=1
set xtrtol=7
run
set filetype=binary
write stress.raw
.endc
.end
