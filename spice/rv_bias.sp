.subckt rv_bias VDD VSS IBIAS VBL VBNC VBP VBPC
* --- input: IBIAS -> MI2 (diode) -> ni -> MI1 (diode) -> VSS
* MI1: the NMOS unit (gm/ID 6, L=2: 4u/2u at 10 uA); its Vds = its Vgs, the same as its copies' MCx below
XMI1 ni ni VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
* MI2: wide (gm/ID ~15, L=1 table point: 0.48 uA/um -> 20u) so V(IBIAS) = Vgs1 + ~Vth: copies' compliance ~1.1 V
XMI2 IBIAS IBIAS ni VSS sg13_hv_nmos w=20u l=1u ng=2 m=1
* IBIAS decoupling, 0.6 pF (20 x 20 um cap_cmim): the pin is a high-impedance diode node (~20 kOhm) that the
* cascode gates' Cgd kick at every phase edge; the stage's transient stopped there ("timestep too small" at
* IBIAS) without it. It also filters the bench current's noise above 13 MHz.
XCIB IBIAS VSS cap_cmim w=20u l=20u m=1
* --- NMOS copies (cascoded, Vds of MC1/MC2 = Vgs of MI1: exact 10 uA)
* MC1: two unit copies, sink the 20 uA of the PMOS low-voltage cascode diode (VBP)
XMC1 nc1 ni VSS VSS sg13_hv_nmos w=8u l=2u ng=2 m=1
XMC1C VBP IBIAS nc1 VSS sg13_hv_nmos w=40u l=1u ng=4 m=1
* MC2: unit copy, sinks the 10 uA of the weak PMOS diode (VBPC)
XMC2 nc2 ni VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
XMC2C VBPC IBIAS nc2 VSS sg13_hv_nmos w=20u l=1u ng=2 m=1
* --- PMOS low-voltage cascode diode: VBP = drain of MP1C; MP1's Vsd is set by VBPC (Vdsat + ~0.2 V)
* MP1: 2 PMOS units (gm/ID 6, L=1: 1.48 uA/um -> 6.5u per 10 uA) at 20 uA
XMP1 np1 VBP VDD VDD sg13_hv_pmos w=13u l=1u ng=2 m=1
* MP1C: 2 PMOS cascode units (gm/ID 10, L=0.5: 0.91 uA/um -> 11u per 10 uA) at 20 uA
XMP1C VBP VBPC np1 VDD sg13_hv_pmos w=22u l=0.5u ng=2 m=1
* --- VBPC: weak PMOS diode, VDD - VBPC = |Vgs| of the cascode unit + Vdsat of the source unit + margin
* (strong inversion, gm/ID ~3 at L=1; W/L = 1.5u/1u chosen by sweeping W and L at all four corners:
*  MP1 Vsd - Vdsat = 0.13 tt, 0.12 ss_cold, 0.12 ff_cold, 0.15 ss_hot; MP1C 0.42/0.57/0.46/0.31 V,
*  measured in benches/ota.sp with the gm/ID 6 PMOS unit)
XMPW VBPC VBPC VDD VDD sg13_hv_pmos w=1.5u l=1u ng=1 m=1
* --- PMOS copy (unit + cascode unit) feeding VBNC's diode, 10 uA
XMPB npb VBP VDD VDD sg13_hv_pmos w=6.5u l=1u ng=1 m=1
XMPBC VBNC VBPC npb VDD sg13_hv_pmos w=11u l=0.5u ng=1 m=1
* --- VBNC: replica stack (review R18), VBNC = Vgs of the cascode unit + Vds of the source unit
* XNBC: one cascode unit at 10 uA, so its Vgs tracks rv_ota's cascodes (replaces a 0.28u/1u strong-inversion
* diode whose VBNC rose against the cascodes' Vgs when hot: M3C kept 0.06 V at ff, 3.0 V, 125 C)
XNBC VBNC VBNC nbs VSS sg13_hv_nmos w=12u l=1u ng=1 m=1
* source-unit Vds: a triode NMOS (Vds rises with temperature) in series with rppd (falls against Vdsat): 1.25u
* and 44u (~23 kOhm) by sweep, M3 / M3C Vds - Vdsat 0.17 / 0.32 V tt, 0.13 / 0.39 ff_cold, 0.22 / 0.20 ss_hot,
* 0.17 / 0.16 at ff, 3.0 V, 125 C (benches/ota.sp)
XNBS nbs VBNC nbr VSS sg13_hv_nmos w=1.25u l=1u ng=1 m=1
XRBN nbr VSS VSS rppd w=0.5u l=44u b=0 m=1
* --- VBL (review R3, R12): rv_ota's second-stage load on its own diode, not on VBP
* MC3: four NMOS unit copies (cascoded like MC1), sink the 40 uA of VBL's diode
XMC3 nc3 ni VSS VSS sg13_hv_nmos w=16u l=2u ng=4 m=1
XMC3C VBL IBIAS nc3 VSS sg13_hv_nmos w=80u l=1u ng=8 m=1
* MPL: 4 load units (13.5u/1u, gm/ID 8, L=1) at 40 uA, the load's current density: 1/gm ~3 kOhm and ~2.7 pF of
* load gate on VBL give ~8 ns of recovery from OUT's Cgd kick. No decoupling capacitor: it would lower the kick
* but lengthen the recovery (as it did on VBP, doc/failures.md).
XMPL VBL VBL VDD VDD sg13_hv_pmos w=54u l=1u ng=4 m=1
.ends rv_bias
