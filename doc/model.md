# Real-number model of the stage

`model/rv_model.sv` is a real-number SystemVerilog model of the Ramvox stage, one clock period at a time:
the DCT charge balance with each unit's own capacitance, the op-amp's DC input as a table of OUT, the
switches' charge with S_X's charge on X as a table of OUT (the levels' bend), the sampled noise, the op-amp's
settling in phase 2, the RC filter and the continuous noise at AOUT. `model/tb_rv_model.sv`
drives it from a code file through the real `rtl/rv_dwa.sv` and writes one line a period. It runs in Icarus
Verilog (`iverilog -g2012`, `vvp`). `py/model_run.py` runs it from a JSON parameter file (and makes the continuous noise's sequence) and takes the
settled levels, the SNDR and the amplitude sweep; `py/sndr.py` is the SNDR measurement. The parameters are meant to come
from the transistor block runs; `tests/cases/model_params_nominal.json` is a made-up but realistic set for the
tests (its `_about` key says so).

## One period

The bench clocks rv_dwa as the stage does: rst high for the first 4 rising edges (pointer and sel cleared),
then one code a period. For code `k[n]` the rising edge gives `sel` (rotating thermometer); the model then runs
the period `n` with that `sel` and writes `n code OUT AOUT`. The stage takes the code one period later (its
units sample in the phase 1 after the edge); the model leaves that fixed delay out, so OUT[n] is the transfer of
code n.

With `C_i` the unit capacitances, `SumC = Sum_i C_i`, `CH` the hold capacitor:

    a_i        = VREFP if sel_i else VREFN                                  (phase 1 plates; B at VCMI)
    Q_n        = SumC VCMI - (Sum_i C_i a_i + SumC e_n) + CH s'_{n-1} + q_sw (charge on B joined to X)
    s_n        = Q_n / (SumC + CH)                                          (X - OUT at the end of phase 2)
    OUT*_n     = Xdc(OUT*_n) - s_n                                          (fixed-point iterations to 1e-13 V)
    OUT2_n     = OUT*_n - residue(OUT*_n - OUT*_{n-1}, tau(OUT*_n))           (end of phase 2)
    OUT_n      = OUT2_n - q_x(OUT2_n) / CH                                   (phase 1: S_X's charge on X as it opens)
    s'_n       = s_n + q_x(OUT2_n) / CH                                      (X - OUT in phase 1: CH holds q_x on)
    AOUT_n     = AOUT_{n-1} + (OUT_n - AOUT_{n-1}) (1 - exp(-T / tau_rc)),  tau_rc = rcf_r_ohm (rcf_c_f + cload_f)
    AOUT'_n    = AOUT_n + c_n                                                (c_n: the continuous noise, written out)

which is the charge balance `(SumC + CH)(X_n - OUT_n) = SumC VCMI - Sum_i C_i a_i + CH (X'_{n-1} - OUT_{n-1}) + q_sw`.
With equal units, X = VCMI, no q_x and no noise it gives `V_n = p V_{n-1} + (1 - p) Vlev(k)`,
`p = CH / (CH + SumC)`, `Vlev(k) = VREFN + k/14 (VREFP - VREFN)`; a static code settles in phase 2 at
`Vlev(k) - (q_sw + q_x(OUT2)) / SumC + (Xdc(OUT) - VCMI)` and lies `q_x(OUT2) / CH` lower in phase 1. The part of
q_x that changes with OUT thus bends the levels by `-(1/CH + 1/SumC)` times its change: S_X's channel charge
splits between X and B as it opens, and B's side reaches OUT through the units' MP and MN and the bootstrapped
switches, whose resistance changes with OUT.

- **Xdc**: the op-amp's input X at DC as a function of OUT (offset and finite gain), linear between the table's
  points; outside the table its end segments go on. Each fixed-point step shrinks the error by the table's
  slope (1/gain), so a few steps reach 1e-13 V.
- **Reset**: S_RST joins X to OUT, so CH holds no charge (`s = 0`) and OUT is the follower's `OUT = Xdc(OUT)`;
  AOUT starts there too (the filter's power-up is not modelled).
- **q_x(OUT)**: linear between the table's points, held at its end values beyond them; taken at OUT2.
- **Sampled noise** (`noise = 1`): each period a Gaussian `e_n` is added to the level (to `Sum_i C_i a_i / SumC`),
  so it passes the DCT recursion with DC gain 1, variance
  `kT (SumC + CB)/SumC^2 + kT (1/SumC + 1/CH) + v2_ch_opamp (1 + CH/SumC)^2`, T from temp_c, v2_ch_opamp the
  op-amp's all-frequency noise power across CH in phase 2 from the noise bench's .noise (doc/design.md, "Noise
  budget"). Generator: `$random` (its algorithm is the standard's) seeded with `noise_seed` (its two
  32-bit halves XORed), Box-Muller with `$ln`, `$sqrt`, `$cos`: a run repeats exactly.
- **Phase-2 settling**: the step from the period before's settled OUT to the new target slews at `sr_pos_v_s`
  (rising) or `sr_neg_v_s` (falling) until what is left is within `SR tau`, then settles exponentially with
  `tau = 1/(2 pi beta gbw_hz) + Ron(OUT*_n) c_ron_f` (Ron linear in `ron_out_v`, held at the table's end values);
  what is left at `t_settle_s` is the residue (a step still slewing at `t_settle_s` leaves `|step| - SR t_settle`).
- **Continuous noise** (`noise = 1`): the op-amp's flicker and thermal noise, the filter's resistor and the bias,
  as the noise bench's .noise gives them at AOUT (the held phase whose in-band noise is the larger, as the noise
  row takes it). `py/model_run.py` makes a sequence of one value a period whose one-sided density is
  `cn_psd_v2_hz` at `cn_f_hz` (log-log between the points, none outside them): Gaussian bins from numpy's
  `default_rng(noise_seed + 1)`, each scaled so that `E|X_k|^2 = N fs S(f_k) / 2`, and an inverse FFT. The
  model adds it to AOUT as it writes it.

**Simplification (settling).** The residue is an error of OUT_n alone, for the whole period, as the RC filter
sees it. It does not enter the charge recursion: the node B+X carries only capacitors to OUT, so X - OUT, and
with it CH's charge, is set by the charge whatever OUT has reached; the op-amp finishes the step in phase 1
(CH alone in its loop) and the next step starts from the settled OUT*. The real OUT keeps settling during phase 1,
which the filter would average; the model holds the end-of-phase-2 value instead, so it overstates the error
that a residue brings.

Not modelled: the filter current's tail at the end of a transfer (row p2end_err, linear in the step: it could be a
term proportional to the step, doc/design.md "Op-amp current"); parasitics on X and B beyond CB in the noise; the
select edges' charge (q_rise_c and q_fall_c are carried but set to 0, `signoff/pending` R7); the JSON's `seed` (the
mismatch draw that the block runs used) is checked and carried, not used.

## Parameters (JSON, SI units)

Every key below must be there, no other key may be (keys starting with `_` are notes), every value finite.

| key | meaning |
|---|---|
| corner (str), seed (int) | the block runs' corner and mismatch seed (carried) |
| temp_c | temperature for kT (C) |
| fs_hz | clock (Hz); T = 1/fs |
| vrefp, vrefn, vcmi | references (V) |
| cu_f | the 14 unit capacitances (F), unit i driven by sel[i] |
| ch_f, cb_f | hold capacitor; parasitic on B (phase-1 noise) (F) |
| q_sw_c | charge a transfer adds to X's node besides the q_x that CH carried in from the transfer before (C) |
| q_rise_c, q_fall_c | charge a select bit's rising / falling edge adds to the sample it reaches (C) |
| xdc_out_v, xdc_x_v | X at DC against OUT (V), OUT strictly increasing, >= 2 points |
| gbw_hz, beta | op-amp GBW (Hz), feedback factor in phase 2 |
| sr_pos_v_s, sr_neg_v_s | slew rates (V/s, both > 0) |
| ron_out_v, ron_ohm | switch resistance against OUT (Ohm), OUT strictly increasing |
| qx_out_v, qx_c | S_X's charge left on X as it opens (C) against OUT at the end of phase 2 (V), OUT strictly increasing |
| c_ron_f | the capacitance Ron charges (F) |
| t_settle_s | settling time in phase 2 (s) |
| v2_ch_opamp | the op-amp's (and its bias's) all-frequency noise power across CH in phase 2 (V^2) |
| rcf_r_ohm, rcf_c_f, cload_f | RC filter and its load |
| noise, noise_seed | sampled and continuous noise on (1) / off (0); the seed (0..2^63-1) |
| cn_f_hz, cn_psd_v2_hz | the continuous noise at AOUT: one-sided density (V^2/Hz) against frequency; the runner's alone, not sent to the bench |

The runner writes them (but cn_f_hz and cn_psd_v2_hz) as a flat `name value` file (17 significant digits, list
lengths as `n_xdc`, `n_ron`, `n_qx`), and the continuous noise as a file of one value a period (`+cnoise=FILE`);
the bench reads it with `$fscanf`, stops with `$fatal` on a name out of order or a value it cannot read, and
echoes every value into its output, where the runner checks each is the double it sent.

## Parameters from the block runs

`py/model_bench.py` (signoff's bench `model`, one run a corner and mismatch sample) takes the parameters that the
seed moves from four short ngspice runs of the blocks through signoff's header (corner, seed) and netlist, and the
corner's characterisation from `model/char/CORNER.json`; then it runs the model on the -1 dBFS stream and prints
`sndr_db` (rvmeas.sndr_db of AOUT) with the block figures:

| parameter | block run |
|---|---|
| cu_f, cb_f, ch_f | `benches/model_caps.sp`, AC at 1 MHz: each unit's capacitance to B in the drawn array (rv_caparray's extraction, the seed's mismatch draw), B's own load plus rv_array's wire estimate; CH and Cc as the kit's cap_cmim at the schematic's sizes (read from the netlist: their own draw is not the schematic instance's) |
| rcf_r_ohm, rcf_c_f | the same run: rv_rcf's resistance (AOUT held) and its pole with 1 pF, C = 1/(2 pi f R) - 1 pF |
| xdc_out_v, xdc_x_v | `benches/model_opamp.sp`, DC: rv_ota with rv_bias, OUT fed back to X through a level shift swept so that OUT = 0.65 .. 2.65 V in 0.25 V steps |
| sr_pos_v_s, sr_neg_v_s, gbw_hz (beta = 1) | `benches/model_step.sp`, transient: rv_ota with rv_bias, CH and Cin (cap_cmim) from X to OUT, rv_rcf with 1 pF and the wire estimates; a 2 V plate step of Cin's charge drawn from X in 5 ns and given back (OUT 1.33 V up, then down). Slew: the mean slope from 20 % to 80 % of each step; gbw_hz: 1/(2 pi tau), tau the larger of the two steps' fits of the error from 20 mV to 0.3 mV (the phase-2 loop's crossover; beta folded in) |
| ron_out_v, ron_ohm, c_ron_f | `benches/model_ron.sp`, transient: BS_P with S_P and BS_N with S_N (rv_bsw extracted) at OUT = 0.65, 1.65, 2.65 V, 50 uA through each; the larger of the two at each level; c_ron_f = Cin (one switch carrying every unit, the worse case) |
| t_settle_s | settling time in phase 2 (s) |
| v2_ch_opamp | the op-amp's (and its bias's) all-frequency noise power across CH in phase 2 (V^2) |
| rcf_r_ohm, rcf_c_f, cload_f | RC filter and its load |
| noise, noise_seed | sampled and continuous noise on (1) / off (0); the seed (0..2^63-1) |
| cn_f_hz, cn_psd_v2_hz | the continuous noise at AOUT: one-sided density (V^2/Hz) against frequency; the runner's alone, not sent to the bench |

The runner writes them (but cn_f_hz and cn_psd_v2_hz) as a flat `name value` file (17 significant digits, list
lengths as `n_xdc`, `n_ron`, `n_qx`), and the continuous noise as a file of one value a period (`+cnoise=FILE`);
the bench reads it with `$fscanf`, stops with `$fatal` on a name out of order or a value it cannot read, and
echoes every value into its output, where the runner checks each is the double it sent.

## Parameters from the block runs

`py/model_bench.py` (signoff's bench `model`, one run a corner and mismatch sample) takes the parameters that the
seed moves from four short ngspice runs of the blocks through signoff's header (corner, seed) and netlist, and the
corner's characterisation from `model/char/CORNER.json`; then it runs the model on the -1 dBFS stream and prints
`sndr_db` (rvmeas.sndr_db of AOUT) with the block figures:

| parameter | block run |
|---|---|
| cu_f, cb_f, ch_f | `benches/model_caps.sp`, AC at 1 MHz: each unit's capacitance to B in the drawn array (rv_caparray's extraction, the seed's mismatch draw), B's own load plus rv_array's wire estimate; CH and Cc as the kit's cap_cmim at the schematic's sizes (read from the netlist: their own draw is not the schematic instance's) |
| rcf_r_ohm, rcf_c_f | the same run: rv_rcf's resistance (AOUT held) and its pole with 1 pF, C = 1/(2 pi f R) - 1 pF |
| xdc_out_v, xdc_x_v | `benches/model_opamp.sp`, DC: rv_ota with rv_bias, OUT fed back to X through a level shift swept so that OUT = 0.65 .. 2.65 V in 0.25 V steps |
| sr_pos_v_s, sr_neg_v_s, gbw_hz (beta = 1) | `benches/model_step.sp`, transient: rv_ota with rv_bias, CH and Cin (cap_cmim) from X to OUT, rv_rcf with 1 pF and the wire estimates; a 2 V plate step of Cin's charge drawn from X in 5 ns and given back (OUT 1.33 V up, then down). Slew: the mean slope from 20 % to 80 % of each step; gbw_hz: 1/(2 pi tau), tau the larger of the two steps' fits of the error from 20 mV to 0.3 mV (the phase-2 loop's crossover; beta folded in) |
| ron_out_v, ron_ohm, c_ron_f | `benches/model_ron.sp`, transient: BS_P with S_P and BS_N with S_N (rv_bsw extracted) at OUT = 0.65, 1.65, 2.65 V, 50 uA through each; the larger of the two at each level; c_ron_f = Cin (one switch carrying every unit, the worse case) |
| q_sw_c, q_x_c | `benches/model_swq.sp`, transient: the core (rv_array, its drawn units, both rv_bsw, rv_ota with rv_bias, rv_rcf) with every reference at VCMI and code 0, its phases from rv_clkgen (CLK and RST through the kit's buffers, RST for one period); OUT's settled level at the end of phase 2 (3 ns before P2E falls) and in phase 1, each extrapolated over transfers 1 to 3: q_sw = -(V2 - VCMI - (Xdc - VCMI)) SumC, q_x = -(V1 - V2) CH |
| t_settle_s | P2 rising to P2E falling at tt (benches/clk.sp), 166.5 ns |
| noise_seed | 1000 seed + the corner's name's character sum |

The corner's characterisation, `model/char/CORNER.json`, holds what the seed's mismatch does not move and what
costs too much to run again in each of the sndr rows' 80 model runs (the core run about 10 minutes of CPU at a
corner, the noise bench about one; the four runs above about 20 s). `py/model_bench.py`'s char_runs makes it and
`make model-char` (`py/model_char.py record`, `signoff/model_char.toml`, outside CI) writes it at the four corners,
naming its command, commit and date in its `_about` key. The levels bench makes it again at every corner in CI,
runs the model on it, and prints `char_dev_uv`, its largest difference from the file in uV at OUT (row
`model_char`, at most 1 uV): a change to the core's circuit without `make model-char` fails that row.

| parameter | run |
|---|---|
| q_sw_c, qx_out_v, qx_c | `benches/model_swq.sp`, transient: the core (rv_array, its drawn units, both rv_bsw, rv_ota with rv_bias, rv_rcf) with its phases from rv_clkgen (CLK and RST through the kit's buffers, RST for one period), every reference at VCMI and code 0 for transfers 1 to 3, then VREFP 2.65 V, VREFN 0.65 V and the thermometer codes 0, 0, 0, 3, 5, 7, 9, 11, 13, 14, 14 one a transfer (data bits through the kit's buffers 1 ns after CLK rises). In each of those eleven transfers, with OUT2 and X2 3 ns before P2E falls and OUT1 and X1 in the middle of the next phase 1: q_x(OUT2) = CH ((X1 - OUT1) - (X2 - OUT2)) + CWX (X1 - X2), the charge X's node gained as S_X opened (reading X removes what the op-amp had not settled). q_sw from transfers 1 to 3, OUT2 extrapolated by the recursion to V2: q_sw = -(V2 - VCMI - (Xdc - VCMI)) SumC - q_x(V2) |
| v2_ch_opamp, cn_f_hz, cn_psd_v2_hz | `py/noise_bench.py`'s own runs (the noise row's bench): the op-amp's and its bias's all-frequency noise across CH in phase 2 (v_ch_allfreq_uv squared), and the density at AOUT (10 Hz to 40 kHz, 50 points a decade) of the held phase whose in-band continuous noise is the larger |

The bench's step stands in for the units' charge with an ideal current pulse into X, and the Ron run takes its
phases from inverters driven by sources, not from rv_clkgen (doc/benches.md; `signoff/pending` R8).

The select edges. rv_dwa updates at CLK's rise, 3.6 ns before P1E falls at tt (1.9 ns at ff_cold, review R7), so
a select bit's edge reaches B while it is sampled. The model carries a charge per rising and per falling edge
between this period's selection and the next (`q_rise_c`, `q_fall_c`, counted on the DWA's words), but the block
runs do not measure it yet and set both to 0: a first try, toggling all 14 bits at once in the core run with every
reference at VCMI, gave 0.0 fC a rising bit and 8.5 fC a falling bit at ff_cold (2026-12-23), but the falling
transfer also had every unit on BUSP, so the figure holds the selection's own effect as well, and the levels bench
shows nothing of that size (its levels, which change selection every period, lie within 0.021 mV of the model's at
ff_cold, `signoff sim signoff/ramvox.toml levels --corner ff_cold`, 2026-12-24). `signoff/pending` R7 keeps it open.

## Runner

    import model_run as mr                                  # py/ on sys.path
    code, out, aout = mr.run_model("params.json", codes, "build/model")   # or a checked dict; codes 0..14
    levels = mr.model_levels(params, "build/model")          # 15 levels (V), each static code's mean OUT
    s_db, amp_v = mr.model_sndr(params, codes, "build/model", cycles=23)
    import sndr; r = sndr.sndr(aout, 2.8224e6, f_sig=None)   # r.sndr_db, r.amp, r.f_sig

`run_model` compiles once per work folder (again when a source changes), runs vvp in a fresh folder inside it,
and raises `ModelError` on a failed compile or run, a missing or truncated output (line count against the codes,
the bench's end mark), a period out of order, a code that differs from the input or a non-finite number;
`ParamError` on a bad parameter file. `model_levels` runs the 15 static codes in one sequence, each for
`N + 14` periods with `p^N < 1e-7`, and averages OUT over the last 14 (one DWA rotation), as the levels bench
does. Command line: `python3 py/model_run.py run|levels|sndr|sweep ...` (its docstring).

`py/sndr.py`: the whole record under a periodic Blackman-Harris window (4 terms, or 7); signal = the bins within
+-4 (+-7) of the tone's bin (given, or the largest in-band bin); noise + distortion = the other bins from 20 Hz
to 20 kHz at or above bin 4 (7); the amplitude from the signal bins. `worst_sndr` takes the least over records.

## Make

    make model-test                    # pytest tests/test_model.py tests/test_sndr.py (prints the nominal SNDR)
    make model-sweep PARAMS=FILE       # SNDR against amplitude, DR; build/model/sweep.csv (2 vvp runs at once)

## Figures (made-up nominal parameters, not a block run)

On `tests/cases/model_params_nominal.json` (its continuous noise about 19 uV in band, S_X's charge flat within
0.01 fC), the tree of this section's commit, 2026-12-24, on a machine shared with other jobs:

- `make model-test`: 49 passed. The -1 dBFS stream (tests/cases/tone_m1dbfs_1k.codes, 2^16 periods): SNDR
  89.61 dB at AOUT (py/sndr.py's own figure, the model run's noise and distortion in the bins it counts),
  amplitude 0.8912 V; a 2^16 run takes 12 to 15 s.
- `make model-sweep`:

| dBFS | -90 | -80 | -70 | -60 | -50 | -40 | -30 | -20 | -10 | -1 | 0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| SNDR (dB) | 0.22 | 10.80 | 21.01 | 31.02 | 41.02 | 51.05 | 61.07 | 71.04 | 80.96 | 89.61 | -38.22 |

  DR = SNDR(-60 dBFS) + 60 = 91.02 dB. At 0 dBFS the modulator overloads (quantizer input far past 7.5 LSB, the
  sweep flags it): its no-overload bound holds to -1 dBFS only (py/modulator.py).

## The stage against the model on the tone (make tone-model)

`make tone-model` (outside CI; `py/tone_model.py record`, `signoff/tone_model.toml`, generated record in
`doc/tone_model.md`) runs the stage (`benches/tone_model.sp`: the levels bench's control, reltol 5e-5 (benches/tone.sp's control when the record was made), `.save v(out)`) and the
model on the same 400 codes of the -1 dBFS 990.53 Hz stream (tests/cases/tone_m1dbfs_1k_short.codes, codes
100..499 of the long stream), in four parts of 100 codes, each from reset after the 12 codes of the long stream
before it, two ngspice processes at a time. The model's parameters come from its four block runs at the same corner
in the same command and the corner's characterisation (`model_bench.block_runs`), noise off. The stage's OUT after code n's transfer
is read in the middle of phase 1 of period 6 + n (as benches/levels_post.py); the model's line n follows code n.
Known-answer tests: tests/test_tone_model.py.

One run at tt, commit 5a23752, 2026-12-23 21:54 to 23:13 UTC, on the circuit before S_X was narrowed and with the
model of then (q_x one constant, five block runs); not run again since: `signoff sim signoff/tone_model.toml tone_model
--corner tt -j 2` exited 0; 4779 s wall, 9408 s of CPU (each part about 2310 s of ngspice CPU for 118 periods,
about 20 s a period on a machine shared with other jobs; the block runs and the model about a minute).

| figure | tt |
|---|---|
| mean of stage - model (common offset) | -0.210 mV |
| rms / largest of stage - model | 0.232 / 0.378 mV |
| rms / largest after removing the mean | 0.099 / 0.168 mV |
| slope of the difference against the model's OUT | +0.052 % (part means -0.344, -0.250, -0.133, -0.110 mV at mean OUT 1.95, 2.13, 2.28, 2.41 V) |
| the model's four parts against its run in one piece | 6.5 uV |

Every difference is within the 1 mV that level_err allows, and close to the levels bench's 0.38 mV at tt. What is
left after the common offset is mostly a level-dependent part (about 0.5 mV/V of OUT), not a period-to-period
error: the dynamic terms the model carries (phase-2 residue, q_x) do not add a visible error at this tone. The
alignment was checked on the same data: the stage read one period early (`py/tone_model.py figures DIR --shift -1`)
gives 64.9 mV rms; one period late cannot be read (the run ends a quarter period after its last sample). In the
warm-up of parts a and b, the stage and the model differ by about 103 mV after the first transfer (their reset
levels differ; the model's reset is the follower's OUT = Xdc(OUT)), decaying by p = 1/3 a period to under 0.01 mV
by the 12th, so the window holds none of it. Not run: any other corner; a join check between the stage's parts
(the model's 6.5 uV says the split stands for the long run in the model only). doc/tone_model.md's table shows
the largest difference's meaning cut short (a `|` in its text, from the generator of that commit, since fixed).
