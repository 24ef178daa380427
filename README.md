# Ramvox

Ramvox is the reconstruction stage of an automotive audio delta-sigma DAC, delivered as analog IP on IHP SG13G2
with its thick-oxide sg13_hv devices: a 15-level direct-charge-transfer switched-capacitor DAC whose signal-side
switches are bootstrapped, followed by a first-order RC filter. It takes the 15-level code stream of a
third-order CRFB modulator (18-bit input, 44.1 kHz x 64 = 2.8224 MHz), spreads it over 14 unit capacitors by
data-weighted averaging, and drives a 2 Vpp single-ended output around 1.65 V from a 3.0 to 3.6 V supply at
-40 to 125 C. The specification's rows and limits are in the table below and in `signoff/ramvox.limits.toml`;
the design notes (`doc/design.md`), the review table and the design failures are in `doc/`.

## Block diagram

```
 py/modulator.py  code[3:0] 0..14 per clock (1.2 V logic, from the bench)
        |
 rv_dwa (rtl/rv_dwa.sv, in ngspice through d_cosim + Verilator)   sel[13:0] = D0..D13
        |
 rv_array   14 units: latching level shifter (open while P2D or RSTH), gating, MP[i] to BUSP, MN[i] to BUSN
            driving the unit's plate A[i]; S_CM B-VCMI (P1E), S_X B-X (P2E), S_P VREFP-BUSP, S_N VREFN-BUSN (P1),
            CH = 1.06 pF X-OUT, S_RST X-OUT (RSTH)
 rv_caparray  the 14 unit capacitors Cu = 151.6 fF (B to A[i]) with 22 dummies, drawn; simulated extracted
 rv_bsw x2  BS_P BUSP-OUT (gate follows OUT), BS_N BUSN-OUT (gate follows BUSN), both on P2; isolated p-well
 rv_ota     two-stage Miller, PMOS input pair: in+ = VCMI, in- = X, out = OUT; its load on its own bias VBL
 rv_rcf     40 kOhm rppd, 7 pF cap_cmim: OUT -> AOUT (pole about 500 kHz with the 1 pF load)
 rv_clkgen  CLK, RST (1.2 V) -> P1E P1 P2E P2 and complements, RSTH (VDD); uses rv_ls
 rv_bias    IBIAS (10 uA from the bench) -> VBL VBNC VBP VBPC
```

The top cell is `spice/ramvox.sp` (`ramvox`, and `ramvox_core` without the clock generator for the held-phase
benches). Each leaf block is one file in `spice/`, with the reason for each device's size beside it. Two cells
of the core are drawn. The unit capacitors, `rv_caparray` (`spice/rv_caparray.sp`, `layout/rv_caparray.py`), sit
in `ramvox_core` beside rv_array, and every bench simulates their extraction:

![rv_caparray](doc/rv_caparray.png)

The bootstrapped switch, `rv_bsw` (`layout/rv_bsw.py`, 28.65 x 16.27 um), passes the kit's KLayout DRC and LVS
(`make bsw`); signoff cannot extract its isolated p-well (`signoff/pending` R6), so both instances are still
simulated from the schematic:

![rv_bsw](doc/rv_bsw.png)

## Results

