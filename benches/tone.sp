* tone: one part of the -1 dBFS fs/160 tone through rv_dwa and the stage (py/tone_bench.py runs all four)
.param T = {1/2.8224e6}
VCLK CLK 0 PULSE(0 {vddd} {T/2} 1n 1n {T/2-1n} {T})
VRST RST 0 PWL(0 {vddd} {4*T} {vddd} {4*T+1n} 0)
* time-step grid
.include $ROOT/build/cases/tgrid.inc
.model rv_dwa_cosim d_cosim simulation="$ROOT/build/rv_dwa/rv_dwa.so" delay=1n
* this part's codes, written by py/tone_bench.py into the run folder
acode [C3 C2 C1 C0] rv_dwa_code
.model rv_dwa_code d_source(input_file="tone_codes.dsrc")
.include $ROOT/benches/stage.inc
* 1 TOhm shunts and the default gmin as levels, but reltol 1e-3: the row's 1 % is 6 mV. At tt, amp_err_pct -0.041 and
* joins within 26.9 uV (-0.039 and 14.6 uV at reltol 1e-4); 1674 s of CPU for the four parts at once, alone on the
* machine (3699 s at 1e-4, two at a time on a loaded machine; 2026-12-23)
.option method=trap reltol=1e-3 rshunt=1e12 klu
.save v(aout) v(out)
* 12 codes of warm-up, 40 in the window, 2 shared with the next part
.tran 2n {60*T}
.control
set num_threads=1
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(aout) v(out)
.endc
.end
