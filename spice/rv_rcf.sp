.subckt rv_rcf IN OUT VSS
* rppd 260 ohm/sq typ: 40 kOhm = 153.8 sq; w = 1 um keeps mismatch low and the body short (154 um)
XR1 IN OUT VSS rppd w=1u l=153.8u b=0 m=1
* 7 pF with the 1 pF load puts the pole at 497 kHz typ, the middle of 400..630 kHz over the corners (review R4:
* 8 pF gave 366 kHz at ss_hot with the load): 68.25 um square at 1.5 fF/um2 plus 11 fF of perimeter
XC1 OUT VSS cap_cmim w=68.25u l=68.25u m=1
.ends rv_rcf
