# Ramvox design notes

The reconstruction stage of an audio delta-sigma DAC: a 15-level direct-charge-transfer (DCT) switched-capacitor
DAC with bootstrapped signal-side switches and a first-order RC filter, on IHP SG13G2 sg13_hv devices, 3.0 to
3.6 V, -40 to 125 C, fs = 2.8224 MHz, single-ended, 2 Vpp full scale around 1.65 V. The rows and limits are in
`signoff/ramvox.limits.toml` and the README; this page describes the design as built. Findings F1 to F11 and R1
to R13 are those of the review table, `doc/design_review.rst`.

## Signal path

```
 py/modulator.py   code[3:0] = 0..14 per clock, 1.2 V logic
 rv_dwa            sel[13:0]: rotating thermometer, pointer += code mod 14, cleared by RST  (rtl/rv_dwa.sv)
 rv_array          14 units (latching level shifter, gating, MP[i] to BUSP, MN[i] to BUSN), common plate B;
 rv_caparray       the 14 drawn unit capacitors Cu (B to A[i]) with a ring of dummies (layout/rv_caparray.py);
                   S_CM B-VCMI (P1E), S_X B-X (P2E), S_P VREFP-BUSP and S_N VREFN-BUSN (P1), CH X-OUT, S_RST X-OUT;
                   in reset (RSTH) the bus resets hold BUSP at VREFP and BUSN at VREFN
 rv_bsw x2         BS_P BUSP-OUT (gate follows OUT), BS_N BUSN-OUT (gate follows BUSN), both on P2
 rv_ota            two-stage Miller op-amp: in+ = VCMI, in- = X, out = OUT
 rv_rcf            40 kOhm rppd, 7 pF cap_cmim: OUT -> AOUT
 rv_clkgen         CLK, RST (1.2 V) -> P1E P1 P2E P2 and complements, RSTH (VDD); all phases low in reset
 rv_bias           IBIAS (10 uA from the bench) -> VBL VBNC VBP VBPC
```

## One period (T = 354.3 ns)

| step | edge | what closes or opens | why |
|---|---|---|---|
| 1 | P1E rises | S_CM: B = VCMI | B stays at VCMI, so its parasitics carry no charge |
| 2 | P1 rises | S_P, S_N; MP[i] if sel[i], else MN[i] | each unit plate a[i] at VREFP or VREFN |
| 3 | P1E falls | S_CM opens | bottom-plate sampling at a constant-voltage node |
| 4 | P1 falls | S_P, S_N, MP, MN open | their injection lands on nodes with no path to B |
| gap | >= 2 ns | nothing | non-overlap |
| 5 | P2E rises | S_X: B = X | B and X both at VCMI |
| 6 | P2 rises | BS_P, BS_N; each unit's switch to the bus it sampled from | units join CH across the op-amp |
| 6a | P2D (2.5 ns after P2) | each unit's other switch; the unit latches open | a unit on the far bus would drag the bus past OUT (second review, case 2); the data bit may change only now (F2) |
| 7 | P2E falls | S_X opens | the charge on X is frozen at a constant-voltage node; the share of S_X's own channel charge that lands on X varies with the level (B's side reaches OUT through MP, MN and the bootstrapped switches, whose resistance changes with OUT), so S_X is kept narrow |
| 8 | P2 falls | BS_P, BS_N, MP, MN open | their injection lands on a[i] and the buses, which step 2 resets |

The charge at X gives `V[n] = p V[n-1] + (1 - p) Vlev(k[n])`, `p = CH / (CH + Cin)`,
`Vlev(k) = 1.65 + (k - 7)/7 V` with VREFP = 2.65 V and VREFN = 0.65 V. With Cu = 151.6 fF, Cin = 14 Cu =
2.12 pF and CH = 1.06 pF, p = 1/3: a pole at 490 kHz; a full-scale code step moves OUT by 1.33 V in its first
transfer. The plates and buses are driven by the references in phi1 and by OUT in phi2 and B sits at VCMI in
both, so the gain is 1 whatever the parasitics (F1). The levels bench uses the same recursion to take each
code's end value from three periods.

