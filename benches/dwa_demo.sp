rv_dwa demo: the DWA in d_cosim driven by the bench's CLK and RST, step code stream
.param T = {1/2.8224e6}
.include $ROOT/benches/dwa.inc
.model rv_dwa_cosim d_cosim simulation="$ROOT/build/rv_dwa/rv_dwa.so" delay=1n
acode [C3 C2 C1 C0] rv_dwa_code
.model rv_dwa_code d_source(input_file="$ROOT/build/cases/step_0_14_0.dsrc")
VCLK CLK 0 PULSE(0 {vddd} {T/2} 0.2n 0.2n {T/2-0.2n} {T})
VRST RST 0 PWL(0 {vddd} {4*T} {vddd} {4*T+0.2n} 0)
VDDD VDDD 0 {vddd}
XDWA CLK RST C3 C2 C1 C0 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 VDDD rv_dwa_ms
XLOAD D0 AOUT 0 rv_rcf
.control
set num_threads=1
let tstop = 48/2.8224e6
tran 1n $&tstop
let t19 = 19/2.8224e6
meas tran d0_code14 find v(D0) at=$&t19
set wr_singlescale
set wr_vecnames
wrdata dwa_demo.txt v(CLK) v(RST) v(D0) v(D1) v(D2) v(D3) v(D4) v(D5) v(D6) v(D7) v(D8) v(D9) v(D10) v(D11) v(D12) v(D13)
.endc
.end
