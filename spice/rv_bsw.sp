.subckt rv_bsw VDD VSS IN OUT EN ENB
* main switch: sees at most VB gate-to-channel and 2.0 V across when off, so the short hv length 0.45 um;
* W = 10 um gives Ron ~ 150-250 Ohm over the corners (target <= 500 Ohm) with a small gate load on CB
XMS OUT G IN IN sg13_hv_nmos w=10u l=0.45u ng=2 m=1
* isolated p-well of XMS: isosub on IN, NWell tie on VDD, substrate VSS; 6.9 x 9.1 um outside its ring, as
* drawn around XMS and its p+ bulk tap under the kit's rules (nBuLay 1.24 um around Activ, NWell 0.62 um from n+)
XISO IN VDD VSS isolbox l=6.9u w=9.1u
* boost capacitor, 14 x 14 um = 296 fF: with ~45 fF on G and CBT it gives VB = 3.03 V at most (ff_cold, 3.6 V,
* IN = 0.65 V; 2.52 V at least at 3.0 V), under the 3.3 V rating with no extra divider capacitor. Top plate (MIM,
* the smaller parasitic) on CBT, Metal5 bottom plate on the driven node CBB
XCB CBT CBB cap_cmim w=14u l=14u m=1
* CBB to VSS while off: XM1 (gate ENB) in series with XM1D (gate GLO), so that at turn-off CBB is pulled down only
* once G is low and XM2 is off (break before make, review R19); each 4 um to keep the pair's pull-down of 2 um
XM1 CBB ENB NM1 VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1
XM1D NM1 GLO VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1
* G sensed through a cascode like XM8's: GS = G below VDD - Vth, so no gate below sees the boosted G
XM10 G VDD GS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
* GLO = not GS, skewed low (strong PMOS, weak long NMOS) so that it rises only when G is near IN + Vth at IN = 0.65 V
XM11 GLO GS VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XM12 GLO GS VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1
* CBB to IN while on (gate G, VGS = VB): carries CB's bottom-plate charge at turn-on, 2 um is enough for ~1 ns
XM2 CBB G IN VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
* CBT charger: PMOS from VDD with its gate on G (on while G = 0, off while G = CBT); n-well on CBT, the
* higher node when on; sees VDD gate-to-source while off: 0.5 um
XM3 VDD G CBT CBT sg13_hv_pmos w=2u l=0.5u ng=1 m=1
* CBT to G while on (gate Q low); n-well on CBT; drives the gate load: 4 um
XM4 G Q CBT CBT sg13_hv_pmos w=4u l=0.5u ng=1 m=1
* Q to VDD while off (gate EN low) keeps XM4 off
XM5 Q EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
* Q to CBB at turn-on (gate EN): CBB is still 0 then, so XM4 turns on at once; sees VDD across while off
XM6 Q EN CBB VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
* Q held at CBB (= IN) while on by the boosted gate (XM6 weakens as IN rises); sees VDD across while off
XM7 Q G CBB VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
* cascoded gate pull-down (F5): XM8's gate on VDD keeps XM9's drain below VDD - Vth while G = IN + VB
XM8 G VDD NPD VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XM9 NPD ENB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
.ends rv_bsw
