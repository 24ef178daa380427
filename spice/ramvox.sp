.subckt ramvox_core VDD VDDD VSS IBIAS VCMI VREFP VREFN A B X BUSP BUSN
+ P1E P1EB P1 P1B P2E P2EB P2 P2B RSTH D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 AOUT
XBIAS VDD VSS IBIAS VBL VBNC VBP VBPC rv_bias
XOTA VDD VSS VCMI X A VBL VBNC VBP VBPC rv_ota
XARR VDD VDDD VSS VREFP VREFN VCMI X B BUSP BUSN P1 P1B P1E P1EB P2 P2B P2E P2EB RSTH
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 BT A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 rv_array
* the 14 units' Cu (10 x 10 um cap_cmim, Cin = 14 Cu = 2.12 pF) and their dummies, drawn: BT is rv_array's
* common plate B, A0..A13 its units' plates. Here, not in rv_array, so that signoff simulates its extraction
XCAP BT A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 VSS rv_caparray
* BS_P: BUSP to OUT, its gate follows OUT (BUSP starts at VREFP >= OUT: review F5)
XBSP VDD VSS B BUSP P2 P2B rv_bsw
* BS_N: BUSN to OUT, its gate follows BUSN (BUSN starts at VREFN <= OUT)
XBSN VDD VSS BUSN B P2 P2B rv_bsw
XRCF B AOUT VSS rv_rcf
* estimated wire loads until the core is drawn (doc/design.md): 50 fF on X, 100 fF on each bus
CWX X VSS 50f
CWBP BUSP VSS 100f
CWBN BUSN VSS 100f
.ends ramvox_core

.subckt ramvox VDD VDDD VSS IBIAS VCMI VREFP VREFN CLK RST
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 OUT AOUT
XCLK VDD VDDD VSS CLK RST P1E P1EB P1 P1B P2E P2EB P2 P2B RSTH rv_clkgen
XCORE VDD VDDD VSS IBIAS VCMI VREFP VREFN OUT OUT X BUSP BUSN P1E P1EB P1 P1B P2E P2EB P2 P2B RSTH
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 AOUT ramvox_core
.ends ramvox