The specification's rows (limits from `signoff/ramvox.limits.toml`) and the project's own rows, with their figures
from one run: the clean-clone `.ci/run` of commit 0319213 (empty HOME, 8 cores, 2026-12-23 08:34 to 09:14 UTC;
`signoff run signoff/ramvox.toml -j 8`), which ended `SIGNOFF OPEN`: only pending rows failed, and the planted
no_latch fault was caught (latch_hold -6.64 ns). The unit capacitors are simulated from their drawn layout's
extraction; every other block is the schematic with estimated wire loads, so no row that the specification
judges on the extracted layout is signed off.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| settle (ns) | <= 150 | 59.8 | 73.8 | 57.3 | 51.0 | met (schematic) |
| ron_var (%) | <= 30 | 3.262 | 4.035 | 3.164 | 2.848 | met (schematic) |
| phase_margin (deg) | >= 60 | 82.4 | 81.1 | 90.9 | 79.8 | met (schematic) |
| noise (uV rms) | <= 40 at ss_hot | 24.4 | 29.1 | - | - | met (schematic) |
| sndr (dB) | >= 80, 20 seeds, model | - | - | - | - | pending: the real-number model is not built |
| idd (mA) | <= 1.2 at tt | 1.022 | - | - | - | met (schematic), the logic drivers' current included |
| level_err (mV) | <= 1 | - | - | - | - | pending: the model half is not built; the transistor levels are printed at every corner |
| converts (%) | -1 to 1 at tt | -0.070 | - | - | - | met (schematic) |
| span (mV) | -5 to 5 | -0.025 | -0.049 | +0.133 | +0.409 | met (schematic) |
| startup (periods) | <= 16 | 8 | 8 | 8 | 8 | met (schematic) |
| dwa_bench (failures) | 0 at tt | 0 | - | - | - | met |
| dwa_reset, flow_setup_slack, flow_hold_slack, flow_violations | 0; >= 0; >= 0; 0 | - | - | - | - | pending: not built |
| sndr_typ (dB, stretch) | >= 88 at tt | - | - | - | - | not measured: the model is not built |
| noise_typ (uV rms, stretch) | <= 25 at tt | 24.4 | - | - | - | met (schematic) |

The project's own rows (design-review findings and mismatch, `signoff/ramvox.toml`), from the same run:

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| latch_hold and latch_hold_corners, F2 (ns), VDDD 1.08 / 1.32 V | >= 0 | 11.53 / 10.93 | 16.62 / 15.87 | 12.42 / 11.75 | 8.24 / 7.93 | met (schematic) |
| clk_gap, F7 (ns) | >= 2 | 4.339 | 5.584 | 5.088 | 3.445 | met (schematic) |
| clk_early_late, F7 (ns) | >= 1 | 2.992 | 3.839 | 3.538 | 2.372 | met (schematic) |
| clk_p2_width, F7 (ns) | >= 160 | 169.7 | 167.2 | 168.6 | 171.4 | met (schematic) |
| boost_stress, F5 (V) | <= 3.3 at ff_cold | - | - | - | 2.871 | met (schematic) |
| bus_stress, second review case 2 (V) | <= 3.3 at ff_cold | - | - | - | 3.164 | met (schematic) |
| opamp_headroom, F8 and R3 (V) | >= 0.1 | 0.134 | 0.116 | 0.120 | 0.115 | met (schematic), OUT at 0.65, 1.65, 2.65 V |
| opamp_gain, R3 (dB) | >= 80 | 95.2 | 86.5 | 95.0 | 96.5 | met (schematic) |
| opamp_gain_tt, R3 and F9 (dB) | >= 90 at tt | 95.2 | - | - | - | met (schematic) |
| p2end_err, R13 (uV) | <= 250 | 99.5 | 124.1 | 72.6 | 90.1 | met (schematic) |
| rc_pole, F10 and R4 (kHz, 1 pF on AOUT) | 400 to 630 | 502.0 | 411.3 | 423.9 | 617.0 | met (schematic) |
| rppd_noise (ratio) | 0.8 to 1.25 | 0.999 | 0.918 | 0.919 | 1.095 | met (schematic) |
| mc_unit_match (%, 20 seeds) | <= 5 | 0.10 to 0.57 | - | - | - | met (schematic) |
| mc_opamp_offset (mV, 50 seeds, 3 sigma) | -10 to 10 | -2.76 to +2.87 | - | - | - | met (schematic) |
| mc_clk_gap (ns, 6 seeds, 3 sigma) | >= 2 | 4.28 | - | - | - | met (schematic) |
| mc_latch_hold (ns, 6 seeds, 3 sigma) | >= 0 | 11.00 | - | - | - | met (schematic) |

The drawn cells alone: `make caparray` (2026-12-23, also in the CI run above): SIGNOFF PASS of
`signoff/rv_caparray.toml`, 76.2 x 76.2 um (5806 um2), units 153.04 fF extracted at tt with a spread of 0.008 %
(row cu_spread <= 0.03 %), the planted layout fault lead_track caught by LVS. `make bsw` (2026-12-23): rv_bsw
28.65 x 16.27 um (466 um2), the kit's KLayout DRC with no violation and its LVS matching.

