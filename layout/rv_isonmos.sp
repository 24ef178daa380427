* rv_isonmos: rv_bsw's main switch alone in an isolated p-well (the check of review R6 before drawing; layout/rv_isonmos.py draws it)
.subckt rv_isonmos D G S NW VSS
* rv_bsw's XMS: w=10u l=0.45u ng=2, bulk on its source
XM1 D G S S sg13_hv_nmos w=10u l=0.45u ng=2 m=1
* isolated p-well: the isolbox drawn around it, 6.9 x 9.1 um outside its NWell ring
XISO S NW VSS isolbox l=6.9u w=9.1u
.ends rv_isonmos
