* ron: on-resistance of both bootstrapped switches over OUT = 0.65 to 2.65 V (nine steps), in a transient
.param T = {1/2.8224e6}
.param nper = 2
VDD VDD 0 PWL(0 0 50n {vdd})
VDDD VDDD 0 PWL(0 0 50n {vddd})
VRP VREFP 0 PWL(0 0 50n 2.65)
VRN VREFN 0 PWL(0 0 50n 0.65)
VCLK CLKI 0 PULSE(0 {vddd} {T/2} 1n 1n {T/2-1n} {T})
VRST RSTI 0 PWL(0 0 50n {vddd} {4*T} {vddd} {4*T+1n} 0)
* CLK and RST through the kit's buffers on VDDD, as in benches/stage.inc
XBCLK CLK CLKI VDDD 0 sg13g2_buf_4
XBRST RST RSTI VDDD 0 sg13g2_buf_2
XCLK VDD VDDD 0 CLK RST P1E P1EB P1 P1B P2E P2EB P2 P2B RSTH rv_clkgen
* the clock generator's loads in the stage (as its own bench takes them)
CP1 P1 0 0.5p
CP1B P1B 0 0.5p
CP2 P2 0 1p
CP2B P2B 0 1p
CP1E P1E 0 0.3p
CP2E P2E 0 0.3p
* OUT forced: 0.65 to 2.65 V in nine steps of 0.25 V, each nper periods, changing at the start of phi1
VOUT OUT 0 PWL(0 0 50n 0.65
+ {(4+1*nper)*T} 0.65 {(4+1*nper)*T+1n} 0.90 {(4+2*nper)*T} 0.90 {(4+2*nper)*T+1n} 1.15
+ {(4+3*nper)*T} 1.15 {(4+3*nper)*T+1n} 1.40 {(4+4*nper)*T} 1.40 {(4+4*nper)*T+1n} 1.65
+ {(4+5*nper)*T} 1.65 {(4+5*nper)*T+1n} 1.90 {(4+6*nper)*T} 1.90 {(4+6*nper)*T+1n} 2.15
+ {(4+7*nper)*T} 2.15 {(4+7*nper)*T+1n} 2.40 {(4+8*nper)*T} 2.40 {(4+8*nper)*T+1n} 2.65)
* BS_P: gate follows OUT; BUSP reset to VREFP in phi1; test current into BUSP flows through the switch to OUT
XBSP VDD 0 OUT BUSP P2 P2B rv_bsw
CBP BUSP 0 1.2p
* test current from RST's release: in reset no switch holds BUSP, and 50 uA there had no DC path but junctions
ITP 0 BUSP PWL(0 0 {4*T} 0 {4*T+1n} 50u)
* S_P as in rv_array: the stage's size (W/L = 40, ~400 Ohm), so BUSP starts each P2 where the stage leaves it
XSP BUSP P1B VREFP VDD sg13_hv_pmos w=20u l=0.5u ng=4 m=1
* BS_N: gate follows BUSN; BUSN reset to VREFN in phi1; test current into BUSN flows through the switch to OUT
XBSN VDD 0 BUSN OUT P2 P2B rv_bsw
CBN BUSN 0 1.2p
* test current from RST's release, as ITP
ITN 0 BUSN PWL(0 0 {4*T} 0 {4*T+1n} 50u)
* S_N as in rv_array: the stage's size (W/L = 17, ~300 Ohm)
XSN BUSN P1 VREFN 0 sg13_hv_nmos w=10u l=0.6u ng=4 m=1
* the bus resets as in rv_array (RSTH and its inverse; minimum widths, only DC matters)
XIRSN RSTHB RSTH 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XIRSP RSTHB RSTH VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XRSP BUSP RSTHB VREFP VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XRSN BUSN RSTH VREFN 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.option method=gear reltol=1e-5
* two periods a level: the second's Ron equals the third's to 1 mOhm (tt, 2026-12-23)
.tran 1n {(4+9*nper)*T}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata ron.dat v(out) v(busp) v(busn)
.endc
.end
