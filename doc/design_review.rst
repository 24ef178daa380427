Design review table
===================

Every finding of the design review of the plan (F1 to F11), the two cases of its second review and the findings
of the review of the first cut (R1 to R13): the failing case, its severity (B: a specification row fails or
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
     - Row ``latch_hold`` (``benches/hold.sp``), VDDD 1.08 and 1.32 V: margin 11.59 / 10.96 ns at tt,
       8.11 / 7.82 ns at ff_cold (stage runs of 2026-12-22). Planted fault ``tests/faults/no_latch.patch``
       must fail it (``signoff run``'s fault check).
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
   * - F9 the stretch SNDR failed on the plan's own budget
     - B
     - Judged on the real-number model, not built yet.
     - Pending (``signoff/pending``: ``sndr``, ``review-F9``).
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
     - trap with KLU, ``.save`` of the vectors read, ``set xtrtol=7``, the grid; levels from three periods a
       code through the charge-transfer recursion (66 periods, was 141); tone window from code 12 (178 periods,
       was 206).
     - The README's benchmark (CPU seconds a period at tt, with its command) and CI's time.
   * - R3 op-amp headroom judged where OUT never sits
     - M
     - Not done yet: the second stage's load needs its own bias (with R12).
     - Pending (``R3`` in ``signoff/pending``).
   * - R4 the RC pole's row passed only unloaded
     - B
     - C from 8 to 7 pF; the row reads the loaded pole.
     - Row ``rc_pole`` (see F10).
   * - R5 measurement scripts pass on NaN, flat or missing data
     - M
     - Partly: a NaN or infinite value in any file read through ``py/wrdata.py`` fails the post-script; the
       startup script fails a stage whose OUT does not end near code 11's level (a flat OUT passed as
       settled); the levels script fails levels that do not follow a charge transfer and a run that ends
       early. Known-answer tests for the idd and rc scripts are added; those of the clock, phase-margin and
       stress scripts and both orders of each worst-of are not written yet.
     - ``tests/test_posts.py`` (levels, startup, idd, rc, NaN); the rest pending (``R5``).
   * - R6 the isolated p-well of rv_bsw is not in the schematic
     - B
     - Not done yet (comes with the layout).
     - Pending (``R6``).
   * - R7 the DWA's selects settle 1.9 ns before P1E falls at ff_cold
     - M
     - Not done yet: needs the extracted core.
     - Pending (``R7``).
   * - R8 benches break the bench rules (ideal logic drivers, ideal S_P/S_N, ideal bias buffers, no 125 C)
     - M
     - Not done yet.
     - Pending (``R8``).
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
     - Not done yet: it goes with R3's new bias of the second stage's load.
     - Pending (``R12``).
   * - R13 a slow settling tail of about 0.3 mV after a full-scale step
     - M
     - Not done yet.
     - Pending (``R13``).
