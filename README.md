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

Every row of the specification (limits from `signoff/ramvox.limits.toml`) and the project's own rows
(`signoff/ramvox.toml`), from one run: the clean-clone `.ci/run` of commit 36dcb59 (empty HOME, 8 cores, nothing
else running, 2026-12-23 16:38 to 17:11 UTC; `signoff run signoff/ramvox.toml -j 8`, its `spec/values.csv`). The
drawn cells, rv_caparray and both rv_bsw, are simulated from their extraction in every bench that holds them; the
other blocks are the schematic with estimated wire loads, so signoff labels each figure "schematic". A range is
the least and greatest over the runs of one corner (the two VDDD of the hold rows, the seeds of mc_unit_match; for the 3-sigma rows, the mean less and plus 3 sigma).

| row | limit | tt | ss_hot | ss_cold | ff_cold | netlist |
|---|---|---|---|---|---|---|
| settle (ns) | <= 150 | 59.547 | 74.241 | 57.269 | 50.858 | schematic |
| ron_var (%) | <= 30 | 5.3052 | 6.5247 | 5.2379 | 4.6143 | schematic |
| phase_margin (deg) | >= 60 | 81.581 | 80.421 | 90.161 | 79.026 | schematic |
| noise (uV rms) | <= 40 | - | 29.081 | - | - | schematic |
| idd (mA) | <= 1.2 | 1.0304 | - | - | - | schematic |
| converts (%) | >= -1 and <= 1 | -0.039 | - | - | - | schematic |
| span (mV) | >= -5 and <= 5 | 0.0818 | -0.0464 | 0.0643 | 0.3876 | schematic |
| startup (periods) | <= 16 | 8.0 | 8.0 | 8.0 | 8.0 | schematic |
| dwa_bench (failures) | <= 0 | 0.0 | - | - | - | configured |
| noise_typ (uV rms) | <= 25 | 24.39 | - | - | - | schematic |
| latch_hold (ns) | >= 0 | 11.208 to 11.815 (*) | - | - | - | schematic |
| latch_hold_corners (ns) | >= 0 | - | 16.258 to 17.056 (*) | 12.007 to 12.666 (*) | 8.028 to 8.473 (*) | schematic |
| clk_gap (ns) | >= 2 | 4.341 | 5.585 | 5.088 | 3.445 | schematic |
| clk_early_late (ns) | >= 1 | 2.972 | 3.81 | 3.517 | 2.358 | schematic |
| clk_p2_width (ns) | >= 160 | 169.7 | 167.2 | 168.6 | 171.4 | schematic |
| boost_stress (V) | <= 3.3 | - | 2.6372 | - | 3.0144 | schematic |
| bus_stress (V) | <= 3.3 | - | 2.6372 | - | 3.0144 | schematic |
| bus_low (V) | >= 0 | 0.1844 | 0.267 | 0.252 | 0.0863 | schematic |
| opamp_headroom (V) | >= 0.1 | 0.133852 | 0.123353 | 0.120111 | 0.124283 | schematic |
| opamp_gain (dB) | >= 80 | 95.3493 | 86.9217 | 95.1531 | 96.6804 | schematic |
| opamp_gain_tt (dB) | >= 90 | 95.3493 | - | - | - | schematic |
| p2end_err (uV) | <= 250 | 99.71 | 117.53 | 74.56 | 90.53 | schematic |
| rc_pole (kHz) | >= 400 and <= 630 | 502.03 | 411.34 | 423.941 | 616.96 | schematic |
| rppd_noise (ratio) | >= 0.8 and <= 1.25 | 0.9989 | 0.9184 | 0.9189 | 1.0946 | schematic |
| mc_unit_match (%) | <= 5 | 0.11865 to 0.24342 | - | - | - | schematic |
| mc_opamp_offset (mV) | >= -10 and <= 10 | -3.19465 to 2.98457 | - | - | - | schematic |
| mc_clk_gap (ns) | >= 2 | 4.28782 to 4.38911 | - | - | - | schematic |
| mc_latch_hold (ns) | >= 0 | 11.2596 to 11.4326 | - | - | - | schematic |

(*) That run stopped the hold bench at tt with VDDD 1.08 V in the power-up (42.9 ns, in BS_P's isolbox diode)
and ended `SIGNOFF FAIL`, so latch_hold had no value and the planted no_latch fault could not be judged. The hold
deck now runs with the settle bench's control (1 TOhm shunts, default gmin); the figures marked (*) are from
`signoff sim signoff/ramvox.toml hold --corner C --at vddd=1.08,1.32` on that deck at the four corners (2026-12-23,
the tree of commit 36dcb59 with that deck), where the planted no_latch fault gave -5.79 and -6.61 ns at tt (caught).
The whole `.ci/run` was not run again on the final commit. The logic's rows added since, from `signoff sim
signoff/ramvox.toml dwa dwa_reset flow --corner tt` (commit f2b175b, 2026-12-23): dwa_reset 0 failures (the Icarus
reset test); flow_setup_slack 9.158 ns, flow_hold_slack 0.129 ns, flow_violations 0 (rv_dwa through the kit's
OpenROAD flow, worst of the slow and fast corners; doc/design.md, "The logic's flow"). What is not met or not built
yet (sndr and level_err among them) is listed with its reason in `signoff/pending`, which `make test` prints. Areas:
rv_caparray 76.2 x 76.2 um (5806 um2, SIGNOFF PASS of `signoff/rv_caparray.toml`, the planted layout fault
lead_track caught), rv_bsw 32.78 x 17.30 um (567 um2).

## Set-up on a fresh machine

Two commands:

    make run     # builds the logic, the bench stimuli and the drawn cells, simulates the stage's benches at typical, prints the table signoff writes
    make test    # known-answer tests, the logic's benches, the drawn cells' sign-off, the whole sign-off (signoff run), and the pending list

`.ci/run` installs the Python packages and calls `make test`. Outside CI: `make crossings` (each block's shortest
bench at five crossings of the ranges, record in `doc/crossings.md`), `make levels-accuracy` (the levels bench's
simulator control against reltol 1e-5, record in `doc/levels_accuracy.md`), `make model-sweep PARAMS=FILE`
(the real-number model's SNDR against amplitude and its dynamic range, `doc/model.md`), `make tone-model` (the
stage's OUT against the model's on 400 codes of the -1 dBFS tone at tt, record in `doc/tone_model.md`), `make datasheet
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
