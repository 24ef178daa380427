* bus: the lowest BUSN and unit plate while the stage converts code 0 (review R19)
.param T = {1/2.8224e6}
VCLK CLK 0 PULSE(0 {vddd} {T/2} 1n 1n {T/2-1n} {T})
VRST RST 0 PWL(0 {vddd} {4*T} {vddd} {4*T+1n} 0)
.include $ROOT/build/cases/tgrid.inc
.model rv_dwa_cosim d_cosim simulation="$ROOT/build/rv_dwa/rv_dwa.so" delay=1n
acode [C3 C2 C1 C0] rv_dwa_code
* code 0: every unit on BUSN in both phases
.model rv_dwa_code d_source(input_file="$ROOT/build/cases/static_0.dsrc")
.include $ROOT/benches/stage.inc
.option method=trap reltol=1e-3 rshunt=1e12 klu
.save v(out) v(xdut.busn) v(xdut.xcore.a0) v(xdut.xcore.a7) v(xdut.xcore.a13)
* 4 periods of reset, 6 converting
.tran 2n {10*T} 0 10n
.control
set num_threads=1
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata bus.dat v(out) v(xdut.busn) v(xdut.xcore.a0) v(xdut.xcore.a7) v(xdut.xcore.a13)
.endc
.end
