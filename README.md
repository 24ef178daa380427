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
 rv_array   14 units: latching level shifter (open while P2D or RSTH), gating, MP[i] to BUSP, MN[i] to BUSN,
            Cu = 151.6 fF (top plate on B); S_CM B-VCMI (P1E), S_X B-X (P2E), S_P VREFP-BUSP, S_N VREFN-BUSN (P1),
            CH = 1.06 pF X-OUT, S_RST X-OUT (RSTH)
 rv_bsw x2  BS_P BUSP-OUT (gate follows OUT), BS_N BUSN-OUT (gate follows BUSN), both on P2
 rv_ota     two-stage Miller, PMOS input pair: in+ = VCMI, in- = X, out = OUT
 rv_rcf     40 kOhm rppd, 7 pF cap_cmim: OUT -> AOUT (pole about 500 kHz with the 1 pF load)
 rv_clkgen  CLK, RST (1.2 V) -> P1E P1 P2E P2 and complements, RSTH (VDD); uses rv_ls
 rv_bias    IBIAS (10 uA from the bench) -> VBN VBNC VBP VBPC
```

The top cell is `spice/ramvox.sp` (`ramvox`, and `ramvox_core` without the clock generator for the held-phase
benches). Each leaf block is one file in `spice/`, with the reason for each device's size beside it.

## Results

The specification's rows (limits from `signoff/ramvox.limits.toml`), their figures at each corner, and whether
they are met. All figures are from the schematic with estimated wire loads: the layout is not drawn yet, so
no row that the specification judges on the extracted layout is signed off. Runs, all on commit "Stage
transients run through" (the commit that brings this table), 2026-12-22, 8-core machine:

- **stage runs**: `signoff sim signoff/ramvox.toml tone levels hold startup idd --corner tt`, and
  `... levels hold startup settle [stress_stage] --corner C` for ff_cold, ss_hot and ss_cold, settle at tt
  in the same way;
- **block runs**: `signoff sim signoff/ramvox.toml ron pm noise clk ota stress rcf --corner C` at each corner.

CI's `signoff run` makes every figure again; its log (`build/signoff-run.log`) is the record of a release.
**Last whole run:** `.ci/run` in a clean clone of commit bc84210 with an empty HOME, 8 cores, 2026-12-22 21:35 to
22:22 UTC: exit 0 after 2790 s (46.5 minutes), last line `SIGNOFF OPEN` (open only: sndr, level_err, dwa_reset
and the three flow rows, all pending), the planted fault no_latch caught. The worst figure of each row in its
`report.json` equals the worst of this table. Its simulations' run times add up to 249 minutes (one thread
each, eight at a time, so about as many CPU-minutes), plus 8 fault runs of the hold bench; the tone alone ran
from minute 10 to minute 46.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| settle (ns) | <= 150 | 82.1 | 103.3 | 74.3 | 69.9 | met (schematic) |
| ron_var (%) | <= 30 | 3.26 | 4.03 | 3.16 | 2.85 | met (schematic) |
| phase_margin (deg) | >= 60 | 78.0 | 76.4 | 86.6 | 76.1 | met (schematic) |
| noise (uV rms) | <= 40 at ss_hot | 21.0 | 25.7 | - | - | met (schematic) |
| sndr (dB) | >= 80, 20 seeds, model | - | - | - | - | pending: the real-number model is not built |
| idd (mA) | <= 1.2 at tt | 0.554 | - | - | - | met (schematic) |
| level_err (mV) | <= 1 | - | - | - | - | pending: the model half is not built; the transistor levels are printed at every corner |
| converts (%) | -1 to 1 at tt | -0.074 | - | - | - | met (schematic) |
| span (mV) | -5 to 5 | -0.015 | -0.064 | +0.139 | +1.364 | met (schematic) |
| startup (periods) | <= 16 | 8 | 8 | 8 | 8 | met (schematic) |
| dwa_bench (failures) | 0 at tt | 0 | - | - | - | met (`make dwa-bench`) |
| dwa_reset, flow_setup_slack, flow_hold_slack, flow_violations | 0; >= 0; >= 0; 0 | - | - | - | - | pending: not built |
| sndr_typ (dB, stretch) | >= 88 at tt | - | - | - | - | not measured: the model is not built |
| noise_typ (uV rms, stretch) | <= 25 at tt | 21.0 | - | - | - | met (schematic) |

The project's own rows (design-review findings, `signoff/ramvox.toml`):

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| latch_hold, F2 (ns), VDDD 1.08 / 1.32 V | >= 0 | 11.59 / 10.96 | 16.65 / 15.85 | 12.43 / 11.74 | 8.11 / 7.82 | met (schematic) |
| clk_gap, F7 (ns) | >= 2 | 4.03 | 5.12 | 4.68 | 3.23 | met (schematic) |
| clk_early_late, F7 (ns) | >= 1 | 2.05 | 2.36 | 2.43 | 1.73 | met (schematic) |
| clk_p2_width, F7 (ns) | >= 160 | 169.1 | 166.3 | 167.9 | 171.0 | met (schematic) |
| boost_stress, F5 (V) | <= 3.3 at ff_cold | - | - | - | 2.87 | met (schematic) |
| bus_stress, second review case 2 (V) | <= 3.3 at ff_cold | - | - | - | 3.15 | met (schematic) |
| opamp_headroom, F8 (V) | >= 0.1 | 0.134 | 0.130 | 0.120 | 0.115 | met at OUT = 1.1 V only (review R3 pending) |
| rc_pole, F10 and R4 (kHz, 1 pF on AOUT) | 400 to 630 | 502.0 | 411.3 | 423.9 | 617.0 | met (schematic) |
| rppd_noise (ratio) | 0.8 to 1.25 | 0.999 | 0.918 | 0.919 | 1.095 | met (schematic) |

Other figures at tt (same runs): the held bootstrapped gate's boost 2.78 V, Ron 156 Ohm clocked and held; noise
terms 5.4 (phi1 sampling), 9.1 (phi2 switches), 8.6 (phi2 op-amp), 16.0 uV (continuous); the level after code 0
is 0.6666 V and after code 14 2.6666 V (levels bench), a common offset of 16.6 mV that the span row does not see.

### Cost of a stage transient (benchmark)

7.6 s of CPU a clock period at tt, against 17.3 s for the first cut: `/usr/bin/time signoff sim
signoff/ramvox.toml startup --corner tt` took 183.2 s of user CPU for the startup bench's 24 periods (one run
alone on the machine, 2026-12-22, this commit). Under a full CI load (eight runs on eight cores) the same
benches take about 12.5 s a period of wall time.

The whole-stage transients (tone, levels, startup, hold, idd, settle, stress_stage) use trap with KLU, a time-step
grid after each clock edge (`py/tgrid.py`), `set xtrtol=7` and a `.save` of what their post-scripts read
(`doc/failures.md`, review R1 and R2). Against a reltol = 1e-4 run of the same 66 periods the levels at tt moved
by 4 to 31 uV (a common shift of about -20 uV; the span by 7 uV), more than the 10 uV that review R2 asks;
reltol = 3e-4 gave 16 uV at 16 % more time, so the benches keep 1e-3 and the item is pending (`R2-accuracy`).
The longest single run is the tone at tt: 178 periods, 37 minutes with eight runs on eight cores.

## Set-up on a fresh machine

Two commands:

    make run     # builds the logic and the bench stimuli, simulates the stage's benches at typical, prints the table signoff writes
    make test    # known-answer tests, the logic's bench, the whole sign-off (signoff run), and the pending list

`.ci/run` installs the Python packages and calls `make test`.

The project needs these tools on the machine: **`signoff`**, the project's sign-off, whose last line is its
verdict (**only `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN` means that everything that fails is on the
pending list `signoff/pending`); ngspice 45 with XSPICE d_cosim; Verilator; the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`; Python 3.11 with numpy and pytest; make and a C++ compiler.

