rv_bsw and rv_clkgen stress over a full-scale reversal (design review F5; run at ff_cold)
* rv_clkgen (its loads estimated capacitors, the first cut's clock-bench loads) clocks both bootstrapped switches from P2/P2B, connected as in the
* stage: BS_P between OUT (its IN: the gate follows OUT) and BUSP; BS_N between BUSN (its IN) and OUT. In phi1
* the stage's own S_P and S_N (kit devices of rv_array's sizes, gates on P1B and P1: review R8) reset BUSP to
* VREFP = 2.65 V and BUSN to VREFN = 0.65 V; as in the stage the bus resets hold them there during RST; each bus
* has 1 pF.
* OUT (the op-amp output: an ideal source through 200 Ohm, 1 pF on OUT) sits at 0.65 V, steps to 2.65 V in phi1 of
* period 7 and back to 0.65 V in phi1 of period 9: the full-scale reversal, both ways, with BUSP starting at 2.65 V
* and OUT at 0.65 V. Supplies ramp from 0 in 20 ns (uic); RST is released after 4 periods; 10 periods in all.
* Every node is written to stress.raw; benches/stress_post.py takes each MOS device's terminals from the netlist
* and prints the largest |Vgs|, |Vgd|, |Vds| (from 60 ns on), per block and overall, and vg_boot_max.
.param T = 354.308n
VSS vss 0 0
VDD vdd 0 PWL(0 0 20n {vdd})
VDDD vddd 0 PWL(0 0 20n {vddd})
VCLK clki 0 PULSE(0 {vddd} {T/2} 0.2n 0.2n {T/2-0.2n} {T})
VRST rsti 0 PWL(0 0 20n {vddd} {4*T} {vddd} {4*T+0.2n} 0)
* CLK and RST through the kit's buffers on VDDD, as in the stage benches (review R8)
XBCLK clk clki vddd vss sg13g2_buf_4
XBRST rst rsti vddd vss sg13g2_buf_2
XCK vdd vddd vss clk rst p1e p1eb p1 p1b p2e p2eb p2 p2b rsth rv_clkgen
CP1E p1e 0 0.3p
CP1EB p1eb 0 0.3p
CP1 p1 0 0.5p
CP1B p1b 0 0.5p
CP2E p2e 0 0.3p
CP2EB p2eb 0 0.3p
CP2 p2 0 1p
CP2B p2b 0 1p
CRST rsth 0 50f
XBSP vdd vss out busp p2 p2b rv_bsw
XBSN vdd vss busn out p2 p2b rv_bsw
VREFP vrefp 0 2.65
VREFN vrefn 0 0.65
* S_P as in rv_array: the stage's size (W/L = 40, ~400 Ohm), so BUSP is where the stage leaves it at each P2
XSP busp p1b vrefp vdd sg13_hv_pmos w=20u l=0.5u ng=4 m=1
* S_N as in rv_array: the stage's size (W/L = 17, ~300 Ohm)
XSN busn p1 vrefn vss sg13_hv_nmos w=10u l=0.6u ng=4 m=1
* the bus resets as in rv_array (RSTH and its inverse; minimum widths, only DC matters)
XIRSN rsthb rsth vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XIRSP rsthb rsth vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XRSP busp rsthb vrefp vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XRSN busn rsth vrefn vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
CBUSP busp 0 1p
CBUSN busn 0 1p
VOUT outsrc 0 PWL(0 0 20n 0.65 {6*T+T/4} 0.65 {6*T+T/4+5n} 2.65 {8*T+T/4} 2.65 {8*T+T/4+5n} 0.65)
ROUT outsrc out 200
COUT out 0 1p
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 0.05n 3.54308u 0 0.2n uic
set filetype=binary
write stress.raw
.endc
.end
