* levels: the transistor half of the level_err row, and the full-scale span of review F1.
.param T = {1/2.8224e6}
VCLK CLK 0 PULSE(0 {vddd} {T/2} 1n 1n {T/2-1n} {T})
VRST RST 0 PWL(0 {vddd} {4*T} {vddd} {4*T+1n} 0)
* the time-step grid after each clock edge (py/tgrid.py, make stim)
.include $ROOT/build/cases/tgrid.inc
.model rv_dwa_cosim d_cosim simulation="$ROOT/build/rv_dwa/rv_dwa.so" delay=1n
acode [C3 C2 C1 C0] rv_dwa_code
.model rv_dwa_code d_source(input_file="$ROOT/build/cases/levels_stair.dsrc")
.include $ROOT/benches/stage.inc
* 1 TOhm node shunts and the default gmin (10 GOhm with gmin 1e-10 raised every level by about 0.24 mV), reltol
* 5e-5: on the short deck of make levels-accuracy (doc/levels_accuracy.md) every level lies within 10 uV of a
* reltol 1e-5 run at tt, against 30 to 61 uV at 1e-4 and 0.28 to 0.54 mV at 1e-3 (2026-12-23)
.option method=trap reltol=5e-5 rshunt=1e12 klu
.save v(out)
* 36 periods: 4 of reset, 2 to the first level, 30 code periods; steps up to 10 ns between the edges' grids (the
* 2 ns default moved no level by 1 uV and cost 8 % more, tt, 2026-12-23)
.tran 2n {36*T} 0 10n
.control
set num_threads=1
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata levels.dat v(out)
.endc
.end
