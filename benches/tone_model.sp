* tone_model: one part of the -1 dBFS 990.53 Hz stream through rv_dwa and the stage (py/tone_model.py runs four)
.param T = {1/2.8224e6}
VCLK CLK 0 PULSE(0 {vddd} {T/2} 1n 1n {T/2-1n} {T})
VRST RST 0 PWL(0 {vddd} {4*T} {vddd} {4*T+1n} 0)
* time-step grid
.include $ROOT/build/cases/tgrid.inc
.model rv_dwa_cosim d_cosim simulation="$ROOT/build/rv_dwa/rv_dwa.so" delay=1n
* this part's codes
acode [C3 C2 C1 C0] rv_dwa_code
.model rv_dwa_code d_source(input_file="tone_model_codes.dsrc")
.include $ROOT/benches/stage.inc
* control
.option method=trap reltol=5e-5 rshunt=1e12 klu
.save v(out)
* 4 reset, 2 to the first level, 112 codes
.tran 2n {118*T}
.control
set num_threads=1
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata tone_model.dat v(out)
.endc
.end
