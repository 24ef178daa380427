.subckt rv_clkgen VDD VDDD VSS CLK RST P1E P1EB P1 P1B P2E P2EB P2 P2B RSTH
* ---- level shifters (rv_ls): CKH = CLK at VDD, CKHB its complement; RSH = RST at VDD
XLSC VDD VDDD VSS CLK CKH CKHB rv_ls
XLSR VDD VDDD VSS RST RSH RSHB rv_ls
* RSTH buffer: drives the array's reset switch gates (~50 fF)
XMNR RSTH RSHB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPR RSTH RSHB VDD VDD sg13_hv_pmos w=2.5u l=0.5u ng=1 m=1

* ==== phase 1 (CLK low) ====
* NOR4: A1 = not(CKH or RSH or P2 or F2); F2 = not P2B. NMOS 0.5 um (light load: one inverter); the four series
* PMOS 4 um each so the stack pulls up about as fast as one 1.25 um PMOS
XMN1A A1 CKH VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMN1B A1 RSH VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMN1C A1 P2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMN1D A1 F2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP1A N1A RSH VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMP1B N1B CKH N1A VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMP1C N1C P2 N1B VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMP1D A1 F2 N1C VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
* gap delay: inverter, RC (57 kOhm typ x 64 fF = 3.6 ns), three inverters. Sized for a 10/90 gap of ~3.2 ns at
* ff_cold (>= 2 ns needed) while P2 stays >= 160 ns at ss_hot
XMN1G1 G1A A1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP1G1 G1A A1 VDD VDD sg13_hv_pmos w=1.25u l=0.5u ng=1 m=1
XR1G G1A G1R VSS rppd w=0.5u l=110u b=0 m=1
XC1G G1R VSS cap_cmim w=6.5u l=6.5u m=1
XMN1G2 G1B G1R VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP1G2 G1B G1R VDD VDD sg13_hv_pmos w=1.25u l=0.5u ng=1 m=1
XMN1G3 G1C G1B VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP1G3 G1C G1B VDD VDD sg13_hv_pmos w=1.25u l=0.5u ng=1 m=1
XMN1G4 E1I G1C VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP1G4 E1I G1C VDD VDD sg13_hv_pmos w=1.25u l=0.5u ng=1 m=1
* E1I active high; E1BI its complement
XMN1E0 E1BI E1I VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP1E0 E1BI E1I VDD VDD sg13_hv_pmos w=1.25u l=0.5u ng=1 m=1
* P1E, P1EB buffers (two stages, 0.3 pF each)
XMN1E1 E1X E1I VSS VSS sg13_hv_nmos w=0.7u l=0.6u ng=1 m=1
XMP1E1 E1X E1I VDD VDD sg13_hv_pmos w=1.75u l=0.5u ng=1 m=1
XMN1E2 P1E E1X VSS VSS sg13_hv_nmos w=2.5u l=0.6u ng=1 m=1
XMP1E2 P1E E1X VDD VDD sg13_hv_pmos w=6.25u l=0.5u ng=1 m=1
XMN1E3 E1Y E1BI VSS VSS sg13_hv_nmos w=0.7u l=0.6u ng=1 m=1
XMP1E3 E1Y E1BI VDD VDD sg13_hv_pmos w=1.75u l=0.5u ng=1 m=1
XMN1E4 P1EB E1Y VSS VSS sg13_hv_nmos w=2.5u l=0.6u ng=1 m=1
XMP1E4 P1EB E1Y VDD VDD sg13_hv_pmos w=6.25u l=0.5u ng=1 m=1
* early-to-late delay: inverter, RC (42 kOhm typ x 64 fF = 2.7 ns), two inverters (from E1BI, so L1I is active
* high). Sized for a 10/90 early-to-late delay of ~1.7 ns at ff_cold (>= 1 ns needed)
XMN1D1 D1A E1BI VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP1D1 D1A E1BI VDD VDD sg13_hv_pmos w=1.25u l=0.5u ng=1 m=1
XR1D D1A D1R VSS rppd w=0.5u l=80u b=0 m=1
XC1D D1R VSS cap_cmim w=6.5u l=6.5u m=1
XMN1D2 D1B D1R VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP1D2 D1B D1R VDD VDD sg13_hv_pmos w=1.25u l=0.5u ng=1 m=1
XMN1D3 L1I D1B VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP1D3 L1I D1B VDD VDD sg13_hv_pmos w=1.25u l=0.5u ng=1 m=1
XMN1L0 L1BI L1I VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP1L0 L1BI L1I VDD VDD sg13_hv_pmos w=1.25u l=0.5u ng=1 m=1
* P1, P1B buffers (two stages, 0.5 pF each)
XMN1L1 L1X L1I VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMP1L1 L1X L1I VDD VDD sg13_hv_pmos w=2.5u l=0.5u ng=1 m=1
XMN1L2 P1 L1X VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1
XMP1L2 P1 L1X VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMN1L3 L1Y L1BI VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMP1L3 L1Y L1BI VDD VDD sg13_hv_pmos w=2.5u l=0.5u ng=1 m=1
XMN1L4 P1B L1Y VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1
XMP1L4 P1B L1Y VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=1
* F1 = not P1B: high while P1B is low (on), for phase 2's NOR
XMN1F F1 P1B VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP1F F1 P1B VDD VDD sg13_hv_pmos w=1.25u l=0.5u ng=1 m=1

