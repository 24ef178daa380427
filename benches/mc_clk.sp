mc_clk: rv_clkgen's gap and the unit latches' hold window, one mismatch sample a run
.param T = 354.308n
* supplies and references
VSS vss 0 0
VDD vdd 0 PWL(0 0 20n {vdd})
VDDD vddd 0 PWL(0 0 20n {vddd})
VRP vrefp 0 PWL(0 0 20n 2.65)
VRN vrefn 0 PWL(0 0 20n 0.65)
VCM vcmi 0 PWL(0 0 20n 1.1)
VX x 0 PWL(0 0 20n 1.1)
VOUT out 0 PWL(0 0 20n 1.65)
* CLK and RST through the kit's buffers
VCLKI clki 0 PULSE(0 {vddd} {T/2} 0.2n 0.2n {T/2-0.2n} {T})
VRSTI rsti 0 PWL(0 0 20n {vddd} 60n {vddd} 60.2n 0)
XBC clk clki vddd vss sg13g2_buf_2
XBR rst rsti vddd vss sg13g2_buf_2
* clock generator and its load
XCLK vdd vddd vss clk rst p1e p1eb p1 p1b p2e p2eb p2 p2b rsth rv_clkgen
XARR vdd vddd vss vrefp vrefn vcmi x out busp busn p1 p1b p1e p1eb p2 p2b p2e p2eb rsth
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 bt a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 rv_array
XCAP bt a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 vss rv_caparray
XBSP vdd vss out busp p2 p2b rv_bsw
XBSN vdd vss busn out p2 p2b rv_bsw
CWBP busp vss 100f
CWBN busn vss 100f
* data bits, even and odd units, flipping 1 ns after CLK rises
VDQ dqi 0 PULSE(0 {vddd} {T/2+1n} 0.2n 0.2n {T-0.2n} {2*T})
VDQB dqbi 0 PULSE({vddd} 0 {T/2+1n} 0.2n 0.2n {T-0.2n} {2*T})
XBQ de dqi vddd vss sg13g2_buf_2
XBQB do dqbi vddd vss sg13g2_buf_2
RD0 d0 de 1
RD1 d1 do 1
RD2 d2 de 1
RD3 d3 do 1
RD4 d4 de 1
RD5 d5 do 1
RD6 d6 de 1
RD7 d7 do 1
RD8 d8 de 1
RD9 d9 do 1
RD10 d10 de 1
RD11 d11 do 1
RD12 d12 de 1
RD13 d13 do 1
.option method=gear reltol=1e-4 klu
.control
set num_threads=1
save v(p1e) v(p1eb) v(p1) v(p1b) v(p2e) v(p2eb) v(p2) v(p2b)
+ v(xarr.xu0.dl) v(xarr.xu1.dl) v(xarr.xu2.dl) v(xarr.xu3.dl) v(xarr.xu4.dl) v(xarr.xu5.dl) v(xarr.xu6.dl)
+ v(xarr.xu7.dl) v(xarr.xu8.dl) v(xarr.xu9.dl) v(xarr.xu10.dl) v(xarr.xu11.dl) v(xarr.xu12.dl) v(xarr.xu13.dl)
tran 0.05n 750n 0 1n uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata mc_clk.dat v(p1e) v(p1eb) v(p1) v(p1b) v(p2e) v(p2eb) v(p2) v(p2b)
+ v(xarr.xu0.dl) v(xarr.xu1.dl) v(xarr.xu2.dl) v(xarr.xu3.dl) v(xarr.xu4.dl) v(xarr.xu5.dl) v(xarr.xu6.dl)
+ v(xarr.xu7.dl) v(xarr.xu8.dl) v(xarr.xu9.dl) v(xarr.xu10.dl) v(xarr.xu11.dl) v(xarr.xu12.dl) v(xarr.xu13.dl)
.endc
.end
