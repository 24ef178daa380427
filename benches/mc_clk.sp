mc_clk: rv_clkgen's gap and the unit latches' hold window, one mismatch sample a run
.param T = 354.308n
* supplies and references
VSS vss 0 0
VDD vdd 0 PWL(0 0 20n {vdd})
VDDD vddd 0 PWL(0 0 20n {vddd})
VRP vrefp 0 PWL(0 0 20n 2.65)
VRN vrefn 0 PWL(0 0 20n 0.65)
VCM vcmi 0 PWL(0 0 20n 1.1)
* CLK and RST through the kit's buffers
VCLKI clki 0 PULSE(0 {vddd} {T/2} 0.2n 0.2n {T/2-0.2n} {T})
VRSTI rsti 0 PWL(0 0 20n {vddd} 60n {vddd} 60.2n 0)
XBC clk clki vddd vss sg13g2_buf_2
XBR rst rsti vddd vss sg13g2_buf_2
* clock generator and its load
XCLK vdd vddd vss clk rst p1e p1eb p1 p1b p2e p2eb p2 p2b rsth rv_clkgen
* the load as in the stage: the core (spice/ramvox.sp, ramvox_core), whose op-amp holds X and drives OUT (review R21)
.include $ROOT/spice/ramvox.sp
XCORE vdd vddd vss ibias vcmi vrefp vrefn out out x busp busn p1e p1eb p1 p1b p2e p2eb p2 p2b rsth
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 aout ramvox_core
IB vdd ibias 10u
CLOAD aout vss 1p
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
+ v(xcore.xarr.xu0.dl) v(xcore.xarr.xu1.dl) v(xcore.xarr.xu2.dl) v(xcore.xarr.xu3.dl) v(xcore.xarr.xu4.dl) v(xcore.xarr.xu5.dl) v(xcore.xarr.xu6.dl)
+ v(xcore.xarr.xu7.dl) v(xcore.xarr.xu8.dl) v(xcore.xarr.xu9.dl) v(xcore.xarr.xu10.dl) v(xcore.xarr.xu11.dl) v(xcore.xarr.xu12.dl) v(xcore.xarr.xu13.dl)
tran 0.05n 750n 0 1n uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata mc_clk.dat v(p1e) v(p1eb) v(p1) v(p1b) v(p2e) v(p2eb) v(p2) v(p2b)
+ v(xcore.xarr.xu0.dl) v(xcore.xarr.xu1.dl) v(xcore.xarr.xu2.dl) v(xcore.xarr.xu3.dl) v(xcore.xarr.xu4.dl) v(xcore.xarr.xu5.dl) v(xcore.xarr.xu6.dl)
+ v(xcore.xarr.xu7.dl) v(xcore.xarr.xu8.dl) v(xcore.xarr.xu9.dl) v(xcore.xarr.xu10.dl) v(xcore.xarr.xu11.dl) v(xcore.xarr.xu12.dl) v(xcore.xarr.xu13.dl)
.endc
.end
