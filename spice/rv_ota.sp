.subckt rv_ota VDD VSS INP INN OUT VBL VBNC VBP VBPC
* --- tail: 35 PMOS source units (6.5u/1u each, gm/ID 6, L=1: 1.48 uA/um) = 350 uA; Vsd set by rv_bias
XM0 nt0 VBP VDD VDD sg13_hv_pmos w=227.5u l=1u ng=35 m=1
* tail cascode: 35 PMOS cascode units (11u/0.5u each, gm/ID 10, L=0.5: 0.91 uA/um); keeps the tail's output
* resistance high (common-mode and supply rejection)
XM0C ntail VBPC nt0 VDD sg13_hv_pmos w=385u l=0.5u ng=35 m=1
* --- input pair, bulk on the tail node (own n-well): (gm/ID 7.5, L=1): 0.89 uA/um -> 175 uA in W = 200u;
* gm1 = 1.3 mS (>= 0.5 mS for thermal noise); W*L = 200 um2 for flicker
* (kfl 1.05e-9 V2um2 at 1 Hz -> 5.3e-12 V2/Hz at 1 Hz per device); |Vgs| 0.87 V tt, so the tail node sits at
* ~2.0 V at tt with VCMI = 1.1 V (F8). Not W = 400u at gm/ID 10: its input capacitance raises the noise gain,
* and the in-band noise went from 24.4 to 30.1 uV at tt (21.0 with the first cut), for a tail 15 % smaller
XM1 nd INN ntail ntail sg13_hv_pmos w=200u l=1u ng=10 m=1
XM2 x1 INP ntail ntail sg13_hv_pmos w=200u l=1u ng=10 m=1
* --- NMOS cascodes at VBNC: 17.5 NMOS cascode units (12u/1u, gm/ID ~13, L=1) at 175 uA, so n1 = n2 sit at the
* rv_bias source unit's Vds; twice the first width: the lower Vdsat gave the M3 + M3C headroom 35 mV more at ff, 125 C
* (review R18)
XM3C nd VBNC n1 VSS sg13_hv_nmos w=210u l=1u ng=36 m=1
XM4C x1 VBNC n2 VSS sg13_hv_nmos w=210u l=1u ng=36 m=1
* --- mirror (low-voltage cascode, gates on nd): 17.5 NMOS source units (4u/2u, gm/ID 6, L=2: 2.5 uA/um) at
* 175 uA; low gm/ID and W*L = 140 um2 keep its flicker at (6/10)^2 x 4.9e-10/140 = 1.3e-12 V2/Hz at 1 Hz,
* input-referred
XM3 n1 nd VSS VSS sg13_hv_nmos w=70u l=2u ng=18 m=1
XM4 n2 nd VSS VSS sg13_hv_nmos w=70u l=2u ng=18 m=1
* --- second stage: 53 NMOS source units (4u/2u, gm/ID 6, L=2) at 530 uA: the same current density as XM3,
* so x1 = V(nd) at balance (no systematic offset); gm7 = 3.2 mS; gm/gds 126 (L=2); Vdsat 0.27 V < 0.65 V
XM7 OUT x1 VSS VSS sg13_hv_nmos w=212u l=2u ng=53 m=1
* load (R3): 53 load units (13.5u/1u, gm/ID 8, L=1: 0.743 uA/um at |Vds| 0.35 V) at VBL = 530 uA;
* |Vdsat| 0.185 V tt, 0.197 V ss_hot, so OUT = 2.65 V at 3.0 V leaves 0.35 V across it (>= 0.15 V margin, was
* 0.06 V at gm/ID 6 on VBP); gm/gds 88 at 0.35 V. Not gm/ID 10: 1.7x the width and Cgd from OUT to VBL.
XM8 OUT VBL VDD VDD sg13_hv_pmos w=715.5u l=1u ng=53 m=1
* --- Miller compensation: Rz = 1/gm7 x (1 + CL/Cc) ~ 0.42 kOhm puts the right-half-plane zero in the left half
* plane; 0.70 kOhm (zero near the output pole) chosen by phase margin: 63 -> 74 deg at ff_cold against 0.47 kOhm
* (benches/ota.sp). rppd 260 ohm/sq: 2u x 5.4u = 2.7 sq ~ 0.70 kOhm
XRZ x1 nz VSS rppd w=2u l=5.4u b=0 m=1
* Cc: 51.6 x 51.6 um cap_cmim = 4.00 pF (1.5 fF/um2 + 40 aF/um); top plate (PLUS) on nz, bottom plate on OUT
* (the low-impedance node takes the bottom plate's substrate parasitic); not smaller: the op-amp noise frozen
* on CH goes as kT/Cc (F11)
XCC nz OUT cap_cmim w=51.6u l=51.6u m=1
.ends rv_ota
