* model_swq: the switches' charge in a transfer and S_X's charge on X against OUT, in the core
.param T = 354.308n
.param TD = 205n
* supplies and references
VSS vss 0 0
VDD vdd 0 PWL(0 0 20n {vdd})
VDDD vddd 0 PWL(0 0 20n {vddd})
VCM vcmi 0 PWL(0 0 20n 1.1)
* the references (every one at VCMI for transfers 1 to 3, then VREFP 2.65 V and VREFN 0.65 V) and the data bits
* (a thermometer code a transfer, 1 ns after CLK rises as rv_dwa's) from model_swq_stim.inc (py/model_bench.py)
* the op-amp with its bias, X's wire estimate, the filter with its 1 pF
IB vdd ibias 10u
XBIAS vdd vss ibias vbl vbnc vbp vbpc rv_bias
XOTA vdd vss vcmi x out vbl vbnc vbp vbpc rv_ota
CWX x vss 50f
XRCF out aout vss rv_rcf
CLOAD aout vss 1p
* CLK and RST through the kit's buffers into rv_clkgen, as in the stage; RST for one period
VCLK clki 0 PULSE(0 {vddd} {T/2} 1n 1n {T/2-1n} {T})
VRST rsti 0 PWL(0 0 20n {vddd} {T} {vddd} {T+1n} 0)
XBCLK clk clki vddd vss sg13g2_buf_4
XBRST rst rsti vddd vss sg13g2_buf_2
XCLK vdd vddd vss clk rst p1e p1eb p1 p1b p2e p2eb p2 p2b rsth rv_clkgen
* the time-step grid after each clock edge (py/tgrid.py, make stim), as in the stage's decks
.include $ROOT/build/cases/tgrid.inc
* the array with its drawn unit capacitors (each unit its own cap_cmim instance), and both bootstrapped switches
XARR vdd vddd vss vrefp vrefn vcmi x out busp busn p1 p1b p1e p1eb p2 p2b p2e p2eb rsth
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 bt a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 rv_array
XCAP bt a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 vss rv_caparray
XBSP vdd vss out busp p2 p2b rv_bsw
XBSN vdd vss busn out p2 p2b rv_bsw
CWBP busp vss 100f
CWBN busn vss 100f
* the data bits through the kit's buffers on VDDD as rv_dwa's outputs
XBD0 d0 ds0 vddd vss sg13g2_buf_2
XBD1 d1 ds1 vddd vss sg13g2_buf_2
XBD2 d2 ds2 vddd vss sg13g2_buf_2
XBD3 d3 ds3 vddd vss sg13g2_buf_2
XBD4 d4 ds4 vddd vss sg13g2_buf_2
XBD5 d5 ds5 vddd vss sg13g2_buf_2
XBD6 d6 ds6 vddd vss sg13g2_buf_2
XBD7 d7 ds7 vddd vss sg13g2_buf_2
XBD8 d8 ds8 vddd vss sg13g2_buf_2
XBD9 d9 ds9 vddd vss sg13g2_buf_2
XBD10 d10 ds10 vddd vss sg13g2_buf_2
XBD11 d11 ds11 vddd vss sg13g2_buf_2
XBD12 d12 ds12 vddd vss sg13g2_buf_2
XBD13 d13 ds13 vddd vss sg13g2_buf_2
.option method=trap reltol=5e-5 rshunt=1e12 klu
.control
set num_threads=1
save v(out) v(x) v(p2e)
tran 2n $&tstop 0 10n uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_swq.dat v(out) v(x) v(p2e)
.endc
.end
