# Runs: CI history and cost

The record of whole runs that made the README's figures before the current one, and the cost of a stage transient.
The current run is named in the README's results table.

## Clean-clone CI runs

The clean-clone run of 0319213 (2026-12-23, empty HOME, 8 cores) took 40:02 (2402 s) wall, within the 45 minutes asked, and
17,363 s of user CPU (289 minutes), over the about 200 CPU-minutes asked (`signoff/pending` ci-time). The run of
2277c0d before it (settle at reltol 1e-4, no bus resets) took 42:06 and 308 CPU-minutes; the tone, as four parts
of 60 periods at once, started 11 minutes into signoff (the rows' order) and took 20 minutes; the longest benches
summed over their runs there were settle (2577 s), levels (2278 s), hold (2134 s), clk (2130 s), startup (1779 s)
and the 20 unit-mismatch seeds (1558 s). Earlier runs: bbd6be5 52.3 minutes and 287 CPU-minutes (`SIGNOFF FAIL`:
settle at tt stopped in the power-up at reltol 1e-3, `doc/failures.md`; two more jobs shared the machine),
720a27c 50.6 minutes (`SIGNOFF OPEN`), 5a1bb01 46.5 minutes (`SIGNOFF FAIL`, ron and mc_units with logic buffers,
since reverted).

## The logic's benches added to CI

Measured on the tree of commit f2b175b (2026-12-23) with 2 cores, not yet in a clean-clone CI run: the flow bench
(`make -s flow` under `signoff sim signoff/ramvox.toml flow`, the OpenROAD flow and its KLayout DRC) 226 s wall and
280 s CPU (4.7 CPU-minutes, NUM_CORES 2); the reset test (`make dwa-reset`, Icarus) about 1 s. In `signoff run -j 8`
the flow runs beside the stage's benches and ends well before the tone bench.

## Cost of a stage transient (benchmark)

7.6 s of CPU a clock period at tt, against 17.3 s for the first cut: `/usr/bin/time signoff sim
signoff/ramvox.toml startup --corner tt` took 183.2 s of user CPU for the startup bench's 24 periods (one run
alone on the machine, 2026-12-22, commit bc84210). It was not measured alone again on this commit: the op-amp's
doubled currents, the isolbox and the logic drivers changed the circuit since. Side by side on a loaded machine
(2026-12-23), the startup bench with the kit's logic drivers took 330 s of CPU against 302 s without them
(+9 %). With seven runs on the machine the levels bench at tt took 455 s of CPU for its 36 periods (12.6 s a
period; `/usr/bin/time signoff sim signoff/ramvox.toml levels --corner tt`, scratch copy, 2026-12-23); under a
full CI load (eight runs or more on eight cores) a stage bench takes 12 to 20 s a period.

The whole-stage transients (tone, levels, startup, hold, idd, settle, stress, stress_stage, bus) use trap with KLU,
a time-step grid after each clock edge (`py/tgrid.py`), `set xtrtol=7` and a `.save` of what their post-scripts
read (`doc/failures.md`, review R1 and R2). The levels deck runs at reltol 5e-5 with 1 TOhm node shunts and the
default gmin, whose levels lie within 9.9 uV of a reltol 1e-5 run (`make levels-accuracy`, `doc/levels_accuracy.md`,
review R14); the levels bench took 444 to 518 s of CPU a corner (`/usr/bin/time signoff sim signoff/ramvox.toml levels
--corner C`, one at a time on a loaded machine, 2026-12-23). The tone and idd decks keep those shunts and gmin at reltol
1e-4 and 1e-3 (next section).

## Runs of 2026-12-23, afternoon