**CI.** The clean-clone run of 0319213 above took 40:02 (2402 s) wall, within the 45 minutes asked, and
17,363 s of user CPU (289 minutes), over the about 200 CPU-minutes asked (`signoff/pending` ci-time). The run of
2277c0d before it (settle at reltol 1e-4, no bus resets) took 42:06 and 308 CPU-minutes; the tone, as four parts
of 60 periods at once, started 11 minutes into signoff (the rows' order) and took 20 minutes; the longest benches
summed over their runs there were settle (2577 s), levels (2278 s), hold (2134 s), clk (2130 s), startup (1779 s)
and the 20 unit-mismatch seeds (1558 s). Earlier runs: bbd6be5 52.3 minutes and 287 CPU-minutes (`SIGNOFF FAIL`:
settle at tt stopped in the power-up at reltol 1e-3, `doc/failures.md`; two more jobs shared the machine),
720a27c 50.6 minutes (`SIGNOFF OPEN`), 5a1bb01 46.5 minutes (`SIGNOFF FAIL`, ron and mc_units with logic buffers,
since reverted).

### Cost of a stage transient (benchmark)

7.6 s of CPU a clock period at tt, against 17.3 s for the first cut: `/usr/bin/time signoff sim
signoff/ramvox.toml startup --corner tt` took 183.2 s of user CPU for the startup bench's 24 periods (one run
alone on the machine, 2026-12-22, commit bc84210). It was not measured alone again on this commit: the op-amp's
doubled currents, the isolbox and the logic drivers changed the circuit since. Side by side on a loaded machine
(2026-12-23), the startup bench with the kit's logic drivers took 330 s of CPU against 302 s without them
(+9 %). With seven runs on the machine the levels bench at tt took 455 s of CPU for its 36 periods (12.6 s a
period; `/usr/bin/time signoff sim signoff/ramvox.toml levels --corner tt`, scratch copy, 2026-12-23); under a
full CI load (eight runs or more on eight cores) a stage bench takes 12 to 20 s a period.

The whole-stage transients (tone, levels, startup, hold, idd, settle, stress_stage) use trap with KLU, a time-step
grid after each clock edge (`py/tgrid.py`), `set xtrtol=7` and a `.save` of what their post-scripts read
(`doc/failures.md`, review R1 and R2). Review R2 asks that no settled level move by more than 10 uV against a
reltol = 1e-4 run: three recorded attempts on the earlier op-amp gave 16 to 42 uV, and on this circuit the levels
at reltol 1e-3 lie 166 to 236 uV below a 1e-4 run (span 68 uV), a near-common shift whose cause is not found; the
benches keep 1e-3 (settle 1e-4) and the item is pending (`R2-accuracy`). The tone runs as four parts of 60 periods
at once (15.0 minutes at tt with seven runs on the machine, 2026-12-23).

## Set-up on a fresh machine

Two commands:

    make run     # builds the logic and the bench stimuli, simulates the stage's benches at typical, prints the table signoff writes
    make test    # known-answer tests, the logic's bench, the whole sign-off (signoff run), and the pending list

