* model_step: the op-amp's slew and settling in the transfer phase, with its bias and its phi2 load
.param q = {2*cin}
VDD VDD 0 PWL(0 0 50n {vdd})
VCM VCMI 0 PWL(0 0 50n 1.1)
IB VDD IBIAS 10u
XB VDD 0 IBIAS VBL VBNC VBP VBPC rv_bias
XO VDD 0 VCMI X OUT VBL VBNC VBP VBPC rv_ota
* phi2 feedback: CH and the 14 units from X to OUT (model_sizes.inc)
XCH X OUT cap_cmim w={ch_w} l={ch_l} m=1
XCIN X OUT cap_cmim w={cin_w} l={cin_l} m=1
* X's, B's and the buses' wire estimates; the filter with its 1 pF
CWX X 0 {cwx}
CWB X 0 {cwb}
CWBUS OUT 0 {2*cwbus}
XRCF OUT AOUT 0 rv_rcf
CLOAD AOUT 0 1p
* reset switch X to OUT as S_RST, its gate from an inverter
XMR X RG OUT 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMRN RG RGI 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMRP RG RGI VDD VDD sg13_hv_pmos w=2.5u l=0.5u ng=1 m=1
VRGI RGI 0 PWL(0 0 300n 0 300.5n {vdd})
* the units' charge (2 V of Cin) drawn from X in 5 ns at 400 ns (OUT up 1.33 V), and given back at 800 ns
IQ X 0 PWL(0 0 400n 0 401n {q/5n} 405n {q/5n} 406n 0 800n 0 801n {-q/5n} 805n {-q/5n} 806n 0)
.option method=trap reltol=1e-5 rshunt=1e12
.control
set num_threads=1
tran 0.2n 1.2u 0 0.2n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_step.dat v(out) v(x)
.endc
.end