* ==== phase 2 (CLK high) ====
* NOR4: A2 = not(CKHB or RSH or P1 or F1)
XMN2A A2 CKHB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMN2B A2 RSH VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMN2C A2 P1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMN2D A2 F1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP2A N2A RSH VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMP2B N2B CKHB N2A VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMP2C N2C P1 N2B VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMP2D A2 F1 N2C VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
* gap delay (as phase 1)
XMN2G1 G2A A2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP2G1 G2A A2 VDD VDD sg13_hv_pmos w=1.25u l=0.5u ng=1 m=1
XR2G G2A G2R VSS rppd w=0.5u l=110u b=0 m=1
XC2G G2R VSS cap_cmim w=6.5u l=6.5u m=1
XMN2G2 G2B G2R VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP2G2 G2B G2R VDD VDD sg13_hv_pmos w=1.25u l=0.5u ng=1 m=1
XMN2G3 G2C G2B VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP2G3 G2C G2B VDD VDD sg13_hv_pmos w=1.25u l=0.5u ng=1 m=1
XMN2G4 E2I G2C VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP2G4 E2I G2C VDD VDD sg13_hv_pmos w=1.25u l=0.5u ng=1 m=1
XMN2E0 E2BI E2I VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP2E0 E2BI E2I VDD VDD sg13_hv_pmos w=1.25u l=0.5u ng=1 m=1
* P2E, P2EB buffers (0.3 pF each)
XMN2E1 E2X E2I VSS VSS sg13_hv_nmos w=0.7u l=0.6u ng=1 m=1
XMP2E1 E2X E2I VDD VDD sg13_hv_pmos w=1.75u l=0.5u ng=1 m=1
XMN2E2 P2E E2X VSS VSS sg13_hv_nmos w=2.5u l=0.6u ng=1 m=1
XMP2E2 P2E E2X VDD VDD sg13_hv_pmos w=6.25u l=0.5u ng=1 m=1
XMN2E3 E2Y E2BI VSS VSS sg13_hv_nmos w=0.7u l=0.6u ng=1 m=1
XMP2E3 E2Y E2BI VDD VDD sg13_hv_pmos w=1.75u l=0.5u ng=1 m=1
XMN2E4 P2EB E2Y VSS VSS sg13_hv_nmos w=2.5u l=0.6u ng=1 m=1
XMP2E4 P2EB E2Y VDD VDD sg13_hv_pmos w=6.25u l=0.5u ng=1 m=1
* early-to-late delay (as phase 1)
XMN2D1 D2A E2BI VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP2D1 D2A E2BI VDD VDD sg13_hv_pmos w=1.25u l=0.5u ng=1 m=1
XR2D D2A D2R VSS rppd w=0.5u l=80u b=0 m=1
XC2D D2R VSS cap_cmim w=6.5u l=6.5u m=1
XMN2D2 D2B D2R VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP2D2 D2B D2R VDD VDD sg13_hv_pmos w=1.25u l=0.5u ng=1 m=1
XMN2D3 L2I D2B VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP2D3 L2I D2B VDD VDD sg13_hv_pmos w=1.25u l=0.5u ng=1 m=1
XMN2L0 L2BI L2I VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP2L0 L2BI L2I VDD VDD sg13_hv_pmos w=1.25u l=0.5u ng=1 m=1
* P2, P2B buffers (two stages, 1 pF each)
XMN2L1 L2X L2I VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMP2L1 L2X L2I VDD VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=1
XMN2L2 P2 L2X VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2 m=1
XMP2L2 P2 L2X VDD VDD sg13_hv_pmos w=20u l=0.5u ng=4 m=1
XMN2L3 L2Y L2BI VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMP2L3 L2Y L2BI VDD VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=1
XMN2L4 P2B L2Y VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2 m=1
XMP2L4 P2B L2Y VDD VDD sg13_hv_pmos w=20u l=0.5u ng=4 m=1
* F2 = not P2B, for phase 1's NOR
XMN2F F2 P2B VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMP2F F2 P2B VDD VDD sg13_hv_pmos w=1.25u l=0.5u ng=1 m=1
.ends rv_clkgen