- 7566596: clean-clone `.ci/run` (empty HOME, 8 cores, nothing else running), 35:02 wall, 15,383 s of user CPU
  (256 minutes); `SIGNOFF FAIL`: row span failed at tt, ss_cold and ff_cold (82.5 / 27.6 / 160.6 mV; S_N's gate
  pulse as P2 fell, `doc/failures.md`); every other failure pending; the planted no_latch fault caught. The
  signoff run of `signoff/ramvox.toml` took 1,898 s of it. Against the run of 552f344 (16.7 minutes, 117
  CPU-minutes): the levels, tone and idd decks at reltol 5e-5 (about +61 CPU-minutes), the stress bench as the
  whole stage at two corners, the clock benches loading the stage's core, the bus bench, rv_bsw's extraction.
- 36dcb59: clean-clone `.ci/run` (the same conditions), 32:45 wall, 14,497 s of user CPU (242 minutes); `SIGNOFF
  FAIL`: the hold run at tt with VDDD 1.08 V stopped in the power-up, so latch_hold had no value and the no_latch
  fault could not be judged (`doc/failures.md`); every other row met or pending. The README's table is of this run,
  with the hold rows from the mended deck. The whole `.ci/run` was not run on the commit that mends the deck.

## CPU of the stage benches at tt, 2026-12-23, evening

Each bench alone at tt in a scratch copy of the tree (commit a172fba with the one change named), `/usr/bin/time -v
signoff sim signoff/ramvox.toml BENCH --corner tt --out DIR` after `make all build/layout/rv_caparray.gds
build/layout/rv_bsw_ext.spice`, two runs at a time on a machine that other jobs shared (load 4 to 7 on 8 cores).
User CPU; the same bench's runs side by side under the same load. The tone's four parts ran as ngspice processes two at
a time from the run folder that `signoff sim ... tone` wrote (a run of all four sharing one core passed the bench's 60
minutes), and `python3 benches/tone_post.py` read their four tone.dat.