## Blocks and ports

| block | ports | design (the reason for each size is beside the device in `spice/`) |
|---|---|---|
| rv_bias | VDD VSS IBIAS VBL VBNC VBP VBPC | cascode bias from 10 uA: VBP, VBPC, VBNC for the tail and the mirror's cascodes, VBL (40 uA diode) for the second stage's load alone (R3); the unused VBN branch is gone (R12) |
| rv_ota | VDD VSS INP INN OUT VBL VBNC VBP VBPC | PMOS input pair at VCMI = 1.1 V (F8), tail 350 uA, cascoded NMOS mirror, NMOS second stage at 530 uA with a PMOS load (gm/ID 8) on its own bias VBL (R3), Miller Cc = 4 pF with a nulling rppd; the currents keep the RC filter's load from leaving a tail at the end of each transfer (R13) |
| rv_clkgen (+ rv_ls) | VDD VDDD VSS CLK RST P1E P1EB P1 P1B P2E P2EB P2 P2B RSTH | level shifters, NOR4 cross-coupling, RC delays (rppd and cap_cmim) for the gap and the early-to-late delay |
| rv_bsw | VDD VSS IN OUT EN ENB | bootstrapped NMOS, boost by a 296 fF capacitor ratio, cascoded gate pull-down (F5); bulk on IN in an isolated p-well (the kit's isolbox, n-well on VDD; R6) |
| rv_array | VDD VDDD VSS VREFP VREFN VCMI X OUT BUSP BUSN P1 P1B P1E P1EB P2 P2B P2E P2EB RSTH D0..D13 B A0..A13 | CH 26.5 x 26.5 um; per unit a latching level shifter with one enable tail, AOI21/OAI21 gating, MP and MN driving its plate A[i]; the units' capacitors are rv_caparray, on B and A0..A13 |
| rv_caparray | B U0..U13 VSS | drawn: 14 separate 10 x 10 um cap_cmim units (each its own mismatch draw in the extraction), top plates on B, in a common-centroid 6 x 6 places with 22 dummies; every bench simulates its extraction (signoff/rv_caparray.toml signs it off alone) |
| rv_rcf | IN OUT VSS | 40 kOhm rppd, 7 pF cap_cmim: the pole with the 1 pF load on AOUT is 400 to 630 kHz over the corners (F10, R4) |
| ramvox | VDD VDDD VSS IBIAS VCMI VREFP VREFN CLK RST D0..D13 OUT AOUT | the stage; OUT brought out for benches; AOUT is a 40 kOhm source, loaded by 1 pF in the benches |
| rv_dwa | clk rst code[3:0] sel[13:0] | `rtl/rv_dwa.sv`, in benches through d_cosim and Verilator (`benches/dwa.inc`) |

Every sg13_hv device that sees the full supply has L >= 0.6 um (NMOS) or 0.5 um (PMOS). RST shorts X to OUT,
holds the phases low, clears the DWA pointer and opens the unit latches (F6). Until the core is drawn the
schematic carries estimated wire loads: 50 fF on X, 100 fF on B, 100 fF on each bus. The units' plates are
drawn: their wiring comes from rv_caparray's extraction (5.3 to 7.7 fF to VSS a plate, 1.44 fF to B), so their
20 fF estimate is gone; B's 100 fF stays for its route to S_CM and S_X, not drawn yet, and counts the 22.6 fF the
extraction gives on B inside the array a second time.

## Block notes

Each leaf block in `spice/`, as its file implements it; the reason for each size stands beside the device.

### ramvox (`spice/ramvox.sp`)

ramvox: the reconstruction stage (doc/design.md, "Signal path"). Decks .include this file; signoff supplies the leaf blocks (rv_bias, rv_ota, rv_clkgen with rv_ls, rv_bsw, rv_array, rv_caparray, rv_rcf). Bench references: VREFP = 2.65 V, VREFN = 0.65 V, VCMI = 1.1 V; IBIAS takes 10 uA from the bench. OUT is the op-amp's output (brought out for benches); AOUT is the RC filter's output (a 40 kOhm source).

ramvox_core: everything but the clock generator, with the op-amp's output pin (A) apart from the network's OUT (B) and the phases as ports, so that the loop-gain and noise decks can hold a phase and inject at the op-amp's output (design-review F3). ramvox below joins A and B and adds rv_clkgen.

### rv_array (`spice/rv_array.sp`)

rv_array: the 14-unit direct-charge-transfer capacitor array with its switches and unit logic (doc/design.md, "Signal path" and "One period"; design review F1, F2, F6; second review case 2).

Plates: every unit's top plate (MIM) is the common plate B; its bottom plate (Metal5) is a[i] (node A in the unit). phi1: S_CM holds B at VCMI, S_P/S_N drive the buses to VREFP/VREFN and each unit's plate follows its data bit through MP[i] (to BUSP) or MN[i] (to BUSN). phi2: S_X joins B to X; BS_P/BS_N (rv_bsw, outside this block) join the buses to OUT. At P2 each unit first stays on the bus it sampled from; P2D, 2.5 ns after P2, turns its other switch on as well (second review, case 2: a unit on the far bus would drag the bus past OUT and over-drive the bootstrapped gate) and opens the data latch (review F2: the data bit may change only then). RSTH opens the latch too, so the units start from the DWA's cleared state (review F6).

S_X is narrow, W/L = 4.2 (about 1 kOhm in the transfer loop): the share of its channel charge that stays on X as it opens changes with OUT, and at W/L = 17 it bent the levels by up to half a millivolt at ff_cold, which the -1 dBFS tone turns into distortion under 80 dB (doc/failures.md; row level_sndr).

The unit capacitors are the drawn cell rv_caparray, on B and A0..A13 in the top cell. The estimated wire load on B (doc/design.md, "Blocks and ports") stands until the core is drawn; X and the buses carry theirs there.

### rv_caparray (`spice/rv_caparray.sp`)

rv_caparray: rv_array's 14 unit capacitors with their dummies, the drawn leaf cell (layout/rv_caparray.py draws it). Top plates (MIM, PLUS) on the common node B; each unit's bottom plate (Metal5) on its own port U0..U13, which rv_array's unit i drives as its plate a[i]. CH stays in rv_array: it is one device between X and OUT, needs no matching to the units, and would only make this cell larger.

Placement (layout/rv_caparray.py): a 4 x 4 core of the 14 units and 2 dummies at two opposite corners, in a full ring of 20 dummies (6 x 6 places, 13 um pitch).

### rv_bsw (`spice/rv_bsw.sp`)

rv_bsw: bootstrapped NMOS switch between IN and OUT; its gate follows IN. EN/ENB are 0/VDD logic (P2 and P2B). While EN is low the gate G is held at VSS through a cascoded pull-down and the boost capacitor CB (plates CBT top, CBB bottom) is charged to VDD. While EN is high CBB is tied to IN and CBT to G, so G = IN + VB with VB = VDD * CB / (CB + Cpar) - (Cpar/(CB+Cpar)) * IN. CB is sized so that VB stays below 3.3 V (the kit's gate rating) at VDD = 3.6 V, ff_cold, IN = 0.65 V. Inner nodes (for decks that hold the gate with a source): xNAME.G (switch gate), xNAME.CBT (boost cap top plate), xNAME.CBB (boost cap bottom plate), xNAME.Q (gate of the top-plate PMOS), xNAME.NPD (pull-down cascode). The main switch's bulk is on IN (an isolated p-well on nBuLay): with VGS and VBS both fixed by the bootstrap the body effect is gone, which the 20 % Ron-variation target needs at 3.0 V. In the stage IN is always the lower terminal when the switch is off (BS_P: OUT <= BUSP = VREFP; BS_N: BUSN = VREFN <= OUT), so the bulk-to-OUT junction stays reverse-biased. The p-well is the kit's isolbox (XISO, review R6): its NWell ring and nBuLay on VDD, above every node the p-well sees (IN <= VREFP = 2.65 V), over the VSS substrate; the simulations carry its junctions (25 to 36 fF from IN to VDD at 3.0 V, IN 0.65 to 2.65 V). One such NMOS is drawn alone in layout/rv_isonmos.py, which gives the isolbox's size.

The switch breaks before it makes at its turn-off (review R19): CB's bottom-plate pull-down is XM1 (gate ENB) in series with XM1D, whose gate GLO rises only when G, sensed through the cascode XM10 below VDD - Vth, has fallen near IN + Vth, so that XM2 (CBB to IN) is off before CBB is pulled to VSS. Before, the two overlapped and pulled IN (BUSN) down with CB's bottom plate.

### rv_ota (`spice/rv_ota.sp`)

rv_ota: two-stage Miller op-amp 

PMOS input pair (input common mode VCMI = 1.1 V), first stage loaded by a low-voltage cascode NMOS mirror (cascodes at VBNC), NMOS common-source second stage with a PMOS current-source load on its own bias VBL (R3: not shared with the tail), Miller Cc = 4.00 pF (cap_cmim) with a nulling rppd Rz (0.70 kOhm). Non-inverting input INP, inverting INN. Bias: rv_bias units (see spice/rv_bias.sp): PMOS source unit 6.5u/1u and PMOS cascode unit 11u/0.5u, 10 uA each; NMOS source unit 4u/2u and NMOS cascode unit 12u/1u, 10 uA each; the load's unit 13.5u/1u at VBL, 10 uA. Unit counts may be fractional (W is the unit's W times the count; the finger count only splits W). Currents (tt, nominal): tail 35 units = 350 uA (slew 350u/4.0p = 88 V/us), second stage 53 units = 530 uA. Why this much (review R13): the RC filter (40 kOhm, 7 pF + 1 pF, tau ~ 320 ns) draws (OUT - AOUT)/40k from OUT after every step, and OUT's closed-loop impedance is inductive, L = Cc/(beta gm1 gm7): the filter's decaying current left OUT 253 uV from its held value at the end of a normal P2 after a full-scale step (tt) and set the settling tail near 400 ns. Twice both currents (gm7 x2, gm1 x1.5 at the same pair W): 99 uV at tt (settle bench). Sizes come from build/gmid tables (python3 py/gmid.py summary), tt, |Vds| = 0.8 V (load: 0.35 V), quoted as (gm/ID, L).

### rv_bias (`spice/rv_bias.sp`)

rv_bias: cascode bias distribution from a 10 uA bench current 

The bench pushes 10 uA INTO IBIAS (IB VDD IBIAS 10u). IBIAS is a stacked NMOS diode input; plain cascoded copies of it feed four branches, which make the four bias voltages: VBP and VBNC with low-voltage (wide-swing) cascode diodes, VBPC with a weak diode, VBL (rv_ota's second-stage load, review R3) with a plain PMOS diode. No loop runs through the branches, so there is no zero-current state and no start-up circuit: VBNC depends on VBP/VBPC, which depend on IBIAS only, as does VBL. VDD current 80 uA (VBP's diode at 20 uA, VBL's at 40 uA, two 10 uA branches), plus the bench's 10 uA input: 90 uA. The former VBN branch (an NMOS source-unit bias that fed nothing, review R12) is gone; its port is VBL. VBP's diode runs at 2 units (20 uA) to keep VBP's impedance low (~6 kOhm). VBL's diode runs at 4 units (40 uA, ~3 kOhm): rv_ota's load couples OUT into VBL through its Cgd, and VBL's recovery from that kick slowed the settling with 2 units (settle_up_ns 61 against 97 at ss_hot, benches/ota.sp).

The unit devices each bias voltage is meant for (scale with ng or W at the same W/L per unit, same L): VBNC : gate of the NMOS cascode unit sg13_hv_nmos W/L = 12u/1u, 10 uA per unit (gm/ID ~13, L = 1), over an NMOS source unit 4u/2u (gm/ID 6, L = 2, 2.51 uA/um, Vdsat 0.27 V) whose gate is set elsewhere (rv_ota's mirror); its Vds is set to Vdsat + ~0.2 V VBP : gate of the PMOS current-source unit sg13_hv_pmos W/L = 6.5u/1u, 10 uA per unit (gm/ID 6, L = 1, tt table point: ID/W = 1.48 uA/um, |Vdsat| 0.23 V), source at VDD, its drain held by a cascode unit at VBPC VBPC : gate of the PMOS cascode unit sg13_hv_pmos W/L = 11u/0.5u, 10 uA per unit (gm/ID ~10, L = 0.5) VBL : gate of the PMOS load unit sg13_hv_pmos W/L = 13.5u/1u, 10 uA per unit (gm/ID 8, L = 1, tt table point at |Vds| 0.35 V: ID/W = 0.743 uA/um, |Vdsat| 0.185 V), source at VDD, drain not cascoded (rv_ota's second-stage load: OUT up to 2.65 V leaves it 0.35 V at 3.0 V) A copy of N units is W = N x unit W, same L (ng = N fingers).

### rv_clkgen (`spice/rv_clkgen.sp`)

rv_clkgen: two-phase non-overlapping clock generator with early phases . CLK and RST are 0/VDDD inputs; every output is 0/VDD with its complement. CLK low = phi1, CLK high = phi2. Structure: rv_ls shifts CLK (CKH, CKHB) and RST (RSH, RSHB). Each phase x has a 4-input NOR (request, RSH, and the other phase's late output P and its inverted complement, so phase x starts only when both P and PB of the other phase are off), a gap delay, the early output PxE/PxEB, an early-to-late delay, and the late output Px/PxB. Each delay is an rppd/cap_cmim RC between two small inverters: R and C move +-10 % over the corners, so the delay spreads far less than a gate delay (long-L inverters gave 2.1x from ff_cold to ss_hot and cost P2 width). The end of a phase comes from the fast edge of the level shifter (its NMOS pull-down), so the level shifter's rise/fall skew does not shorten the phases. Every device sees the full supply: NMOS L >= 0.6 um, PMOS L >= 0.5 um. PMOS are 2.5x the NMOS width (hv hole mobility) so the edges are about symmetric. Inner nets: A1/A2 (NOR outputs), E1I/E2I (early, internal), L1I/L2I (late, internal), F1/F2 (inverted PxB for the feedback).

### rv_ls (`spice/rv_ls.sp`)

rv_ls: level shifter from the 1.2 V logic domain (VDDD) to VDD, with both outputs buffered. IN is 0/VDDD; OUT follows IN at 0/VDD, OUTB is its complement. Used by rv_clkgen (CLK, RST). Cross-coupled PMOS load, NMOS pull-downs driven by IN and its VDDD inverse.

### rv_rcf (`spice/rv_rcf.sp`)

rv_rcf: first-order output RC filter, R = 40 kOhm rppd, C = 7 pF cap_cmim 

## The logic (`rtl/rv_dwa.sv`)

rv_dwa spreads each code over the 14 unit elements by data-weighted averaging. On each rising edge of clk,
`sel <= ` a rotating thermometer of n ones, starting at element ptr and wrapping past element 13, and
`ptr <= (ptr + n) mod 14`, where n is the code clamped to 14: code 15 is out of range, acts as 14 (all elements)
and leaves the pointer where it is. Code 0 gives sel = 0, code 14 all 14 ones. sel[i] drives unit i (net Di).

Reset: rst is active high and synchronous. On a rising clk edge with rst high, ptr <= 0 and sel <= 0. The benches
hold rst high for the first 4 clock periods (4 rising edges), so sel is 0 from the first edge at T/2 on; before
that edge the flops hold their power-up value (0 in Verilator, x in Icarus). A synchronous reset was chosen
because the clock runs during reset in every bench and in the stage (F6), its release at 4T falls half a period
before the next rising edge (no recovery or removal race), and it maps onto plain D flip-flops in sg13g2_stdcell.
The reset test (`make dwa-reset`, `rtl/tb_rv_dwa_reset.sv`, Icarus) checks that from the first rising edge under
reset every output bit is known (no x or z) and cleared, and the same after three resets asserted mid-stream
(three edges, one edge, one edge) with codes running, 15 and wraps among them; after each release it follows its
own reference of the pointer from 0.

Timing in the stage (F2): clk rises at the start of phase 2; sel changes a clock-to-Q after that edge and is
caught by each unit's latch, open only while P2D (2.5 ns after P2) is high. With rv_clkgen at tt (benches/clk.sp,
the figures that `benches/mc_units_post.py` uses) P2E rises about 12.8 ns and P2D about 18.5 ns after CLK rises,
and P2 falls about T/2 later. The flow (`flow/`, below) asks sel to be settled 10 ns after CLK rises, before any
latch opens, so every latch sees one value while it is open; the latch itself would take data until P2 falls.

The ngspice benches run rv_dwa through d_cosim and Verilator (`make dwa`, `benches/dwa.inc`) in the wrapper
`rtl/rv_dwa_cosim.sv`, whose single vectors keep the port order fixed (the vlnggen script reorders a top module's
ports): din[5] = rst, din[4] = clk, din[3:0] = code[3:0] (din[3] the MSB), dout[13:0] = sel[13:0] (dout[i] drives
unit i, bench net Di). In an XSPICE instance the vector bits are listed MSB first:
`adwa [rst clk c3 c2 c1 c0] [d13 d12 ... d0] rv_dwa_model` (`benches/dwa.inc`). No comment line in that wrapper
may begin with the simulator's name: Verilator would read it as a pragma.

### The logic's flow (`flow/`, `make flow`)

`flow/run_flow.sh` takes `rtl/rv_dwa.sv` as it is through the kit's stock OpenROAD-flow-scripts at `$FLOW_HOME`
(platform ihp-sg13g2, library sg13g2_stdcell) in `build/flow/`, then the flow's own KLayout DRC (`make drc`, the
platform's sg13g2_minimal deck). The flow's default frontend, Yosys's `read_verilog -sv`, reads the file (no
SYNTH_HDL_FRONTEND, no Verilog copy): 18 registers (sg13g2_dfrbpq_1, the synchronous reset in their D logic) and
361 cells after synthesis. The flow's `make lvs` fails as installed and is not run; the routed result and the
flow's DRC stand.

- `flow/config.mk`: CORNERS = slow fast with sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C, so
  every step repairs both; HOLD_SLACK_MARGIN 0.1 ns; CORE_UTILIZATION 35 %, PLACE_DENSITY 0.60; CTS_CLUSTER_SIZE 8
  (Liberty's fanout limit) and CTS_BUF_DISTANCE 100; FILL_CELLS sg13g2_fill_1 and _2 (no decaps); tracks on the
  cells' grid, 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (`flow/make_tracks.tcl`), and a global-routing
  layer adjustment of 0.3 (`flow/fastroute.tcl`).
- `flow/constraint.sdc`: clk at 354.308 ns (fs = 2.8224 MHz), rising at the start of phase 2. code and rst are
  launched by the same edge from a register outside (the modulator): input delay at most 10 % of the period
  (35.43 ns), at least 0, driven by sg13g2_buf_2. sel must be settled 10 ns after CLK rises, before any unit latch
  opens (P2D about 18.5 ns after CLK rises at tt, above): output delay at most T - 10 ns, at least 0, 30 fF load
  (one unit latch's input and its route, estimated). Derate 0.95 early and 1.05 late on cells and nets.
- The figures come from the flow's reports: each corner's worst setup and hold slack on the extracted layout
  (`flow/post_report.tcl`, after the final report; they must agree with the flow's metrics
  finish__timing__setup__ws and __hold__ws, the worst over both corners), the detailed router's DRC count
  (detailedroute__route__drc_errors, which must equal the violations its DRC report lists) and the signal nets
  with no wire after detailed routing (`flow/post_route.tcl`); `py/flow_figures.py` reads them and fails on a
  missing or unparsed report, and when the KLayout DRC finds anything but density rules.
- Not taken from `signoff help closing`: SKIP_CTS_REPAIR_TIMING with the SDC sourced again after the tree (port
  budgets at the registers' mean clock arrival). That serves signoff's own block timing check, which this analog
  configuration does not run; the figures here are the flow's own timing.

Result (`make flow` and `signoff sim signoff/ramvox.toml dwa dwa_reset flow --corner tt -j 1`, tree of commit
f2b175b, 2026-12-23; both gave the same figures): setup slack 9.158 ns at slow (9.648 ns at fast), hold slack
0.129 ns at fast (0.337 ns at slow), 0 detailed-routing DRC violations after 5 iterations (290 at the first), 0
unrouted nets; the KLayout DRC lists 15 items, all global density and fill-coverage rules of a finished chip (Activ,
GatPoly, Metal1 to Metal5, TopMetal1 and 2), which a block without metal fill cannot meet. Die 145.7 x 145.7 um
(21,243 um2, the platform's 17.5 um core margin), core 11,685 um2, cells 4,420 um2. Run time on 2 cores
(NUM_CORES 2) of the shared machine: 201 s wall and 252 s CPU for `make flow`, 226 s and 280 s under
signoff; detailed routing takes about 150 s of it. The final netlist (`6_final.v` with the kit's
`sg13g2_stdcell.v`) also passes the reset test in Icarus (failures = 0, a scratch run of the same bench). The
routed layout (`make flow-png`):

![rv_dwa routed](rv_dwa_layout.png)

## Op-amp current (review R20)

The op-amp takes about 0.88 mA of the stage's 1.02 mA at tt. Its currents were doubled against the first cut
(tail 175 to 350 uA, second stage 265 to 530 uA) for the tail that the RC filter's current leaves at the end of a
transfer, L = Cc / (beta gm1 gm7). We tried spending current only in the second stage, the tail back at 18 units
(180 uA) with the second stage kept at 530 uA, in the op-amp bench (`signoff sim signoff/ramvox.toml ota --corner
C`, the variant in a scratch copy of rv_ota, 2026-12-23, on the circuit of commit 13cf856):

| op-amp bench | tail 350 uA (kept) tt | ss_hot | tail 180 uA tt | ss_hot |
|---|---|---|---|---|
| tail 165 ns after a full-scale step (uV) | 98 | 165 | 156 | 264 |
| settling to 0.5 mV (ns) | 54 | 68 | 73 | 94 |
| slew (V/us) | 76.8 | 66.5 | 40.0 | 35.6 |
| smallest Vds - Vdsat (V) | 0.134 | 0.123 | 0.134 | 0.059 (the tail source) |

The variant saves 170 uA but doubles the tail at ss_hot, past the p2end_err row's 250 uV in the stage's budget,
and loses the tail source's headroom at ss_hot. We keep both currents: the stage is at 1.02 of 1.2 mA. What tail
remains is linear in the step (`ota.tail_lin` 0.96 to 0.98 at the four corners and five crossings, the same runs),
so the real-number model can carry it as a term proportional to the step; row p2end_err keeps it under a quarter of
level_err's 1 mV.

## Noise budget

In-band, 20 Hz to 20 kHz, OSR = fs / 40 kHz = 70.6 (F11). The sampled terms are computed by
`py/noise_bench.py` from the netlist's capacitors; the continuous ones come from .noise.

| source | basis |
|---|---|
| phi1 sampling | kT (Cin + C_B) / Cin^2 / OSR |
| phi2 switches, frozen on CH | kT (1/Cin + 1/CH) / OSR |
| phi2 op-amp noise, frozen on CH | 1.6 kT/Cc (1 + CH/Cin)^2 / OSR, Cc = 4 pF |
| continuous (op-amp flicker and thermal, the filter's resistor, bias) | .noise at AOUT in each phase's state |

The figures are in the datasheet (`doc/datasheet.md`: row noise, against 40 uV at ss_hot; stretch row noise_typ,
25 uV at tt), each term as the noise bench printed it.

## SNDR budget

At -1 dBFS (0.631 V rms) the sndr row's 80 dB leaves 63 uV rms in band for noise and distortion, the stretch row's
88 dB 25 uV at tt. The budget the rows follow from, in uV rms in band (sum of squares):

| source | ss_hot | tt | basis |
|---|---|---|---|
| noise | 20 | 18 | the noise budget above |
| shaped quantization | 2 | 2 | third-order CRFB, 15 levels: SQNR >= 110 dB |
| unit mismatch after DWA | 2 | 2 | sigma(Cu) = 0.10 %, first-order shaped |
| op-amp gain nonlinearity | 15 | 6 | level error (V - 1.65)/(A beta) with A >= 80 / 90 dB over the swing |
| settling and injection residue | 8 | 5 | <= 0.5 mV at 150 ns and decaying; injection at constant-voltage nodes, but S_X's share on X varies with the level and bends the levels (row level_sndr) |
| slewing | 8 | 5 | per-period steps are (1 - p) times the level change |
| total | 28 (87 dB) | 21 (89.5 dB) | |

The real-number model (`doc/model.md`) holds every term of this table: the sampled noise, the continuous noise as the
noise bench's .noise gives it at the corner, and the distortion terms, the levels' bend among them (S_X's charge on
X against OUT from a run of the core at the corner). Its SNDR (rows sndr, sndr_corners, sndr_typ) sets them against
this table. Row level_sndr holds the stage's own 15 levels, as a table under the same tone, to the same 80 dB.

## The real-number model and level_err

`model/rv_model.sv` (doc/model.md) takes its parameters from block runs at the corner and seed that signoff sets
(`py/model_bench.py`) and from the corner's characterisation (`model/char/`); the levels bench (`py/levels_bench.py`)
compares its 15 levels with the stage's on the same codes at every corner (row level_err, 1 mV) and makes the
characterisation afresh (row model_char). The charge S_X leaves on X as it opens is a table against OUT: CH holds it
into the next transfer, so a change of it with OUT bends the levels by (1/CH + 1/SumC) times that change. With S_X
at W/L = 4.2 that charge is about -7 fC at tt and -8.6 fC at ff_cold, and changes by 0.008 fC and 0.027 fC over the
swing (`model/char/*.json`, `make model-char`, 2026-12-24; each file names its command).

## Simulation of the whole stage

The stage transients use trap with KLU, a time-step grid after each clock edge (`py/tgrid.py`),
`set xtrtol=7` and a `.save` of only the vectors their post-scripts read; why is in `doc/failures.md`.

## Choices, each with its reason in the file named


- The modulator uses its own coefficients (b1 = 1, a1 = 0.3125, a2 = 0.375, g1 = 0.0031738), not those of the
  reference thesis's Table 3.1, which overload the 15-level quantizer at -1 dBFS (`py/modulator.py`,
  `doc/failures.md`).
- Each unit's level shifter and latch are one latching level shifter, open while P2D (2.5 ns after P2) or RSTH;
  at P2 each unit first stays on the bus it sampled from (second review, case 2) (`spice/rv_array.sp`).
- The levels bench holds each code 2 periods and takes its settled level through the charge-transfer recursion
  from the level the code before left and its own two; with identical units a whole DWA rotation
  waits for the mismatch runs (`py/stair.py`, `benches/levels_post.py`).
- The conversion bench uses the modulator's -1 dBFS tone at fs/160 = 17.64 kHz: one whole in-band cycle is 160
  clock periods, where a 1 kHz cycle is 2,822. It runs as four parts of 60 periods at once (`py/tone_bench.py`,
  `benches/tone.sp`), each from reset with 12 codes of warm-up; the sine is fitted over all four, and where two
  parts show the same two codes they must agree within 100 uV. The supply-current row uses the 1 kHz stream.
- The op-amp runs at twice the first cut's currents (tail 350 uA, second stage 530 uA; slew 74.8 V/us at tt,
  `benches/ota.sp`, 2026-12-23): the RC filter's current through its output impedance left a step-dependent tail
  at the end of each transfer (review R13, `doc/failures.md`). The supply current at tt is about 1.02 mA of 1.2.
