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
| 7 | P2E falls | S_X opens | the charge on X is frozen at a constant-voltage node |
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

## Noise budget

In-band, 20 Hz to 20 kHz, OSR = fs / 40 kHz = 70.6 (F11). The sampled terms are computed by
`py/noise_bench.py` from the netlist's capacitors; the continuous ones come from .noise.

| source | basis |
|---|---|
| phi1 sampling | kT (Cin + C_B) / Cin^2 / OSR |
| phi2 switches, frozen on CH | kT (1/Cin + 1/CH) / OSR |
| phi2 op-amp noise, frozen on CH | 1.6 kT/Cc (1 + CH/Cin)^2 / OSR, Cc = 4 pF |
| continuous (op-amp flicker and thermal, the filter's resistor, bias) | .noise at AOUT in each phase's state |

The figures (README): 21.0 uV rms at tt and 25.7 uV at ss_hot against 40 (stretch 25 at tt).

## Simulation of the whole stage

The stage transients use trap with KLU, a time-step grid after each clock edge (`py/tgrid.py`),
`set xtrtol=7` and a `.save` of only the vectors their post-scripts read; why is in `doc/failures.md`.
