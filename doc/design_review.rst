Design review table
===================

Every finding of the first design review (F1 to F11), the two cases of its second review, the findings
of the review of the first cut (R1 to R13) and of the review of the corners work (R14 to R22), and R23 of the review of the signed-off stage: the failing case, its severity (B: a specification row fails or
cannot be measured; M: margin or a rule of the benches; L: documents and records), the fix or the reason for
none, and the test or run that covers it. Results name their run; "stage runs of 2026-12-22" are
``signoff sim signoff/ramvox.toml BENCHES --corner C`` at the commit that adds this file, schematic with
estimated wire loads. CI's own figures are in its ``signoff run`` log.

.. list-table::
   :header-rows: 1
   :widths: 18 5 32 45

   * - Failing case
     - Sev.
     - Fix, or reason for none
     - Test or run, and its result
   * - F1 top-plate parasitics broke the DC gain
     - B
     - Plate roles: B to VCMI in phi1 and to X in phi2; the unit plates and buses driven by the references and
       by OUT.
     - Row ``span`` (``benches/levels.sp``, code 14 minus code 0 against 2 V, within 5 mV), every corner;
       see the README's results table.
   * - F2 the DWA update raced the end of sampling
     - B
     - A latching level shifter in every unit, open only while P2D (2.5 ns after P2) or RSTH.
     - Rows ``latch_hold`` (tt) and ``latch_hold_corners`` (ss_hot, ss_cold, ff_cold) of ``benches/hold.sp``,
       VDDD 1.08 and 1.32 V: margin 11.59 / 10.96 ns at tt, 8.11 / 7.82 ns at ff_cold (stage runs of
       2026-12-22). Planted fault ``tests/faults/no_latch.patch`` must fail ``latch_hold`` (``signoff run``'s
       fault check); a 10-period scratch run at tt caught it at both VDDD, every crossing inside a window
       (2026-12-23).
   * - F3 phase-margin and noise benches had no operating point
     - B
     - Phases held by DC sources, a noiseless DC path from OUT to X; the deck stops before it measures when X
       or OUT is more than 10 mV off or an op-amp device is within 50 mV of Vdsat.
     - ``benches/pm.sp`` and ``py/noise_bench.py`` at every corner in ``signoff run``.
   * - F4 the settle bench judged OUT against itself
     - B
     - P2 held for 2 us in each step's transfer (``py/stim.py``); the reference is OUT at the end of the held
       phase, up and down.
     - Row ``settle``: 82.1 ns at tt, 69.9 ns at ff_cold (stage runs of 2026-12-22).
   * - F5 bootstrapped gates overstressed at turn-on
     - B
     - BS_P follows OUT, BS_N follows BUSN; boost by capacitor ratio; cascoded gate pull-down.
     - Row ``boost_stress`` (``benches/stress.sp``, ff_cold). Full-supply devices in rv_ls and rv_bsw see up
       to 3.96 V for under 1 ns at edges (first-cut run): reported, not fixed.
   * - F6 no reset and no defined power-up
     - B
     - RST shorts X to OUT, holds the phases low, clears rv_dwa and opens the unit latches.
     - Row ``startup`` (``benches/startup.sp``): 8 periods at tt and ff_cold (stage runs of 2026-12-22).
   * - F7 the clock was checked at one corner per figure
     - B
     - ``benches/clk.sp`` at every corner with VDDD at the corner's, 1.08 and 1.32 V.
     - Rows ``clk_gap``, ``clk_early_late``, ``clk_p2_width`` in ``signoff run``.
   * - F8 the input pair had no headroom at ss_cold
     - B
     - PMOS input pair at VCMI = 1.1 V.
     - Row ``opamp_headroom`` (``benches/ota.sp``); judged at OUT = 1.1 V only: see R3.
   * - F9 the stretch SNDR failed on the first budget
     - B
     - Judged on the real-number model (``model/rv_model.sv``, ``doc/model.md``), whose parameters come from
       block runs at the corner and seed (``py/model_bench.py``): the op-amp's gain over the swing as its DC
       X against OUT, the settling and the switch charge as their own parameters, the sampled noise of the
       budget. The model does not hold the continuous noise (flicker, thermal, the filter's resistor): the
       noise rows judge it, and the datasheet sets both side by side.
     - Rows ``sndr`` (tt, 20 seeds), ``sndr_corners`` (the other corners, 20 seeds) and the stretch row
       ``sndr_typ`` (tt); ``signoff sim signoff/ramvox.toml model --corner tt --samples 0`` and ``--corner
       ss_hot --samples 2`` (2026-12-23): 94.40 dB at tt, 92.87 and 93.27 dB on two seeds at ss_hot. The
       CI run's figures are in the datasheet. Planted fault ``tests/faults/ch_small.patch`` (CH drawn 2.65 um
       square) must fail ``sndr``: 78.39 and 79.38 dB on two seeds at tt (scratch run, 2026-12-23).
   * - F10 the RC filter's pole window
     - B
     - R = 40 kOhm rppd, C = 7 pF cap_cmim (R4).
     - Row ``rc_pole``, the filter loaded by 1 pF: 502 / 411 / 424 / 617 kHz at tt / ss_hot / ss_cold /
       ff_cold (``signoff sim signoff/ramvox.toml rcf --corner C``, 2026-12-22).
   * - F11 noise frozen on CH amplified by the DCT
     - B
     - CH = 1.06 pF = Cin/2; the three sampled terms computed from the netlist's capacitors.
     - Row ``noise`` (``py/noise_bench.py``) at ss_hot, stretch row at tt, in ``signoff run``.
   * - Second review, case 1: phi2 phase margin and noise runs had unboosted switches
     - B
     - Each boosted gate held by a DC source at its mid-phase boost from a clocked rv_bsw transient; the deck
       fails unless the held copy's Ron is within 5 % of the clocked one.
     - ``benches/pm.sp``, ``py/noise_bench.py`` in ``signoff run``.
   * - Second review, case 2: the units pull the buses past OUT at P2
     - B
     - At P2 each unit keeps only the switch of the bus it sampled from; P2D, 2.5 ns later, turns the other on.
     - Row ``bus_stress`` (``benches/stress_stage.sp``, ff_cold): 3.149 V against 3.3 V (stage runs of
       2026-12-22).
   * - R1 stage transients stopped at phase edges ("timestep too small ... ibias")
     - B
     - Circuit: one latch tail node instead of two floating stack nodes, own 4x inverters for P2DB and P12B.
       Benches: references ramp with VDD, the startup reset is a PWL ramp and its clock starts after the
       ramp. Simulator: trap, KLU and a time-step grid after each clock edge (``py/tgrid.py``); the cause and
       the trials are in ``doc/failures.md``.
     - Every stage transient (tone, levels, startup, hold, idd, settle, stress_stage) ran to its end at tt
       and ff_cold (stage runs of 2026-12-22); the other corners in ``signoff run``.
   * - R2 the whole stage cost 17.3 s CPU a clock period
     - B
     - trap with KLU, ``.save`` of the vectors read, ``set xtrtol=7``, the grid; levels from two periods a
       code through the charge-transfer recursion, the level that the code before left being its first value
       (36 periods; was 66, first 141); the tone as four parts of 60 periods that run at once (first two
       halves of 100) (``py/tone_bench.py``), each from reset with 12 codes of warm-up, with a join check where
       two parts show the same two codes (18.2 uV at tt). The clock bench's 12 periods of gear became 8 of trap
       (1336 s to 502 s at tt, figures within 4 ps), then 5 (RST 2 periods); ron two periods a level; the
       op-amp bench's transient with a 0.5 ns largest step (``doc/failures.md``, "CI over its time"). Not met:
       the levels' 10 uV against reltol 1e-4 (three attempts in ``doc/failures.md``, and 166 to 236 uV on the
       circuit of 2026-12-23; pending ``R2-accuracy``).
     - The README's benchmark (CPU seconds a period at tt, with its command) and CI's time.
   * - R3 op-amp headroom judged where OUT never sits
     - M
     - The second stage's load XM8 on its own bias VBL (a 40 uA diode in rv_bias) at gm/ID 8, 0.35 V across it at
       OUT = 2.65 V and 3.0 V; headroom and DC gain judged at OUT = 0.65, 1.65 and 2.65 V; rows ``opamp_gain``
       (>= 80 dB, every corner) and ``opamp_gain_tt`` (>= 90 dB at tt).
     - ``ota`` at every corner: headroom 0.134 / 0.116 / 0.120 / 0.115 V, gain 95.2 / 86.5 / 95.0 / 96.5 dB at
       tt / ss_hot / ss_cold / ff_cold (``signoff sim signoff/ramvox.toml ota --corner C``, 2026-12-23).
   * - R4 the RC pole's row passed only unloaded
     - B
     - C from 8 to 7 pF; the row reads the loaded pole.
     - Row ``rc_pole`` (see F10).
   * - R5 measurement scripts pass on NaN, flat or missing data
     - M
     - Every post-script fails with a message and a non-zero exit, printing no figure, on a missing, garbled,
       truncated, NaN or flat input, a missing vector, a short run and a missing or bad supply or temperature
       value. Bugs found and fixed: clk crashed on a garbled file, hold used max(P1) for a missing SIGNOFF_VDD,
       rc printed nan, pm printed one margin before failing on the other, ron, stress, stress_stage and levels
       passed flat data. The tone's fit over its four parts and its join checks have their own tests.
     - ``tests/test_post_{clk,pm,stress,stress_stage,hold,ron,spoiled}.py``, ``tests/test_posts.py``,
       ``tests/test_tone.py``: known answers by hand, each worst-of in both orders.
   * - R6 the isolated p-well of rv_bsw is not in the schematic
     - B
     - The kit's isolbox (``XISO IN VDD VSS``, 6.9 x 9.1 um, n-well on VDD) around the main switch. One such
       NMOS drawn alone (``make isonmos``): DRC clean; the kit's KLayout LVS keeps its bulk apart from the
       substrate (with ``--ignore_top_ports_mismatch``); signoff's LVS cannot read isolbox and its extraction
       cannot extract it: a ``tool:`` row, the kit's LVS stands in. rv_bsw itself drawn (``make bsw``,
       ``layout/rv_bsw.py``): the kit's KLayout DRC finds no violation and its LVS matches; not yet in the core.
     - ron_var 3.262 / 4.035 / 3.164 / 2.848 % and phase_margin 82.4 / 81.2 / 90.9 / 79.8 deg at tt / ss_hot /
       ss_cold / ff_cold (clean-clone CI run of bbd6be5, 2026-12-23); pending ``R6`` (tool).
   * - R7 the DWA's selects settle 1.9 ns before P1E falls at ff_cold
     - M
     - Not done yet: needs the extracted core.
     - Pending (``R7``).
   * - R8 benches break the bench rules (ideal logic drivers, ideal S_P/S_N, ideal bias buffers, no 125 C)
     - M
     - Every stage bench (``benches/stage.inc``, ``startup.sp``) drives CLK and RST through the kit's
       sg13g2_buf_4 and sg13g2_buf_2 on VDDD and each select D0..D13 through a sg13g2_buf_2 after rv_dwa's
       bridge, so their current is in VDDD's and in ``idd``; the clock, stress and clock-mismatch benches do the
       same (ron and the unit-charge bench went back to ideal logic edges after failing with the buffers in CI). S_P and S_N are the kit's devices of rv_array's sizes in ron, stress and the boost probes of pm and
       noise. The clock bench loads rv_clkgen with the real rv_array and both rv_bsw; the op-amp bench's copies
       take their bias from their own rv_bias. Not done: ron's and the unit bench's drivers, the boost probes' own EN pulses,
       the stress bench's clock load, tone and stress at 125 C (pending ``R8``). The buses no longer float in
       reset: rv_array holds them at VREFP and VREFN while RSTH (they had stopped the settle bench at tt in the
       power-up, ``doc/failures.md``); the stress bench has the same resets and still stops at its first step at
       125 C, cause not found.
     - Stage runs at tt (``signoff sim signoff/ramvox.toml ... --corner tt``, 2026-12-23); startup and hold
       at ff_cold with the drivers (8 periods; hold margin 7.83 ns at VDDD 1.32 V); clock rows at every corner
       (``clk``, 2026-12-23).
   * - R9 figures that cannot be reproduced
     - L
     - The README's figures now name committed benches and configurations and their runs; ``make run``
       prints the table that signoff writes (``spec/table.md``) instead of judging the rows again.
     - README, Makefile.
   * - R10 the review table was not where the specification puts it
     - L
     - This file; the documents are in ``doc/``.
     - This file.
   * - R11 the project leaned on files beside it
     - L
     - The README states the rows and their limits; ``doc/design.md`` describes the design; no project file
       sends the reader outside the project.
     - README, ``doc/design.md``.
   * - R12 rv_bias's VBN branch feeds nothing
     - M
     - The VBN branch is gone; its current makes VBL, the load's own bias.
     - ``ota``'s operating-point check of every bias device (0.134 V at tt, 2026-12-23).
   * - R13 a slow settling tail of about 0.3 mV after a full-scale step
     - M
     - Source: the RC filter's current through the op-amp's inductive closed-loop output impedance (an ideal-bias
       copy kept the tail, a copy without the filter lost it), not the load's bias. Both op-amp currents doubled;
       the rest is linear in the step to about 5 % (``ota.tail_lin``), for the model.
     - Row ``p2end_err`` (<= 250 uV, every corner): 98.8 / 122.2 / 70.0 / 89.5 uV at tt / ss_hot / ss_cold /
       ff_cold against 252.9 uV before at tt (``signoff sim signoff/ramvox.toml settle --corner C``, 2026-12-23).
   * - R14 the levels carry a simulator error of 0.2 to 0.4 mV
     - B
     - Levels at reltol 5e-5 with 1 TOhm shunts and default gmin (``doc/failures.md``); tone and idd (1e-3) with
       the same shunts and gmin, their rows needing less (``doc/runs.md``). The gear
       stop with ideal edges is characterised, not mended: no node whose change removes it was found (pending
       ``R14-gear``); the stage decks run trap with the time-step grid.
     - ``make levels-accuracy`` (tt, 2026-12-23, ``doc/levels_accuracy.md``): every level within 9.9 uV of a
       reltol 1e-5 run (30 to 61 uV at 1e-4). Tone at tt side by side: converts -0.064 % against -0.070 %, the
       parts' joins within 14.6 uV against 84.7 uV; idd 1.0213 against 1.0224 mA.
   * - R15 rv_bsw is not in the core although signoff can extract it
     - B
     - ``make`` builds ``build/layout/rv_bsw_ext.spice`` before ``make run`` and ``make test``: signoff's
       extraction of the drawn cell against ``spice/rv_bsw.sp`` without XISO, plus the XISO line, whose l and w
       ``layout/bsw_extracted.py`` checks against the area and perimeter of the kit LVS's iso_pwell (62.79 um2,
       32.00 um). ``signoff/ramvox.toml`` simulates BS_P and BS_N from it; ``signoff/rv_bsw.toml`` (kind analog,
       run by ``make test``) passes DRC and extraction with rows on the switch alone; its LVS is the pending tool
       row ``rv_bsw:lvs``, the kit's KLayout LVS standing in.
     - ``signoff sim signoff/ramvox.toml ron pm --corner tt``, ``settle noise --corner ss_hot`` with both drawn
       cells extracted (2026-12-23): ron_var 5.305 %, phase margin 81.58 deg, settle 73.65 ns, p2end_err 131.3 uV,
       noise 29.08 uV. ``make bsw``: boost 2.537 to 3.004 V, Ron 108.7 to 248.8 Ohm (tt, ss_hot, ff_cold); the cell
       32.78 x 17.30 um. Every row at every corner: the clean-clone CI run named in the README.
   * - R16 the settle script passes a dead stage
     - B
     - Each held transfer must move OUT by at least 80 % of its expected step, (1 - p) 2 V dk / 14 with p = 1/3,
       in its direction (a dead stage's held level is where it started, so its own step would be zero); a missing
       SIGNOFF_VDD fails. Every other post-script was read for the same two faults: idd (AOUT's mean more than
       50 mV off its codes' level), ron (a Ron above 2 kOhm) and tone (a tone under half the expected) now fail a
       dead stage; hold, mc_clk and mc_units read SIGNOFF_VDD through ``supply_voltage()``; the others already
       failed a flat run. The row of R5 that said both were done for every script was wrong.
     - Known-answer tests: a flat stage, a 75 % step, steps the wrong way, unequal up and down settling in both
       orders, a missing or bad SIGNOFF_VDD (``tests/test_settle_post.py``, ``test_posts.py``,
       ``test_post_ron.py``, ``test_tone.py``). ``signoff sim signoff/ramvox.toml settle --corner tt``
       (2026-12-23): 59.76 ns, steps +1.2912 / -1.3467 V.
   * - R17 the stress bench stopped at 125 C from its own power-up
     - M
     - ``benches/stress.sp`` is the whole stage (``benches/stage.inc``, references ramping with the supplies)
       over codes 0-14-0; its script names every device past 3.3 V with when and how long; boost_stress and
       bus_stress at ss_hot and ff_cold. The devices past their rating are listed, not mended (pending
       ``stress-rating``: rv_bsw's XM8 Vds 4.06 V at ss_hot, XM5/XM6, BS_P's XMS at code 0, rv_ls's keeper).
     - ``signoff sim signoff/ramvox.toml stress --corner ss_hot,ff_cold`` (2026-12-23): vg_boot_max 2.706 /
       3.084 V.
   * - R18 op-amp headroom at ff and 125 C lost in the NMOS cascodes
     - M
     - VBNC from a replica stack in rv_bias (one cascode unit's diode over a triode NMOS and rppd in series,
       whose temperature drifts cancel) and rv_ota's NMOS cascodes twice as wide (``doc/failures.md``).
     - ``signoff sim signoff/crossings.toml ota --corner C`` (2026-12-23): smallest Vds - Vdsat 0.127 V at ff,
       3.0 V, 125 C (0.048 V before), at least 0.120 V at the four corners and the five crossings; the hot fast
       crossing is kept in ``make crossings``' record (``doc/crossings.md``).
   * - R19 rv_bsw pulls its input below ground as it opens
     - M
     - rv_bsw breaks before it makes (XM1 in series with XM1D, whose gate rises only once G is near IN + Vth);
       and S_N opens two inverters after the units' MN, so BUSN is held while their gate charge leaves at the end
       of phi1 (``doc/failures.md``, two attempts).
     - Row ``bus_low`` (``benches/bus.sp``, code 0, lowest BUSN and unit plate >= 0 V, every corner): 0.184 /
       0.267 / 0.252 / 0.086 V at tt / ss_hot / ss_cold / ff_cold (``signoff sim signoff/ramvox.toml bus
       --corner C``, 2026-12-23; -0.059 V at ff_cold before). S_N's first new gate closed it for 0.9 ns as P2 fell
       and failed span in CI; its NOR3 with P2R4 mends that (``doc/failures.md``).
   * - R20 the op-amp's doubled current buys little
     - M
     - Both currents kept: a tail back at 180 uA saves 170 uA but doubles the end-of-transfer tail at ss_hot
       (264 against 165 uV) and leaves the tail source 0.059 V; the tail that remains is linear in the step
       (``ota.tail_lin`` 0.96 to 0.98) for the model (``doc/design.md``, "Op-amp current").
     - ``signoff sim signoff/ramvox.toml ota --corner tt,ss_hot`` on the circuit and on a scratch copy with the
       smaller tail (2026-12-23).
   * - R21 benches still break the bench rules
     - M
     - The op-amp bench's DC copies are the stage's core with its real loads on OUT (rv_array with the drawn
       units, both rv_bsw, rv_rcf and 1 pF); its ideal-load loop-gain, noise and slew copies are gone (pm, the
       noise bench and the settle bench judge those on the real stage; the settle bench prints the slew). ron
       drives rv_clkgen through the kit's buffers; clk and mc_clk load each rv_clkgen with the stage's core,
       whose op-amp holds X and drives OUT; mc_units takes its data bits through sg13g2_buf_2; stress is the
       whole stage. Left, with reasons, in pending ``R8``: ron's OUT source and clock load, mc_units' held X and
       OUT, the boost probes.
     - ``signoff sim signoff/ramvox.toml ota ron clk --corner tt`` and at ss_hot and ff_cold (2026-12-23):
       opamp_headroom 0.134 / 0.123 / 0.124 V, opamp_gain 95.35 / 86.92 / 96.68 dB; ron_var 3.60 / 4.38 /
       3.20 %; clk_gap 4.34 ns at tt, 3.444 at ff_cold. mc_units 20 seeds at tt 0.094 to 0.399 %; mc_clk 6
       seeds 4.285 / 10.98 ns (3 sigma).
   * - R22 the files spoke of the plan, issues and a lead; stale figures; the layout not drawn with gdstk
     - L
     - Project terms only in every file; one figure in one place with its run (the README's table; the design
       notes point to it); subcircuit files start with their subcircuit and decks keep only their title line
       (the notes moved to ``doc/design.md`` and ``doc/benches.md``); the run history moved to ``doc/runs.md``.
       The layout scripts draw with gdstk, the kit's PCells made one at a time by ``layout/kitcell.py`` through
       KLayout and read in; the two PNGs name their generator in tEXt chunks.
     - A KLayout XOR of each cell's GDS against the former script's found no difference (2026-12-23);
       ``make caparray`` SIGNOFF PASS with lead_track caught; ``make bsw``; ``git grep`` for issue numbers.
   * - R23 the levels bent; the model was straight
     - B
     - S_X narrowed to W/L 4.2; the model takes S_X's charge against OUT and the continuous noise.
     - Rows ``level_sndr``, ``model_char``, ``level_err``, ``sndr`` at every corner (README).
