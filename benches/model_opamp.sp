* model_opamp: the op-amp's input X against OUT at DC, and its step in the transfer phase, each with its own bias
VDD VDD 0 {vdd}
VCM VCMI 0 1.1
* DC: OUT fed back to X through the level shift VS = OUT - X, swept over the swing
IBD VDD IBD 10u
XBD VDD 0 IBD VBLD VBNCD VBPD VBPCD rv_bias
XOD VDD 0 VCMI XD OD VBLD VBNCD VBPD VBPCD rv_ota
VS OD XD DC 0
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set num_threads=1
dc VS -0.45 1.55 0.25
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_xdc.dat v(od) v(xd)
.endc
.end
