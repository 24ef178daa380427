* rv_bsw for the kit's KLayout LVS (make bsw), in its deck's form: the devices of spice/rv_bsw.sp, the isolbox as a
* D element (S I Bn). Its I terminal (nBuLay) is on its own net nbl: the kit's deck connects nBuLay to nothing but
* that terminal, not to the ring's NWell tie, which is drawn on VDD and not checked by that deck. The substrate taps are
* plain p+ Activ on VSS, not ptap1 PCells, so VSS is the substrate itself here.
.subckt rv_bsw VDD VSS IN OUT EN ENB
MMS OUT G IN IN sg13_hv_nmos w=10u l=0.45u ng=2 m=1
DISO IN nbl VSS isolbox l=6.9u w=9.1u
CCB CBT CBB cap_cmim w=14u l=14u m=1
MM1 CBB ENB NM1 VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1
MM1D NM1 GLO VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1
MM10 G VDD GS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
MM11 GLO GS VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
MM12 GLO GS VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1
MM2 CBB G IN VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
MM3 VDD G CBT CBT sg13_hv_pmos w=2u l=0.5u ng=1 m=1
MM4 G Q CBT CBT sg13_hv_pmos w=4u l=0.5u ng=1 m=1
MM5 Q EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
MM6 Q EN CBB VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
MM7 Q G CBB VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
MM8 G VDD NPD VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
MM9 NPD ENB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
.ends rv_bsw
