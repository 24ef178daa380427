.subckt rv_array_inv A Y VDD VSS wn=1u wp=2u
* PMOS twice the NMOS width for roughly equal edges (hole mobility about half)
XMN Y A VSS VSS sg13_hv_nmos w={wn} l=0.6u ng=1 m=1
XMP Y A VDD VDD sg13_hv_pmos w={wp} l=0.5u ng=1 m=1
.ends rv_array_inv

.subckt rv_array_nor2 A B Y VDD VSS
* series PMOS doubled again against the stack
XMNA Y A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMNB Y B VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPA N A VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMPB Y B N VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
.ends rv_array_nor2

.subckt rv_array_nor3 A B C Y VDD VSS
XMNA Y A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMNB Y B VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMNC Y C VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
* three PMOS in series: 6 um each for about the rise of the two-input NOR
XMPA N1 A VDD VDD sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMPB N2 B N1 VDD sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMPC Y C N2 VDD sg13_hv_pmos w=6u l=0.5u ng=1 m=1
.ends rv_array_nor3

.subckt rv_array_nand2 A B Y VDD VSS
* series NMOS doubled against the stack
XMNA N A VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMNB Y B N VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMPA Y A VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMPB Y B VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ends rv_array_nand2

.subckt rv_array_aoi21 A B C Y VDD VSS
* Y = not(A or (B and C)); A is P2D, B the data bit, C = P1 or P2. Minimum-ish: it drives one switch gate (~10 fF)
XMNA Y A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMNB Y B N1 VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMNC N1 C VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMPA N2 A VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMPB Y B N2 VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMPC Y C N2 VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
.ends rv_array_aoi21

