* idd: mean supply current (VDD plus VDDD) while the stage converts the -1 dBFS 1 kHz tone's code stream
.param T = {1/2.8224e6}
VCLK CLK 0 PULSE(0 {vddd} {T/2} 1n 1n {T/2-1n} {T})
VRST RST 0 PWL(0 {vddd} {4*T} {vddd} {4*T+1n} 0)
* the time-step grid after each clock edge (py/tgrid.py, make stim)
.include $ROOT/build/cases/tgrid.inc
.model rv_dwa_cosim d_cosim simulation="$ROOT/build/rv_dwa/rv_dwa.so" delay=1n
acode [C3 C2 C1 C0] rv_dwa_code
.model rv_dwa_code d_source(input_file="$ROOT/build/cases/tone_m1dbfs_1k_short.dsrc")
.include $ROOT/benches/stage.inc
* 1 TOhm shunts and the default gmin as levels, but reltol 1e-3: the row's 1.2 mA needs no levels accuracy. At tt
* against reltol 5e-5: idd 1.03124 mA against 1.03042 mA, 367 s of CPU against 926 s (2026-12-23)
.option method=trap reltol=1e-3 rshunt=1e12 klu
.save i(vdd) i(vddd) v(aout)
.tran 2n {44*T}
.control
set num_threads=1
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata idd.dat i(vdd) i(vddd) v(aout)
.endc
.end
