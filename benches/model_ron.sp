* model_ron: both bootstrapped switches' on-resistance at OUT = 0.65, 1.65 and 2.65 V, in a transient
.param T = {1/2.8224e6}
VDD VDD 0 PWL(0 0 50n {vdd})
VRP VREFP 0 PWL(0 0 50n 2.65)
VRN VREFN 0 PWL(0 0 50n 0.65)
* phase drivers: rv_clkgen's last stages, from sources with 0.5 ns edges at its tt crossings
.subckt ron_drv IN OUT VDD VSS wn=1u wp=2.5u ngn=1 ngp=1
XMN OUT IN VSS VSS sg13_hv_nmos w={wn} l=0.6u ng={ngn} m=1
XMP OUT IN VDD VDD sg13_hv_pmos w={wp} l=0.5u ng={ngp} m=1
.ends ron_drv
VP1I P1I 0 PULSE({vdd} 0 {T+16.3n-0.25n} 0.5n 0.5n {169.1n-0.5n} {T})
VP1BI P1BI 0 PULSE(0 {vdd} {T+16.3n-0.25n} 0.5n 0.5n {169.1n-0.5n} {T})
VP2I P2I 0 PULSE({vdd} 0 {T+193.1n-0.25n} 0.5n 0.5n {169.8n-0.5n} {T})
VP2BI P2BI 0 PULSE(0 {vdd} {T+193.1n-0.25n} 0.5n 0.5n {169.8n-0.5n} {T})
XDP1 P1I P1 VDD 0 ron_drv wn=4u wp=10u
XDP1B P1BI P1B VDD 0 ron_drv wn=4u wp=10u
XDP2 P2I P2 VDD 0 ron_drv wn=8u wp=20u ngn=2 ngp=4
XDP2B P2BI P2B VDD 0 ron_drv wn=8u wp=20u ngn=2 ngp=4
* one pair a level: BS_P with S_P on BUSP, BS_N with S_N on BUSN, 50 uA through each switch into OUT
.subckt ron_pair VDD VSS VREFP VREFN OUT P1 P1B P2 P2B BUSP BUSN
XBSP VDD VSS OUT BUSP P2 P2B rv_bsw
XSP BUSP P1B VREFP VDD sg13_hv_pmos w=20u l=0.5u ng=4 m=1
CBP BUSP VSS 1.2p
XBSN VDD VSS BUSN OUT P2 P2B rv_bsw
XSN BUSN P1 VREFN VSS sg13_hv_nmos w=10u l=0.6u ng=4 m=1
CBN BUSN VSS 1.2p
.ends ron_pair
VOA OA 0 PWL(0 0 50n 0.65)
VOB OB 0 PWL(0 0 50n 1.65)
VOC OC 0 PWL(0 0 50n 2.65)
XPA VDD 0 VREFP VREFN OA P1 P1B P2 P2B BPA BNA ron_pair
XPB VDD 0 VREFP VREFN OB P1 P1B P2 P2B BPB BNB ron_pair
XPC VDD 0 VREFP VREFN OC P1 P1B P2 P2B BPC BNC ron_pair
ITPA 0 BPA PWL(0 0 {T} 0 {T+10n} 50u)
ITNA 0 BNA PWL(0 0 {T} 0 {T+10n} 50u)
ITPB 0 BPB PWL(0 0 {T} 0 {T+10n} 50u)
ITNB 0 BNB PWL(0 0 {T} 0 {T+10n} 50u)
ITPC 0 BPC PWL(0 0 {T} 0 {T+10n} 50u)
ITNC 0 BNC PWL(0 0 {T} 0 {T+10n} 50u)
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
tran 1n 1u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_ron.dat v(oa) v(bpa) v(bna) v(ob) v(bpb) v(bnb) v(oc) v(bpc) v(bnc)
.endc
.end
