* hold: the units' data latches (design-review F2). Each unit's gating input (DL, its latching level shifter's output) must stay still
.param T = {1/2.8224e6}
VCLK CLK 0 PULSE(0 {vddd} {T/2} 1n 1n {T/2-1n} {T})
VRST RST 0 PWL(0 {vddd} {4*T} {vddd} {4*T+1n} 0)
* the time-step grid after each clock edge (py/tgrid.py, make stim)
.include $ROOT/build/cases/tgrid.inc
.model rv_dwa_cosim d_cosim simulation="$ROOT/build/rv_dwa/rv_dwa.so" delay=1n
acode [C3 C2 C1 C0] rv_dwa_code
.model rv_dwa_code d_source(input_file="$ROOT/build/cases/tone_m1dbfs_1k_short.dsrc")
.include $ROOT/benches/stage.inc
.option method=trap reltol=1e-3 rshunt=1e12 klu
.save v(xdut.p1e) v(xdut.p1) v(xdut.xcore.xarr.xu0.dl) v(xdut.xcore.xarr.xu1.dl) v(xdut.xcore.xarr.xu2.dl) v(xdut.xcore.xarr.xu3.dl) v(xdut.xcore.xarr.xu4.dl) v(xdut.xcore.xarr.xu5.dl) v(xdut.xcore.xarr.xu6.dl) v(xdut.xcore.xarr.xu7.dl) v(xdut.xcore.xarr.xu8.dl) v(xdut.xcore.xarr.xu9.dl) v(xdut.xcore.xarr.xu10.dl) v(xdut.xcore.xarr.xu11.dl) v(xdut.xcore.xarr.xu12.dl) v(xdut.xcore.xarr.xu13.dl)
* steps up to 10 ns between the edges' grids: runs of 10 periods with them gave the margins of the 16-period runs
* with the 2 ns default at tt, ss_hot and ss_cold; at ff_cold they missed a crossing 0.1 ns nearer that comes after
* period 10, so the run keeps its 16 periods (2026-12-23)
.tran 2n {16*T} 0 10n
.control
set num_threads=1
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata hold.dat v(xdut.p1e) v(xdut.p1) v(xdut.xcore.xarr.xu0.dl) v(xdut.xcore.xarr.xu1.dl) v(xdut.xcore.xarr.xu2.dl)
+ v(xdut.xcore.xarr.xu3.dl) v(xdut.xcore.xarr.xu4.dl) v(xdut.xcore.xarr.xu5.dl) v(xdut.xcore.xarr.xu6.dl)
+ v(xdut.xcore.xarr.xu7.dl) v(xdut.xcore.xarr.xu8.dl) v(xdut.xcore.xarr.xu9.dl) v(xdut.xcore.xarr.xu10.dl)
+ v(xdut.xcore.xarr.xu11.dl) v(xdut.xcore.xarr.xu12.dl) v(xdut.xcore.xarr.xu13.dl)
.endc
.end