* ---- one unit: latching level shifter, gating, MP, MN; A is its Cu's bottom plate (rv_caparray) ----
.subckt rv_array_unit VDD VDDD VSS D A BUSP BUSN P12 P12B P2D P2DB LE
* input inverter in the VDDD domain (sees at most 1.32 V: the kit's short hv lengths)
XMI1 DB D VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMI2 DB D VDDD VDDD sg13_hv_pmos w=3u l=0.4u ng=1 m=1
* latching level shifter (review F2): the data reaches the cross-coupled pair only while LE (= P2D or RSTH) is
* high; otherwise the pair holds it. Pull-down stacks: 1.08 V on the data gate at ss_cold (Vth 0.70 V) must
* overpower the PMOS side of the pair: 4 um each, 0.6 um (they see VDD). One enable device is the tail of both
* (only one of D, DB is high): the tail node NT always hangs on NL or DL through the data device that is on, so it
* never floats while the latch holds (review R1: separate stack nodes were pushed to -0.3 V)
XMN1 NL D NT VSS sg13_hv_nmos w=4u l=0.6u ng=2 m=1
XMN2 DL DB NT VSS sg13_hv_nmos w=4u l=0.6u ng=2 m=1
XME NT LE VSS VSS sg13_hv_nmos w=4u l=0.6u ng=2 m=1
* the pair: weak PMOS (W/L = 0.5) so the stacks win by about 10x at ss_cold; minimum NMOS keepers hold the low side
XMP1 NL DL VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XMP2 DL NL VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XMK1 NL DL VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XMK2 DL NL VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
* DL is low when the latched data bit is high, so NL (the node pulled down by D) holds the inverse: name them so
* gating: MP on (GPB low) when P2D, or the data bit in phi1/phi2: GPB = not(P2D or (DATA and P12))
XGP P2D DL P12 GPB VDD VSS rv_array_aoi21
* MN on (GN high) when P2D, or not the data bit in phi1/phi2: GN = not(P2DB and (DATA or P12B))
XGN P2DB DL P12B GN VDD VSS rv_array_oai21
* MP: PMOS to BUSP (phi1: VREFP = 2.65 V, |Vgs| 2.65 V). W/L = 8: about 2 kOhm, 0.3 ns with Cu (architecture)
XMP A GPB BUSP VDD sg13_hv_pmos w=4u l=0.5u ng=2 m=1
* MN: NMOS to BUSN (phi1: VREFN = 0.65 V, Vgs >= 2.35 V). W/L = 3.3: about 2 kOhm like MP
XMN A GN BUSN VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
.ends rv_array_unit

.subckt rv_array_oai21 A B C Y VDD VSS
* Y = not(A and (B or C)); A is P2DB, B the data bit, C = not(P1 or P2). Drives one switch gate (~10 fF)
XMNA Y A N1 VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMNB N1 B VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMNC N1 C VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMPA Y A VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMPB Y B N2 VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMPC N2 C VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
.ends rv_array_oai21

.subckt rv_array VDD VDDD VSS VREFP VREFN VCMI X OUT BUSP BUSN P1 P1B P1E P1EB P2 P2B P2E P2EB RSTH
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 B A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13
* ---- shared phase logic ----
* P12 = P1 or P2: the units' switches may conduct only inside a phase. The NOR2 drives one inverter; P12 and
* P12B each drive 14 gate inputs (~0.15 pF): 4x inverters (review R1: a 1x NOR2 into 0.3 pF was too slow)
XNP P1 P2 P12N VDD VSS rv_array_nor2
XIP P12N P12 VDD VSS rv_array_inv wn=4u wp=8u
XIPB P12 P12B VDD VSS rv_array_inv wn=4u wp=8u
* P2D = P2 and (P2 delayed 2.5 ns): four slow inverters (L = 2 um) give the delay; the NAND lets P2D fall with P2
XD1 P2 P2R1 VDD VSS rv_array_dly
XD2 P2R1 P2R2 VDD VSS rv_array_dly
XD3 P2R2 P2R3 VDD VSS rv_array_dly
XD4 P2R3 P2R4 VDD VSS rv_array_dly
XND P2 P2R4 P2DN VDD VSS rv_array_nand2
* P2D and P2DB each drive 14 gates from a 4x inverter (review R1: the NAND2 alone let the OAI21s kick P2DB
* 0.57 V above VDD)
XID P2DN P2D VDD VSS rv_array_inv wn=4u wp=8u
XIDB P2D P2DB VDD VSS rv_array_inv wn=4u wp=8u
* LE = P2D or RSTH opens the unit latches. It drives 14 enable gates (4 um each): 4x
XNL P2D RSTH LEB VDD VSS rv_array_nor2
XIL LEB LE VDD VSS rv_array_inv wn=4u wp=8u
* ---- switches ----
* S_CM: B to VCMI (1.1 V) in P1E. Vgs = 2.2 V; W/L = 6.7, ~600 Ohm: 1.3 ns with Cin, far inside phi1
XSCM B P1E VCMI VSS sg13_hv_nmos w=4u l=0.6u ng=2 m=1
* S_X: B to X in P2E. The share of its channel charge that stays on X as it opens varies with OUT (the B side
* reaches OUT through MP, MN and the bootstrapped switches) and bends the levels: W/L = 4.2 keeps that charge small,
* ~1 kOhm in the transfer loop (2 ns with Cin, against the op-amp's 6 ns)
XSX B P2E X VSS sg13_hv_nmos w=2.5u l=0.6u ng=1 m=1
* S_P: VREFP to BUSP in P1 (gate P1B). Charges up to 14 units (2.4 pF): W/L = 40, ~400 Ohm, 1 ns
XSP BUSP P1B VREFP VDD sg13_hv_pmos w=20u l=0.5u ng=4 m=1
* S_N: VREFN to BUSN in P1. Same duty on the other bus: W/L = 17, ~300 Ohm
XSN BUSN SNG VREFN VSS sg13_hv_nmos w=10u l=0.6u ng=4 m=1
* S_N's gate SNG = not(P12B delayed or P2 or P2R4): it opens two inverters after the units' MN, so BUSN is still
* held at VREFN while their gate charge leaves (review R19), and at once when P2 rises; P2R4 keeps it off after P2
* falls until the delayed P12B is high (without it S_N closed for 0.9 ns as P2 fell, while BS_N was still on)
XSD1 P12B SND1 VDD VSS rv_array_inv
XSD2 SND1 SND2 VDD VSS rv_array_inv
XSNG SND2 P2 P2R4 SNG VDD VSS rv_array_nor3
* S_RST: X to OUT while RSTH; the op-amp then follows VCMI. Only DC matters: W/L = 3.3
XSRST X RSTH OUT VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
* bus resets while RSTH: with S_P, S_N, BS_P and BS_N all off in reset the buses floated on junctions alone (the
* isolbox diodes stopped the settle bench in the power-up: doc/failures.md). Only DC matters: minimum widths.
* BUSP to VREFP by a PMOS (VREFP >= OUT keeps BS_P's well junction reversed), BUSN to VREFN by an NMOS
XIRS RSTH RSTHB VDD VSS rv_array_inv
XRSP BUSP RSTHB VREFP VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XRSN BUSN RSTH VREFN VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
* CH = 1.06 pF (Cin/2, review F11): 26.5 x 26.5 um cap_cmim. Top plate on X, the quiet node
XCH X OUT cap_cmim w=26.5u l=26.5u m=1
* estimated wire load on B (removed when the core is drawn)
CWB B VSS 100f
* ---- the 14 units: separate instances, each its own mismatch draw; unit i drives Cu[i]'s plate A[i] ----
XU0 VDD VDDD VSS D0 A0 BUSP BUSN P12 P12B P2D P2DB LE rv_array_unit
XU1 VDD VDDD VSS D1 A1 BUSP BUSN P12 P12B P2D P2DB LE rv_array_unit
XU2 VDD VDDD VSS D2 A2 BUSP BUSN P12 P12B P2D P2DB LE rv_array_unit
XU3 VDD VDDD VSS D3 A3 BUSP BUSN P12 P12B P2D P2DB LE rv_array_unit
XU4 VDD VDDD VSS D4 A4 BUSP BUSN P12 P12B P2D P2DB LE rv_array_unit
XU5 VDD VDDD VSS D5 A5 BUSP BUSN P12 P12B P2D P2DB LE rv_array_unit
XU6 VDD VDDD VSS D6 A6 BUSP BUSN P12 P12B P2D P2DB LE rv_array_unit
XU7 VDD VDDD VSS D7 A7 BUSP BUSN P12 P12B P2D P2DB LE rv_array_unit
XU8 VDD VDDD VSS D8 A8 BUSP BUSN P12 P12B P2D P2DB LE rv_array_unit
XU9 VDD VDDD VSS D9 A9 BUSP BUSN P12 P12B P2D P2DB LE rv_array_unit
XU10 VDD VDDD VSS D10 A10 BUSP BUSN P12 P12B P2D P2DB LE rv_array_unit
XU11 VDD VDDD VSS D11 A11 BUSP BUSN P12 P12B P2D P2DB LE rv_array_unit
XU12 VDD VDDD VSS D12 A12 BUSP BUSN P12 P12B P2D P2DB LE rv_array_unit
XU13 VDD VDDD VSS D13 A13 BUSP BUSN P12 P12B P2D P2DB LE rv_array_unit
.ends rv_array

.subckt rv_array_dly A Y VDD VSS
* slow inverter for the P2D delay: L = 2 um starves both devices (about 0.6 ns each into the next one)
XMN Y A VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
XMP Y A VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
.ends rv_array_dly
