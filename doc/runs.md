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
read (`doc/failures.md`, review R1 and R2). The levels, tone and idd decks run at reltol 5e-5 with 1 TOhm node shunts
and the default gmin, whose levels lie within 9.9 uV of a reltol 1e-5 run (`make levels-accuracy`,
`doc/levels_accuracy.md`, review R14); the levels bench took 444 to 518 s of CPU a corner and a tone part 892 s
(`/usr/bin/time signoff sim signoff/ramvox.toml levels --corner C`, one at a time on a loaded machine, 2026-12-23).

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
