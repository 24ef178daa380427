* rv_isonmos for the kit's KLayout LVS (make isonmos), in its deck's form: isolbox as a D element (S I Bn), the substrate tap ptap1 as an R element
.subckt rv_isonmos D G S NW VSS
MM1 D G S S sg13_hv_nmos w=10u l=0.45u ng=2 m=1
DISO S NW sub isolbox l=6.9u w=9.1u
RTAP VSS sub ptap1 A=1p P=4u
.ends rv_isonmos
