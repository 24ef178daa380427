* tone: the stage converts. The modulator's -1 dBFS tone at fs/160 = 17.64 kHz (one whole in-band cycle in 160
* periods; a 1 kHz cycle is 2822 periods, beyond a bench's run) goes through rv_dwa and the transistors;
* benches/tone_post.py fits a sine of the tone's frequency to AOUT over the cycle from code 12 to code 171 and
* prints its amplitude, the amplitude's error against the ideal chain (modulator STF, DCT pole, hold, RC pole),
* and the residual against the fit.
.param T = {1/2.8224e6}
VCLK CLK 0 PULSE(0 {vddd} {T/2} 1n 1n {T/2-1n} {T})
VRST RST 0 PWL(0 {vddd} {4*T} {vddd} {4*T+1n} 0)
* the time-step grid after each clock edge (py/tgrid.py, make stim)
.include $ROOT/build/cases/tgrid.inc
.model rv_dwa_cosim d_cosim simulation="$ROOT/build/rv_dwa/rv_dwa.so" delay=1n
acode [C3 C2 C1 C0] rv_dwa_code
.model rv_dwa_code d_source(input_file="$ROOT/build/cases/tone_m1dbfs_17k_short.dsrc")
.include $ROOT/benches/stage.inc
.option method=trap reltol=1e-3 rshunt=1e10 gmin=1e-10 klu
.save v(aout) v(out)
.tran 2n {178*T}
.control
set num_threads=1
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(aout) v(out)
.endc
.end
