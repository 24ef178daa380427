.subckt rv_caparray B U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 VSS
* Cu: 10 x 10 um cap_cmim, 151.6 fF (1.5 fF/um2 + 40 aF/um): Cin = 14 Cu = 2.12 pF sets p = CH/(CH + Cin) = 1/3
* (doc/design.md); kit mismatch 1 %/sqrt(100 um2) = 0.10 % a unit. Each unit its own instance (its own draw)
XCU0 B U0 cap_cmim w=10u l=10u m=1
XCU1 B U1 cap_cmim w=10u l=10u m=1
XCU2 B U2 cap_cmim w=10u l=10u m=1
XCU3 B U3 cap_cmim w=10u l=10u m=1
XCU4 B U4 cap_cmim w=10u l=10u m=1
XCU5 B U5 cap_cmim w=10u l=10u m=1
XCU6 B U6 cap_cmim w=10u l=10u m=1
XCU7 B U7 cap_cmim w=10u l=10u m=1
XCU8 B U8 cap_cmim w=10u l=10u m=1
XCU9 B U9 cap_cmim w=10u l=10u m=1
XCU10 B U10 cap_cmim w=10u l=10u m=1
XCU11 B U11 cap_cmim w=10u l=10u m=1
XCU12 B U12 cap_cmim w=10u l=10u m=1
XCU13 B U13 cap_cmim w=10u l=10u m=1
* dummies: the units' own size (10 x 10 um), so every unit's etch and CMP neighbourhood is that of an inner unit.
* Both plates on VSS: a defined potential and a shield, no charge in any phase and nothing added to B (a top plate
* on B would put 22 x 151.6 fF = 3.3 pF on B and raise the phi1 sampling noise kT (Cin + C_B) / Cin^2 about 2.5 times)
* core dummies, at the core's two free corners
XD0 VSS VSS cap_cmim w=10u l=10u m=1
XD1 VSS VSS cap_cmim w=10u l=10u m=1
* the ring (20)
XD2 VSS VSS cap_cmim w=10u l=10u m=1
XD3 VSS VSS cap_cmim w=10u l=10u m=1
XD4 VSS VSS cap_cmim w=10u l=10u m=1
XD5 VSS VSS cap_cmim w=10u l=10u m=1
XD6 VSS VSS cap_cmim w=10u l=10u m=1
XD7 VSS VSS cap_cmim w=10u l=10u m=1
XD8 VSS VSS cap_cmim w=10u l=10u m=1
XD9 VSS VSS cap_cmim w=10u l=10u m=1
XD10 VSS VSS cap_cmim w=10u l=10u m=1
XD11 VSS VSS cap_cmim w=10u l=10u m=1
XD12 VSS VSS cap_cmim w=10u l=10u m=1
XD13 VSS VSS cap_cmim w=10u l=10u m=1
XD14 VSS VSS cap_cmim w=10u l=10u m=1
XD15 VSS VSS cap_cmim w=10u l=10u m=1
XD16 VSS VSS cap_cmim w=10u l=10u m=1
XD17 VSS VSS cap_cmim w=10u l=10u m=1
XD18 VSS VSS cap_cmim w=10u l=10u m=1
XD19 VSS VSS cap_cmim w=10u l=10u m=1
XD20 VSS VSS cap_cmim w=10u l=10u m=1
XD21 VSS VSS cap_cmim w=10u l=10u m=1
.ends rv_caparray