| bench | control | CPU (s) | figures |
|---|---|---|---|
| idd | reltol 5e-5 (as it was) | 926 | idd 1.03042 mA |
| idd | reltol 1e-4 | 707 | idd 1.03045 mA |
| idd | reltol 1e-3 (now) | 367 | idd 1.03124 mA (+0.08 %) |
| tone | reltol 5e-5 (as it was) | not run again | converts -0.039 % (CI run of 36dcb59, the same deck and circuit) |
| tone | reltol 1e-4 | 992 + 980 + 863 + 864 = 3699 | converts -0.039 %, joins 14.6 uV, resid -28.84 dB, amplitude 0.89664 V |
| settle | as it was (to the stimulus's end) | 190 | 59.547 ns, p2end_err 99.71 uV |
| settle | ends T/2 after the last held phi2 (now) | 151 | the same; the points up to the end are the same |
| settle | that, and steps up to 10 ns | 137 | 59.976 ns (+0.43), p2end_err 110.53 uV (+10.8): not taken |
| startup | 24 periods (as it was) | 209 | 8 periods, reset error -0.002 mV, vgate_max 4.9314 V |
| startup | 22 periods and steps up to 10 ns | 174 | the same; phi1 samples within 7.2 uV |
| hold | as it was | not run | |

idd moved by 0.8 uA (0.08 %) against its 170 uA margin to 1.2 mA; converts did not move in its three digits (the
row allows +-1 %, 6 mV of 0.63 V). idd now runs at reltol 1e-3 (-60 % CPU at tt; it ran through; the settle, bus and hold decks run at 1e-3 with the
same shunts and gmin at every corner), tone at 1e-4. The tone's CPU at 5e-5 was not measured under this load: the
record of 892 s a part was taken on another load, and idd, at 5e-5 too, took 617 s then against 926 s here; by idd's
ratio (926 to 707) a tone part at 5e-5 would take about 1,250 s here, an estimate, not a run. Neither reltol 2e-4 nor
1e-3 was run for the tone, and the tone was not run at another corner (a run at ss_hot with reltol 1e-4 was stopped
by hand before its end, so it says nothing).

settle now ends half a period after its last held phi2 (`t_held_end` of `py/stim.py`): the 5.5 periods after it gave
no figure (-21 % CPU at tt). startup runs 22 periods, the fewest that still read a settled count up to the row's 16;
its steps to 22 T are those of the 24-period run, so it is applied without the 10 ns steps, which were not run at the
other corners (its CPU alone not measured; about 22/24 of 209 s). With 10 ns steps settle's p2end_err moved by 11 %,
so settle keeps the 2 ns default. hold was not cut: it needs its 16 periods (a 10-period run missed a crossing at
ff_cold, `doc/failures.md`), already steps up to 10 ns and saves only the 16 latched bits and two phases it reads.
The whole `.ci/run` was not run on these changes.

The tone at reltol 1e-3 afterwards (`/usr/bin/time signoff sim signoff/ramvox.toml tone --corner tt`, a scratch copy
with that control, nothing else on the machine, 2026-12-23 23:40 UTC): 1674 s of CPU for the four parts at once, 7:07
wall; converts -0.041 % (-0.039 % at 1e-4), joins within 26.9 uV, resid -28.84 dB. The tone deck now runs at 1e-3.

The clean-clone `.ci/run` of 1a4d9dc (empty HOME, 8 cores, 2026-12-23 22:27 to 23:17 UTC; one other job of two
ngspice processes ran beside it throughout) took 49:56 wall and 16,975 s of user CPU (283 minutes): every spec row
met (34 of 34 items), the planted no_latch and ch_small faults caught, dwa_wrap15 not judged (the Verilator bench
exited 1 on its failures, so signoff took no value; mended: the logic's benches exit 0 once they have counted),
`SIGNOFF FAIL`. Its sign-off phase ran 22:33 to 23:17; the model's 81 runs took the first 26 minutes of it beside
the tone, which ran 33 minutes with its four parts over the eight jobs.

The clean-clone `.ci/run` of 6198c0a (empty HOME, 8 cores, nothing else running, 2026-12-24 00:13 to 00:43 UTC) took
29:41 wall and 13,224 s of user CPU (220 minutes): spec 31 of 34 items, the three flow rows without a value (the flow's
make had inherited -j, doc/failures.md), the three planted faults caught, `SIGNOFF FAIL`. The pre-checks ran side by
side and the sign-off began 1.5 minutes in. The run after the flow's repair is named in the README.

The clean-clone `.ci/run` of 4e1391d (empty HOME, 8 cores, 2026-12-24 00:56 to 01:29 UTC; a 4-minute flow check ran
beside it at its start) took 32:43 wall and 14,186 s of user CPU (236 minutes): spec 34 of 34 items, the three planted
faults caught, `SIGNOFF PASS ramvox`. The datasheet and the README still name the run of 6198c0a, whose figures are the
same circuits' but whose flow rows had no value.

## Runs of 2026-12-24, evening (the levels' bend)

The clean-clone `.ci/run` of 0363e8b (empty HOME, 8 cores, nothing else running, 21:31 to 22:48 UTC) took 77:00 wall
and 34,260 s of user CPU (571 minutes): spec 35 of 36 items, the three planted faults caught, `SIGNOFF FAIL`: the
unit-charge mismatch bench's seed 5 at tt stopped in its power-up, so mc_unit_match had 19 of 20 values (mended in
fe68953, doc/failures.md). Under the full load the levels bench took 37 to 39 minutes a corner, the tone 32, idd 24,
startup 11 to 12 a corner and clk about 10 (the run folders' times).

The clean-clone `.ci/run` of fe68953 (the same conditions, 2026-12-24 23:04 to 2026-12-25 00:19 UTC) took 75:20 wall
and 33,290 s of user CPU (555 minutes), `SIGNOFF PASS ramvox` (spec 36 of 36, faults 3 of 3). The README's table and
the datasheet are of this run. This machine ran the model's core run of a6cfb73 alone in 119 s of CPU, where
the model's notes of a6cfb73 (doc/model.md) gave about 45 s for the same deck: the earlier records' times were taken
on a faster machine.