`.ci/run` installs the Python packages and calls `make test`. Outside CI: `make crossings` (each block's shortest
bench at five crossings of the ranges, record in `doc/crossings.md`), `make isonmos` (review R6's isolated-p-well
NMOS), `make caparray` (the drawn unit-capacitor array alone, with its planted layout fault; `make test` runs
it too), `make bsw` (rv_bsw drawn, judged by the kit's KLayout DRC and LVS).

The project needs these tools on the machine: **`signoff`**, the project's sign-off, whose last line is its
verdict (**only `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN` means that everything that fails is on the
pending list `signoff/pending`); ngspice 45 with XSPICE d_cosim; Verilator; the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`; Python 3.11 with numpy and pytest; a Python with KLayout's module (`$PYTHON_EXE`) for the
layout scripts; make and a C++ compiler.

## Where things are

| folder | what |
|---|---|
| `spice/` | one block a file: `rv_bias`, `rv_ota`, `rv_clkgen` (+ `rv_ls`), `rv_bsw`, `rv_array`, `rv_caparray`, `rv_rcf`; the top `ramvox.sp` |
| `rtl/` | `rv_dwa.sv` (the DWA pointer logic), its d_cosim wrapper and its Verilator bench |
| `benches/` | one ngspice deck a row or finding, each with its Python post-script; `stage.inc` (the stage with its bench sources and the kit's logic drivers) and `dwa.inc`; the `mc_*` mismatch benches |
| `py/` | gm/ID tables (`gmid.py`), the modulator, the stimulus generators, the measurement library `rvmeas.py`, the command benches (`noise_bench.py`, `tone_bench.py`, shared `cmdbench.py`), the time-step grid `tgrid.py`, `crossings.py` |
| `tests/` | pytest known-answer tests; `cases/` the code streams the project writes; `faults/` the planted faults (`no_latch`, `lead_track`) |
| `signoff/` | `ramvox.toml` (cells, benches, the project's own rows, the circuit fault), the locked limits copy, `pending`; `rv_caparray.toml` (with the layout fault), `rv_bsw.toml` and `rv_isonmos.toml` (drawn cells), `crossings.toml` |
| `layout/` | `rv_caparray.py` (the unit-capacitor array), `rv_bsw.py` (the bootstrapped switch), `rv_isonmos.py` (one isolated-p-well NMOS, review R6), their benches, netlists and picture scripts |
| `doc/` | `design.md` (the design notes: signal path, one period, blocks and ports, noise budget), `design_review.rst` (every design-review finding, its fix and its run), `failures.md` (design failures met), `crossings.md` (generated by `make crossings`), `rv_caparray.png`, `rv_bsw.png` |

## Status

The whole stage at the schematic level, with estimated wire loads (issue 2), its stage transients running to
their end at every corner, the review repairs R1 to R6, R8 (in part) and R9 to R13, fixed-seed mismatch rows
at tt, the unit-capacitor array drawn, with its planted layout fault, and simulated extracted in every bench, and
rv_bsw drawn as a cell (issue 6). What is not met or not built yet is listed, each with its reason, in
`signoff/pending`, which `make test` prints: the real-number model (`sndr`, `sndr_typ`, the model half of
`level_err`), the logic's reset test and OpenROAD flow, the rest of the core's layout (rv_bsw in the core and
extracted, which signoff cannot do with its isolbox: a tool item, R6) and the extracted re-runs, the mismatch
rows at the other corners, what the crossings found (`doc/crossings.md`, of commit 01a4d7f: the op-amp's headroom
at ff and 125 C, and stops in rv_bsw's isolbox diode and in the stress bench), review R2's level accuracy, R7 and
the rest of R8, CI's CPU time, and the datasheet.

Choices that differ from the plan, each with its reason in the file named:

- The modulator uses its own coefficients (b1 = 1, a1 = 0.3125, a2 = 0.375, g1 = 0.0031738), not those of the
  reference thesis's Table 3.1, which overload the 15-level quantizer at -1 dBFS (`py/modulator.py`,
  `doc/failures.md`).
- Each unit's level shifter and latch are one latching level shifter, open while P2D (2.5 ns after P2) or RSTH;
  at P2 each unit first stays on the bus it sampled from (second review, case 2) (`spice/rv_array.sp`).
- The levels bench holds each code 2 periods and takes its settled level through the charge-transfer recursion
  from the level the code before left and its own two; with identical units the whole DWA rotation of the plan
  waits for the mismatch runs (`py/stair.py`, `benches/levels_post.py`).
- The conversion bench uses the modulator's -1 dBFS tone at fs/160 = 17.64 kHz: one whole in-band cycle is 160
  clock periods, where a 1 kHz cycle is 2,822. It runs as four parts of 60 periods at once (`py/tone_bench.py`,
  `benches/tone.sp`), each from reset with 12 codes of warm-up; the sine is fitted over all four, and where two
  parts show the same two codes they must agree within 100 uV. The supply-current row uses the 1 kHz stream.
- The op-amp runs at twice the first cut's currents (tail 350 uA, second stage 530 uA; slew 74.8 V/us at tt,
  `benches/ota.sp`, 2026-12-23): the RC filter's current through its output impedance left a step-dependent tail
  at the end of each transfer (review R13, `doc/failures.md`). The supply current at tt is about 1.02 mA of 1.2.