## Where things are

| folder | what |
|---|---|
| `spice/` | one block a file: `rv_bias`, `rv_ota`, `rv_clkgen` (+ `rv_ls`), `rv_bsw`, `rv_array`, `rv_rcf`; the top `ramvox.sp` |
| `rtl/` | `rv_dwa.sv` (the DWA pointer logic), its d_cosim wrapper and its Verilator bench |
| `benches/` | one ngspice deck a row or finding, each with its Python post-script; `stage.inc` (the stage with its bench sources) and `dwa.inc` |
| `py/` | gm/ID tables (`gmid.py`), the modulator, the stimulus generators, the measurement library `rvmeas.py`, the noise command bench, the time-step grid `tgrid.py` |
| `tests/` | pytest known-answer tests; `cases/` the code streams the project writes; `faults/` the planted fault |
| `signoff/` | `ramvox.toml` (cells, benches, the project's own rows, the fault), the locked limits copy, `pending` |
| `doc/` | `design.md` (the design notes: signal path, one period, blocks and ports, noise budget), `design_review.rst` (every design-review finding, its fix and its run), `failures.md` (design failures met) |

## Status

The whole stage at the schematic level, with estimated wire loads (issue 2), with the stage transients now
running to their end at every corner (issue 6, sections 0 and 1, and R4, R10, R11). What is not met or not
built yet is listed, each with its reason, in `signoff/pending`, which `make test` prints: the real-number
model (`sndr`, `sndr_typ`, the model half of `level_err`), the logic's reset test and OpenROAD flow, the
core's layout and the extracted re-runs, the fixed-seed mismatch runs, the runs at the crossings of the ranges,
the review items R3, R5 to R8, R12 and R13, and the datasheet.

Choices that differ from the plan, each with its reason in the file named:

- The modulator uses its own coefficients (b1 = 1, a1 = 0.3125, a2 = 0.375, g1 = 0.0031738), not those of the
  reference thesis's Table 3.1, which overload the 15-level quantizer at -1 dBFS (`py/modulator.py`,
  `doc/failures.md`).
- Each unit's level shifter and latch are one latching level shifter, open while P2D (2.5 ns after P2) or RSTH;
  at P2 each unit first stays on the bus it sampled from (second review, case 2) (`spice/rv_array.sp`).
- The levels bench holds each code 4 periods and takes its settled level from the last three through the
  charge-transfer recursion; with identical units the whole DWA rotation of the plan waits for the mismatch
  runs (`py/stair.py`, `benches/levels_post.py`).
- The conversion bench (`benches/tone.sp`) uses the modulator's -1 dBFS tone at fs/160 = 17.64 kHz: one whole
  in-band cycle is 160 clock periods, where a 1 kHz cycle is 2,822. The supply-current row uses the 1 kHz
  stream.
- The op-amp's slew rate is 36.4 to 37.9 V/us at the slow corners against a 40 V/us budget (`benches/ota.sp`,
  first-cut run); the settle row it serves is met with margin.
