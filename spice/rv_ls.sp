.subckt rv_ls VDD VDDD VSS IN OUT OUTB
* input inverter in the VDDD domain (sees at most 1.32 V, so the kit's short hv lengths are fine)
XMI1 INB IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* PMOS 3x the NMOS width to balance the low hv hole mobility at 1.08 V
XMI2 INB IN VDDD VDDD sg13_hv_pmos w=3u l=0.4u ng=1 m=1
* pull-downs: 1.08 V gate drive at ss_cold (Vth 0.70 V) must overpower the PMOS keeper: wide, 0.6 um (sees VDD)
XMN1 N1 IN VSS VSS sg13_hv_nmos w=4u l=0.6u ng=2 m=1
XMN2 N2 INB VSS VSS sg13_hv_nmos w=4u l=0.6u ng=2 m=1
* cross-coupled keepers: weak (W/L = 0.5) so the pull-downs win by about 20x in drive at ss_cold
XMP1 N1 N2 VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XMP2 N2 N1 VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 m=1
* output inverters in the VDD domain: OUT = not N1 (high when IN is high), OUTB = not N2; sized for ~50 fF loads
XMO1 OUT N1 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMO2 OUT N1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMO3 OUTB N2 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMO4 OUTB N2 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ends rv_ls
