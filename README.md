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
            driving the unit's plate A[i]; S_CM B-VCMI (P1E), S_X B-X (P2E), S_P VREFP-BUSP, S_N VREFN-BUSN (P1, opening
            after the units' MN),
            CH = 1.06 pF X-OUT, S_RST X-OUT (RSTH)
 rv_caparray  the 14 unit capacitors Cu = 151.6 fF (B to A[i]) with 22 dummies, drawn; simulated extracted
 rv_bsw x2  BS_P BUSP-OUT (gate follows OUT), BS_N BUSN-OUT (gate follows BUSN), both on P2; isolated p-well;
            drawn; simulated extracted
 rv_ota     two-stage Miller, PMOS input pair: in+ = VCMI, in- = X, out = OUT; its load on its own bias VBL
 rv_rcf     40 kOhm rppd, 7 pF cap_cmim: OUT -> AOUT (pole about 500 kHz with the 1 pF load)
 rv_clkgen  CLK, RST (1.2 V) -> P1E P1 P2E P2 and complements, RSTH (VDD); uses rv_ls
 rv_bias    IBIAS (10 uA from the bench) -> VBL VBNC VBP VBPC
```

The top cell is `spice/ramvox.sp` (`ramvox`, and `ramvox_core` without the clock generator for the held-phase
benches). Each leaf block is one file in `spice/`, with the reason for each device's size beside it. The drawn
cells of the core, each a gdstk script that places the kit's PCells, are simulated from their extraction in every
bench. The unit capacitors, `rv_caparray` (`layout/rv_caparray.py`, 76.2 x 76.2 um), sit in `ramvox_core` beside
rv_array:

![rv_caparray](doc/rv_caparray.png)

The bootstrapped switch, `rv_bsw` (`layout/rv_bsw.py`, 32.78 x 17.30 um), both instances BS_P and BS_N; its
extraction is Magic's netlist plus the schematic's isolated p-well (`make bsw`, `signoff/pending` rv_bsw:lvs):

![rv_bsw](doc/rv_bsw.png)

## Results

Every row of the specification (limits from `signoff/ramvox.limits.toml`) and the project's rows on the levels and
the model, from one run: the clean-clone `.ci/run` of commit fe68953 (empty HOME, 8 cores, nothing else running,
2026-12-24 23:04 to 2026-12-25 00:19 UTC; 75:20 wall, 555 CPU-minutes), whose last line was `SIGNOFF PASS ramvox: 3
passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals` (spec 36 of 36 items, the three planted
faults caught). The drawn cells, rv_caparray and both rv_bsw, are simulated from their extraction in every bench that
holds them; the other blocks are the schematic with estimated wire loads. The datasheet, `doc/datasheet.md`, made
from the same run (`make datasheet`), holds these rows with their sources, the project's other rows, the noise and
SNDR budgets against the results, the open items and the plots. Later commits change documents and the datasheet's
generator only.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
| --- | --- | --- | --- | --- | --- | --- |
| settle | <= 150 ns | 59.628 | 77.605 | 57.32 | 50.99 | met (signoff: pass) |
| ron_var | <= 30 % | 5.3052 | 6.5247 | 5.2379 | 4.6143 | met (signoff: pass) |
| phase_margin | >= 60 deg | 80.165 | 78.936 | 88.787 | 77.8 | met (signoff: pass) |
| noise | <= 40 uV rms | - | 28.465 | - | - | met (signoff: pass) |
| sndr | >= 80 dB | worst 87.415; 87.415 to 88.869 (20 samples) | - | - | - | met (signoff: pass) |
| sndr_corners | >= 80 dB | - | worst 86.402; 86.402 to 87.712 (20 samples) | worst 89.049; 89.049 to 90.334 (20 samples) | worst 87.517; 87.517 to 88.531 (20 samples) | met (signoff: pass) |
| idd | <= 1.2 mA | 1.0311 | - | - | - | met (signoff: pass) |
| level_err | <= 1 mV | 0.0116 | 0.0056 | 0.0049 | 0.021 | met (signoff: pass) |
| level_sndr | >= 80 dB | 101.2 | 104.94 | 104.96 | 97.492 | met (signoff: pass) |
| model_char | <= 1 uV | 0 | 0 | 0 | 0 | met (signoff: pass) |
| converts | >= -1 and <= 1 % | -0.061 | - | - | - | met (signoff: pass) |
| span | >= -5 and <= 5 mV | -0.0217 | -0.0336 | -0.0171 | -0.0206 | met (signoff: pass) |
| startup | <= 16 periods | 8 | 8 | 8 | 8 | met (signoff: pass) |
| dwa_bench | <= 0 | 0 | - | - | - | met (signoff: pass) |
| dwa_reset | <= 0 | 0 | - | - | - | met (signoff: pass) |
| flow_setup_slack | >= 0 ns | 9.1577 | - | - | - | met (signoff: pass) |
| flow_hold_slack | >= 0 ns | 0.1288 | - | - | - | met (signoff: pass) |
| flow_violations | <= 0 | 0 | - | - | - | met (signoff: pass) |
| sndr_typ (stretch) | >= 88 dB | 88.536 | - | - | - | met on one noise seed (signoff: met); at its limit, see below |
| noise_typ (stretch) | <= 25 uV rms | 24.738 | - | - | - | met (signoff: met) |

sndr, sndr_corners and sndr_typ are the real-number model's (`doc/model.md`): its parameters come from block runs at
the corner and seed and from the corner's characterisation (`model/char/`), so it carries the stage's level bend (S_X's
charge on X against OUT) and the continuous noise from the noise bench's .noise, and its SNDR counts the whole band
20 Hz to 20 kHz. level_sndr judges the stage's own 15 levels as a table under the same -1 dBFS tone (their largest
distance from their least-squares line: 13.8 uV at tt, 21.1 uV at ff_cold; the model's levels as the same table give
100.33 / 104.26 / 105.06 / 94.10 dB at tt / ss_hot / ss_cold / ff_cold against the stage's 101.20 / 104.94 / 104.96 /
97.49 dB); level_err holds the model's levels to the
stage's, and model_char the characterisation file to a fresh run. The SNDR is noise-limited: the noise rows' own
figures allow 88.12 dB at tt (24.738 uV) and 86.90 dB at ss_hot (28.465 uV) at -1 dBFS; the model's 20 seeds at tt
give 87.42 to 88.87 dB and its run without mismatch 88.54 dB, so the stretch row sndr_typ (88 dB) stands at its limit:
its 88.54 dB is one noise record, whose in-band noise scatters by about 0.3 dB.

## Set-up on a fresh machine

Two commands:

    make run     # builds the logic, the bench stimuli and the drawn cells, simulates the stage's benches at typical, prints the table signoff writes
    make test    # known-answer tests, the logic's benches, the drawn cells' sign-off, the whole sign-off (signoff run), and the pending list

`.ci/run` installs the Python packages and calls `make test`. Outside CI: `make crossings` (each block's shortest
bench at five crossings of the ranges, record in `doc/crossings.md`), `make levels-accuracy` (the levels bench's
simulator control against reltol 1e-5, record in `doc/levels_accuracy.md`), `make model-sweep PARAMS=FILE`
(the real-number model's SNDR against amplitude and its dynamic range, `doc/model.md`), `make tone-model` (the
stage's OUT against the model's on 400 codes of the -1 dBFS tone at tt, record in `doc/tone_model.md`), `make
model-char` (the real-number model's characterisation at the four corners, `model/char/`: after any change to the
core's circuit, since row model_char holds the files to a fresh run), `make datasheet
RUN=build/signoff/ramvox COMMIT=SHA DATE=DATE` (`doc/datasheet.md` and its plots from one sign-off run's folder:
`py/datasheet.py` and `py/datasheet_plots.py`, `mk/datasheet.mk`; it needs matplotlib).

The project needs these tools on the machine: **`signoff`**, the project's sign-off, whose last line is its
verdict (**only `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN` means that everything that fails is on the
pending list `signoff/pending`); ngspice 45 with XSPICE d_cosim; Verilator; the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`; Python 3.11 with numpy, pytest and gdstk, and matplotlib for `make datasheet` alone
(`python3 -m pip install matplotlib`; CI does not install it, as no CI step draws); a Python with KLayout's module (`$PYTHON_EXE`)
for the kit's PCells, DRC and LVS; make and a C++ compiler; Icarus Verilog (`iverilog`, `vvp`) for the real-number model and the logic's
reset test; OpenROAD-flow-scripts under `$FLOW_HOME` with its OpenROAD and Yosys for the logic's flow. All of these
but the Python packages come with the machine image.

The design notes are in `doc/design.md`, the benches' notes in `doc/benches.md`, the review table in
`doc/design_review.rst`, the design failures in `doc/failures.md`, the run history in `doc/runs.md` and the
real-number model in `doc/model.md`.
