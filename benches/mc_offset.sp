mc_offset: rv_ota's input-referred offset with its bias from rv_bias, one mismatch sample a run
VDD vdd 0 {vdd}
IB vdd ibias 10u
XB vdd 0 ibias vbl vbnc vbp vbpc rv_bias
* op-amp, INP at VCMI, OUT fed back to INN through the level shift VS
VCM inp 0 1.1
XO vdd 0 inp inn out vbl vbnc vbp vbpc rv_ota
VS out inn DC 0.55
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set num_threads=1
dc VS -0.45 1.55 1.0
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata mc_offset.dat v(out) v(inn) v(inp)
.endc
.end
