# Real-number model of the stage

`model/rv_model.sv` is a real-number SystemVerilog model of the Ramvox stage, one clock period at a time:
the DCT charge balance with each unit's own capacitance, the op-amp's DC input as a table of OUT, the
switches' charge, the sampled noise, the op-amp's settling in phase 2 and the RC filter. `model/tb_rv_model.sv`
drives it from a code file through the real `rtl/rv_dwa.sv` and writes one line a period. It runs in Icarus
Verilog (`iverilog -g2012`, `vvp`). `py/model_run.py` runs it from a JSON parameter file and takes the settled
levels, the SNDR and the amplitude sweep; `py/sndr.py` is the SNDR measurement. The parameters are meant to come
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
    Q_n        = SumC VCMI - (Sum_i C_i a_i + SumC e_n) + CH s_{n-1} + q_sw  (charge on B joined to X)
    s_n        = Q_n / (SumC + CH)                                          (X - OUT, held by CH)
    OUT*_n     = Xdc(OUT*_n) - s_n                                          (fixed-point iterations to 1e-13 V)
    OUT2_n     = OUT*_n - residue(OUT*_n - OUT*_{n-1}, tau(OUT*_n))           (end of phase 2)
    OUT_n      = OUT2_n - q_x / CH                                           (phase 1: S_X's charge on X as it opens)
    AOUT_n     = AOUT_{n-1} + (OUT_n - AOUT_{n-1}) (1 - exp(-T / tau_rc)),  tau_rc = rcf_r_ohm (rcf_c_f + cload_f)

which is the charge balance `(SumC + CH)(X_n - OUT_n) = SumC VCMI - Sum_i C_i a_i + CH (X_{n-1} - OUT_{n-1}) + q_sw`.
With equal units, X = VCMI and no noise it gives `V_n = p V_{n-1} + (1 - p) Vlev(k)`, `p = CH / (CH + SumC)`,
`Vlev(k) = VREFN + k/14 (VREFP - VREFN)`; a static code settles at `Vlev(k) - q_sw / SumC + (Xdc(OUT) - VCMI)`.

- **Xdc**: the op-amp's input X at DC as a function of OUT (offset and finite gain), linear between the table's
  points; outside the table its end segments go on. Each fixed-point step shrinks the error by the table's
  slope (1/gain), so a few steps reach 1e-13 V.
- **Reset**: S_RST joins X to OUT, so CH holds no charge (`s = 0`) and OUT is the follower's `OUT = Xdc(OUT)`;
  AOUT starts there too (the filter's power-up is not modelled).
- **Sampled noise** (`noise = 1`): each period a Gaussian `e_n` is added to the level (to `Sum_i C_i a_i / SumC`),
  so it passes the DCT recursion with DC gain 1, variance
  `kT (SumC + CB)/SumC^2 + kT (1/SumC + 1/CH) + 1.6 kT/CC (1 + CH/SumC)^2`, T from temp_c (doc/design.md,
  "Noise budget"). Generator: `$random` (its algorithm is the standard's) seeded with `noise_seed` (its two
  32-bit halves XORed), Box-Muller with `$ln`, `$sqrt`, `$cos`: a run repeats exactly.
- **Phase-2 settling**: the step from the period before's settled OUT to the new target slews at `sr_pos_v_s`
  (rising) or `sr_neg_v_s` (falling) until what is left is within `SR tau`, then settles exponentially with
  `tau = 1/(2 pi beta gbw_hz) + Ron(OUT*_n) c_ron_f` (Ron linear in `ron_out_v`, held at the table's end values);
  what is left at `t_settle_s` is the residue (a step still slewing at `t_settle_s` leaves `|step| - SR t_settle`).

**Simplification (settling).** The residue is an error of OUT_n alone, for the whole period, as the RC filter
sees it. It does not enter the charge recursion: the node B+X carries only capacitors to OUT, so X - OUT, and
with it CH's charge, is set by the charge whatever OUT has reached; the op-amp finishes the step in phase 1
(CH alone in its loop) and the next step starts from the settled OUT*. The real OUT keeps settling during phase 1,
which the filter would average; the model holds the end-of-phase-2 value instead, so it overstates the error
that a residue brings.

Not modelled: the continuous noise (the op-amp's flicker and thermal noise outside the sampled terms, the
filter's resistor, the bias; the README's noise rows, 24.4 uV at tt, hold it); the filter current's tail at the
end of a transfer (row p2end_err, linear in the step: it could be a term proportional to the step, doc/design.md
"Op-amp current"); parasitics on X and B beyond CB in the noise; the JSON's `seed` (the mismatch draw that the
block runs used) is checked and carried, not used.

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
| q_sw_c | switches' charge added to the node each transfer (C) |
| q_x_c | the part of it that S_X leaves on X as it opens, which CH alone takes in phase 1 (C) |
| q_rise_c, q_fall_c | charge a select bit's rising / falling edge adds to the sample it reaches (C) |
| xdc_out_v, xdc_x_v | X at DC against OUT (V), OUT strictly increasing, >= 2 points |
| gbw_hz, beta | op-amp GBW (Hz), feedback factor in phase 2 |
| sr_pos_v_s, sr_neg_v_s | slew rates (V/s, both > 0) |
| ron_out_v, ron_ohm | switch resistance against OUT (Ohm), OUT strictly increasing |
| c_ron_f | the capacitance Ron charges (F) |
| t_settle_s | settling time in phase 2 (s) |
| cc_f | Miller capacitor (phase-2 op-amp noise) (F) |
| rcf_r_ohm, rcf_c_f, cload_f | RC filter and its load |
| noise, noise_seed | sampled noise on (1) / off (0); its seed (0..2^63-1) |

The runner writes them as a flat `name value` file (17 significant digits, list lengths as `n_xdc`, `n_ron`);
the bench reads it with `$fscanf`, stops with `$fatal` on a name out of order or a value it cannot read, and
echoes every value into its output, where the runner checks each is the double it sent.

## Parameters from the block runs

`py/model_bench.py` (signoff's bench `model`, one run a corner and mismatch sample) takes every parameter from
short ngspice runs of the blocks through signoff's header (corner, seed) and netlist, then runs the model on the
-1 dBFS stream and prints `sndr_db` (rvmeas.sndr_db of AOUT) with the block figures:

| parameter | block run |
|---|---|
| cu_f, cb_f, ch_f, cc_f | `benches/model_caps.sp`, AC at 1 MHz: each unit's capacitance to B in the drawn array (rv_caparray's extraction, the seed's mismatch draw), B's own load plus rv_array's wire estimate; CH and Cc as the kit's cap_cmim at the schematic's sizes (read from the netlist: their own draw is not the schematic instance's) |
| rcf_r_ohm, rcf_c_f | the same run: rv_rcf's resistance (AOUT held) and its pole with 1 pF, C = 1/(2 pi f R) - 1 pF |
| xdc_out_v, xdc_x_v | `benches/model_opamp.sp`, DC: rv_ota with rv_bias, OUT fed back to X through a level shift swept so that OUT = 0.65 .. 2.65 V in 0.25 V steps |
| sr_pos_v_s, sr_neg_v_s, gbw_hz (beta = 1) | `benches/model_step.sp`, transient: rv_ota with rv_bias, CH and Cin (cap_cmim) from X to OUT, rv_rcf with 1 pF and the wire estimates; a 2 V plate step of Cin's charge drawn from X in 5 ns and given back (OUT 1.33 V up, then down). Slew: the mean slope from 20 % to 80 % of each step; gbw_hz: 1/(2 pi tau), tau the larger of the two steps' fits of the error from 20 mV to 0.3 mV (the phase-2 loop's crossover; beta folded in) |
| ron_out_v, ron_ohm, c_ron_f | `benches/model_ron.sp`, transient: BS_P with S_P and BS_N with S_N (rv_bsw extracted) at OUT = 0.65, 1.65, 2.65 V, 50 uA through each; the larger of the two at each level; c_ron_f = Cin (one switch carrying every unit, the worse case) |
| q_sw_c, q_x_c | `benches/model_swq.sp`, transient: the core (rv_array, its drawn units, both rv_bsw, rv_ota with rv_bias, rv_rcf) with every reference at VCMI and code 0, its phases from rv_clkgen (CLK and RST through the kit's buffers, RST for one period); OUT's settled level at the end of phase 2 (3 ns before P2E falls) and in phase 1, each extrapolated over transfers 1 to 3: q_sw = -(V2 - VCMI - (Xdc - VCMI)) SumC, q_x = -(V1 - V2) CH |
| t_settle_s | P2 rising to P2E falling at tt (benches/clk.sp), 166.5 ns |
| noise_seed | 1000 seed + the corner's name's character sum |

A mismatch sample leaves out the core run (q_sw = q_x = 0): the switches' charge moves every level alike, which
the SNDR does not see, and the core run costs about 45 s of CPU against about 6 s for the other four. The levels
bench (`py/levels_bench.py`), at each corner without mismatch, runs all five and compares the model's levels
with the transistors' (row level_err).

The bench's step stands in for the units' charge with an ideal current pulse into X, and the Ron run takes its
phases from inverters driven by sources, not from rv_clkgen (doc/benches.md; `signoff/pending` R8).

The select edges. rv_dwa updates at CLK's rise, 3.6 ns before P1E falls at tt (1.9 ns at ff_cold, review R7), so
a select bit's edge reaches B while it is sampled. The model carries a charge per rising and per falling edge
between this period's selection and the next (`q_rise_c`, `q_fall_c`, counted on the DWA's words), but the block
runs do not measure it yet and set both to 0: a first try, toggling all 14 bits at once in the core run with every
reference at VCMI, gave 0.0 fC a rising bit and 8.5 fC a falling bit at ff_cold (2026-12-23), but the falling
transfer also had every unit on BUSP, so the figure holds the selection's own effect as well, and the levels bench
shows nothing of that size (its levels, which change selection every period, lie within 0.89 mV of the model's at
ff_cold). `signoff/pending` R7 keeps it open.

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

On `tests/cases/model_params_nominal.json`, the tree of commit 4102d6f, 2026-12-23, on a machine shared with
other jobs (load about 6 on 8 cores):

- `make model-test`: 45 passed. The -1 dBFS stream (tests/cases/tone_m1dbfs_1k.codes, 2^16 periods): SNDR
  94.35 dB at AOUT, amplitude 0.8912 V; a 2^16 run takes 6 to 9 s (about half of it rv_dwa's `always_comb`
  loops in Icarus, the rest the period's real arithmetic and the files). Noise off: 109.5 dB.
- Sampled noise with ideal parameters (test_noise_budget, 2^15 periods): 12.24 uV rms in band against the
  budget's 12.82 uV.
- `make model-sweep` (41 s with 2 runs at once):

| dBFS | -90 | -80 | -70 | -60 | -50 | -40 | -30 | -20 | -10 | -1 | 0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| SNDR (dB) | 5.39 | 15.49 | 25.49 | 35.31 | 45.41 | 55.40 | 65.46 | 75.51 | 85.52 | 94.35 | -38.22 |

  DR = SNDR(-60 dBFS) + 60 = 95.31 dB. At 0 dBFS the modulator overloads (quantizer input far past 7.5 LSB, the
  sweep flags it): its no-overload bound holds to -1 dBFS only (py/modulator.py).

## The stage against the model on the tone (make tone-model)

`make tone-model` (outside CI; `py/tone_model.py record`, `signoff/tone_model.toml`, generated record in
`doc/tone_model.md`) runs the stage (`benches/tone_model.sp`: the levels bench's control, reltol 5e-5 (benches/tone.sp's control when the record was made), `.save v(out)`) and the
model on the same 400 codes of the -1 dBFS 990.53 Hz stream (tests/cases/tone_m1dbfs_1k_short.codes, codes
100..499 of the long stream), in four parts of 100 codes, each from reset after the 12 codes of the long stream
before it, two ngspice processes at a time. The model's parameters come from its five block runs at the same corner
in the same command (`model_bench.block_runs`, core included), noise off. The stage's OUT after code n's transfer
is read in the middle of phase 1 of period 6 + n (as benches/levels_post.py); the model's line n follows code n.
Known-answer tests: tests/test_tone_model.py.

One run at tt, commit 5a23752, 2026-12-23 21:54 to 23:13 UTC: `signoff sim signoff/tone_model.toml tone_model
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
