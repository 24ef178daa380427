* stress_stage: the bootstrapped gates in the whole stage over full-scale reversals (second review, case 2; F5).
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
.save v(out) v(xdut.busp) v(xdut.busn) v(xdut.xcore.xbsp.g) v(xdut.xcore.xbsn.g)
.tran 2n {25*T}
.control
set num_threads=1
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata stress_stage.dat v(out) v(xdut.busp) v(xdut.busn) v(xdut.xcore.xbsp.g) v(xdut.xcore.xbsn.g)
.endc
.end
