rv_clkgen bench: phase order, gaps, early-to-late delays, P2 width and reset, at the corner's VDDD and at 1.08 and 1.32 V
.param T = 354.308n
VSS vss 0 0
* supplies ramp up from 0 in 20 ns with RST high (a power-up; the transient starts from all-zero, uic)
VDDA vdda 0 PWL(0 0 20n {vdd})
VDDL vddl 0 PWL(0 0 20n {vdd})
VDDH vddh 0 PWL(0 0 20n {vdd})
VDDDA vddda 0 PWL(0 0 20n {vddd})
VDDDL vdddl 0 PWL(0 0 20n 1.08)
VDDDH vdddh 0 PWL(0 0 20n 1.32)
* the loads' VDD and the drivers' (and the array's) VDDD, apart from the clock generator's
VDDXA vddxa 0 PWL(0 0 20n {vdd})
VDDXL vddxl 0 PWL(0 0 20n {vdd})
VDDXH vddxh 0 PWL(0 0 20n {vdd})
VDRVA vdrva 0 PWL(0 0 20n {vddd})
VDRVL vdrvl 0 PWL(0 0 20n 1.08)
VDRVH vdrvh 0 PWL(0 0 20n 1.32)
* bench references (ideal, with the supplies), X at VCMI, OUT at VCMI in reset and at 1.65 V after
VRP vrefp 0 PWL(0 0 20n 2.65)
VRN vrefn 0 PWL(0 0 20n 0.65)
VCM vcmi 0 PWL(0 0 20n 1.1)
* CLK low in the first half of each period (phi1); each copy's CLK and RST swing to its own VDDD
VCLKA clkia 0 PULSE(0 {vddd} {T/2} 0.2n 0.2n {T/2-0.2n} {T})
VCLKL clkil 0 PULSE(0 1.08 {T/2} 0.2n 0.2n {T/2-0.2n} {T})
VCLKH clkih 0 PULSE(0 1.32 {T/2} 0.2n 0.2n {T/2-0.2n} {T})
VRSTA rstia 0 PWL(0 0 20n {vddd} {2*T} {vddd} {2*T+0.2n} 0)
VRSTL rstil 0 PWL(0 0 20n 1.08 {2*T} 1.08 {2*T+0.2n} 0)
VRSTH rstih 0 PWL(0 0 20n 1.32 {2*T} 1.32 {2*T+0.2n} 0)
* data: DQ and its complement, flipping 1 ns after each CLK rise
VDQA dqa 0 PULSE(0 {vddd} {T/2+1n} 0.2n 0.2n {T-0.2n} {2*T})
VDQBA dqba 0 PULSE({vddd} 0 {T/2+1n} 0.2n 0.2n {T-0.2n} {2*T})
VDQL dql 0 PULSE(0 1.08 {T/2+1n} 0.2n 0.2n {T-0.2n} {2*T})
VDQBL dqbl 0 PULSE(1.08 0 {T/2+1n} 0.2n 0.2n {T-0.2n} {2*T})
VDQH dqh 0 PULSE(0 1.32 {T/2+1n} 0.2n 0.2n {T-0.2n} {2*T})
VDQBH dqbh 0 PULSE(1.32 0 {T/2+1n} 0.2n 0.2n {T-0.2n} {2*T})
* the 1.2 V drivers of CLK and RST: the kit's buf_2 (X A VDD VSS) from the copy's VDDD
XBCA clka clkia vdrva vss sg13g2_buf_2
XBRA rsta rstia vdrva vss sg13g2_buf_2
XBCL clkl clkil vdrvl vss sg13g2_buf_2
XBRL rstl rstil vdrvl vss sg13g2_buf_2
XBCH clkh clkih vdrvh vss sg13g2_buf_2
XBRH rsth rstih vdrvh vss sg13g2_buf_2
XA vdda vddda vss clka rsta p1ea p1eba p1a p1ba p2ea p2eba p2a p2ba rstha rv_clkgen
XL vddl vdddl vss clkl rstl p1el p1ebl p1l p1bl p2el p2ebl p2l p2bl rsthl rv_clkgen
XH vddh vdddh vss clkh rsth p1eh p1ebh p1h p1bh p2eh p2ebh p2h p2bh rsthh rv_clkgen
* each copy's load: the stage's core, its data bits from the kit's buffers
.include $ROOT/spice/ramvox.sp
.subckt clkb_load VDD VDDD VSS VREFP VREFN VCMI P1E P1EB P1 P1B P2E P2EB P2 P2B RSTH DQ DQB
XCORE VDD VDDD VSS IBIAS VCMI VREFP VREFN OUT OUT X BUSP BUSN P1E P1EB P1 P1B P2E P2EB P2 P2B RSTH
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 AOUT ramvox_core
IB VDD IBIAS 10u
CLOAD AOUT VSS 1p
* each data bit from its own kit buffer (X A VDD VSS), fed from VDDD
XD0 D0 DQ VDDD VSS sg13g2_buf_1
XD1 D1 DQB VDDD VSS sg13g2_buf_1
XD2 D2 DQ VDDD VSS sg13g2_buf_1
XD3 D3 DQB VDDD VSS sg13g2_buf_1
XD4 D4 DQ VDDD VSS sg13g2_buf_1
XD5 D5 DQB VDDD VSS sg13g2_buf_1
XD6 D6 DQ VDDD VSS sg13g2_buf_1
XD7 D7 DQB VDDD VSS sg13g2_buf_1
XD8 D8 DQ VDDD VSS sg13g2_buf_1
XD9 D9 DQB VDDD VSS sg13g2_buf_1
XD10 D10 DQ VDDD VSS sg13g2_buf_1
XD11 D11 DQB VDDD VSS sg13g2_buf_1
XD12 D12 DQ VDDD VSS sg13g2_buf_1
XD13 D13 DQB VDDD VSS sg13g2_buf_1
.ends clkb_load
XLDA vddxa vdrva vss vrefp vrefn vcmi p1ea p1eba p1a p1ba p2ea p2eba p2a p2ba rstha dqa dqba clkb_load
XLDL vddxl vdrvl vss vrefp vrefn vcmi p1el p1ebl p1l p1bl p2el p2ebl p2l p2bl rsthl dql dqbl clkb_load
XLDH vddxh vdrvh vss vrefp vrefn vcmi p1eh p1ebh p1h p1bh p2eh p2ebh p2h p2bh rsthh dqh dqbh clkb_load
* Simulator: trap, reltol 1e-4 (reltol 1e-3 moved the gap by 0.1 ns), KLU and a 1 ns largest step (the step
* control still resolves every edge). Against gear over 12 periods at tt (1336 s) trap over 8 periods (502 s) moved
* the gap by 1 ps, early-to-late by 4 ps and the P2 width by 0 ns (2026-12-23).
.option method=trap reltol=1e-4 klu
.control
set num_threads=1
save v(p1ea) v(p1eba) v(p1a) v(p1ba) v(p2ea) v(p2eba) v(p2a) v(p2ba) v(rstha)
+ v(p1el) v(p1ebl) v(p1l) v(p1bl) v(p2el) v(p2ebl) v(p2l) v(p2bl) v(rsthl)
+ v(p1eh) v(p1ebh) v(p1h) v(p1bh) v(p2eh) v(p2ebh) v(p2h) v(p2bh) v(rsthh)
+ i(vdda) i(vddl) i(vddh) i(vddda) i(vdddl) i(vdddh)
tran 0.05n 1.77154u 0 1n uic
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata clk_wave.txt v(p1ea) v(p1eba) v(p1a) v(p1ba) v(p2ea) v(p2eba) v(p2a) v(p2ba) v(rstha)
+ v(p1el) v(p1ebl) v(p1l) v(p1bl) v(p2el) v(p2ebl) v(p2l) v(p2bl) v(rsthl)
+ v(p1eh) v(p1ebh) v(p1h) v(p1bh) v(p2eh) v(p2ebh) v(p2h) v(p2bh) v(rsthh)
+ i(vdda) i(vddl) i(vddh) i(vddda) i(vdddl) i(vdddh)
.endc
.end
