# Design failures

Each entry: what failed, its cause, its fix. Newest last. Figures name the run that showed them.

## Modulator: the reference thesis's coefficients overload the quantizer at -1 dBFS
- **What failed:** with Table 3.1 of "Low Power Low Distortion Audio Delta-Sigma Digital-to-Analog Converter"
  (section 3.3: b1 = 1.25, a1 = 0.5625, a2 = 0.75, g1 = 0.001468) the quantizer input reached 7.53 LSB for the
  -1 dBFS tone and 7.55 LSB at 19.9 kHz against 7.5, and the loop diverged at -0.5 dBFS (`python3 py/modulator.py
  report` with those coefficients, 2026-12-21).
- **Cause:** that NTF is too aggressive for a 15-level quantizer (|NTF| max 2.74, sum of |h| - 1 = 3.5); b1 = 1.25
  with unit feedback also makes the in-band signal gain 1.25.
- **Fix:** same structure (the thesis's equations 3.2 and 3.3, checked by a test), power-of-two coefficients
  b1 = 1, a1 = 0.3125, a2 = 0.375, g1 = 0.0031738: sum of |h| - 1 <= 2 bounds the quantizer input, largest input
  7.02 LSB, in-band SQNR 116.9 dB (`python3 py/modulator.py report`).

## rv_dwa: a comment broke the Verilator build
- **What failed:** `make dwa` stopped with a Verilator error on `rtl/rv_dwa_cosim.sv`.
- **Cause:** Verilator reads a comment that starts with its own name as a pragma.
- **Fix:** the comment was reworded; the file warns against it.

## d_cosim library: vlnggen misnames its output and exits 0 on failure
- **What failed:** with `.sv` sources, `ngspice vlnggen` wrote a file named `.so`, and a failed Verilator run still
  exited 0.
- **Fix:** `mk/logic.mk` renames the output to `build/rv_dwa/rv_dwa.so` and fails when no library was made.

## rv_ota: cascodes cut off
- **What failed:** the op-amp bench's Vds - Vdsat check stopped the first cut (M3C at -0.10 V).
- **Cause:** the input pair's drains were wired to the cascodes' sources, leaving the NMOS cascodes without current.
- **Fix:** the pair drains into the cascode drains (nodes nd and x1).

## Op-amp bench: copies coupled through a shared bias
- **What failed:** the loop gain read a 7 MHz crossover and a flat 22 dB.
- **Cause:** one rv_bias fed every copy; the 100 dB DC-gain copies drove VBP through the load's Cgd.
- **Fix:** each Tian copy has its own rv_bias; the others take their bias through noiseless buffers.

## rv_ota: slow slew and settling from kicks on VBP
- **What failed:** 26 to 28 V/us slew and 181 ns settling to 0.5 mV at tt (`benches/ota.sp`).
- **Cause:** a 1.33 V output step kicked VBP by about 13 mV through the second-stage load's Cgd, cutting its
  current by 16 %. A decoupling capacitor on VBP made recovery slower (2 pF: 181 ns; 8 pF: 227 ns).
- **Fix:** PMOS unit at gm/ID 6 instead of 8 (half the Cgd), VBP's diode at 20 uA, no decoupling capacitor,
  currents 175/265 uA, Cc = 4.00 pF: 74/66 ns and 40.8 V/us at tt.

## Op-amp bench: the slew measure caught the edge kick
- **What failed:** a first-crossing slew measure read the capacitive kick at the step edge.
- **Fix:** the slope is taken from the last time OUT is short of each level.

## rv_bsw: body effect on the switch (bulk on VSS)
- **What failed:** Ron varied 17.3 % at tt, 21.1 % at ss_cold and 23.2 % at ss_hot over 0.65 to 2.65 V, over the
  architecture's 20 % target (`benches/bsw_dev.sp`).
- **Cause:** with the bulk on VSS the threshold rises with the signal while the bootstrap holds only Vgs.
- **Fix:** the main switch's bulk is on IN (an isolated p-well on nBuLay in the layout to come): 2.8 to 4.3 %.
  In the stage IN is the lower terminal while the switch is off, so the bulk junction stays reverse-biased.

## rv_clkgen: early-to-late delay too short, then too spread over corners
- **What failed:** with L = 2 um delay inverters the early-to-late delay was 0.16 ns at tt; with L = 5 um the
  delays spread 2.1x from ff_cold to ss_hot and P2 shrank to 160.6 ns at ss_hot (`benches/clk.sp`).
- **Cause:** gate delays alone are either too short or too corner-dependent.
- **Fix:** rppd/cap_cmim RC delays between small inverters (about 1.5x spread): P2 166.3 ns at ss_hot, gap 3.2 ns
  at ff_cold.

## Clock bench: no operating point at ff_cold
- **What failed:** "Transient op failed, timestep too small" at ff_cold.
- **Fix:** the supplies ramp from 0 in 20 ns with RST high and the transient starts with `uic` (a power-up).

## Settle bench: the reference taken on P2E's falling edge
- **What failed:** the first settle run read 1990 ns at tt.
- **Cause:** the post-script took OUT at the sample where P2E had already crossed half the supply; S_X's
  charge injection had moved OUT by 24 mV by then, so OUT never came within 0.5 mV of that reference.
- **Fix:** the reference is OUT 1 ns before P2E drops below 90 % of VDD: 82.7 ns up, 79.7 ns down at tt.

## Whole-stage transients too slow for the benches
- **What failed:** the settle bench (25 switching periods and two 2 us held phases) took 16 minutes at tt with
  gear integration at reltol = 1e-4: about 2,600 time points a period, 35 s a period. The levels bench (235
  periods) could not run at four corners in a CI run.
- **Cause:** about 700 PSP devices, each evaluated at every Newton step, and dense time points in the 30 ns after
  every phase edge.
- **Fix:** (1) each unit's separate level shifter (12 devices) and latch (8) became one latching level shifter
  (10), and its gating an AOI21 and an OAI21 (no inverter): 24 devices a unit instead of 36, 32 % faster on the
  array alone, with the same level to 5 uV; (2) the long benches run gear at reltol = 1e-3, which gave the same
  levels as trap at 1e-4 within 10 uV over 7 periods (`build/dev` runs, 2026-12-21); settle keeps 1e-4.

## Stage transient stopped at IBIAS
- **What failed:** idd and tone stopped with "timestep too small ... trouble with node ibias" at 4.6 us and
  8.3 us (gear, reltol 1e-3, tt), and once with trap at 11.5 us.
- **Cause:** IBIAS is a high-impedance diode node that only gates and the bench's ideal current source reach;
  the cascode gates' Cgd kick it at every phase edge.
- **Fix:** 0.6 pF cap_cmim from IBIAS to VSS in rv_bias (it also filters the bench current's noise). This let the
  idd run through, but the tone run still stopped at IBIAS at 14.5 us: the bench fixes of the next entry were
  needed as well.

## Stage transients stopped with "timestep too small" at phase edges
- **What failed:** long stage runs stopped with "timestep too small" at a phase edge: at IBIAS with trap (7.6, 8.9
  and 11.5 us into the tone and idd runs) and with gear at reltol 1e-3 (14.5 us), and at the clock generator's
  input inverter exactly on a 0.2 ns CLK edge with gear at 1e-4 (4.78 us) (tt, 2026-12-21, runs under
  build/signoff/tv*). The stage's own operating point also failed at ss_cold and ff_cold.
- **Cause:** trap integration rings on IBIAS, a capacitive node fed by an ideal current source; 0.2 ns bench logic
  edges (CLK and the d_cosim outputs) land on the busiest instants of the stage; the cold corners' operating point
  has latches and a railed op-amp to resolve at once.
- **Fix (benches):** gear integration with itl4 = 100 in every stage transient; the bench's logic edges (CLK, RST
  and the DWA's dac_bridge outputs) take 1 ns, as a 1.2 V driver with its wiring does; the supplies ramp up in
  50 ns under reset, so each transient starts from a trivial operating point (a power-up, review F6).

## Settle bench: the held phase drifted with the numerical leaks
- **What failed:** with gmin = 1e-10 S and 10 GOhm node shunts in every stage deck, the settle bench read 1130 to
  1280 ns at the four corners (`make test` in a clean clone, 2026-12-22, stopped): OUT drifted 0.45 mV/us through
  the 2 us held phase.
- **Cause:** those settings leak about 1 nA into X and B, a thousand times a real junction's leakage.
- **Fix:** the settle deck keeps 1 TOhm shunts and the default gmin (69 to 101 ns at the four corners with them);
  the other stage decks, whose figures a constant leak only offsets, keep the easier settings.

## Stage transients stopped with "timestep too small" (review R1)
- **What failed:** the tone, levels, startup and hold transients stopped at some corners with "timestep too
  small ... trouble with node ibias" (clean-clone `make test` of commit 204cf64, 2026-12-22). IBIAS is only the
  first node in matrix order that fails the convergence test; the stops came 6 to 12 ns after a clock edge.
- **Runs (startup bench, 24 periods, scratch decks under build/exp, 2026-12-22):** trap at ff_cold ran through
  once (old rv_array) and stopped in seven other settings (new rv_array, `set xtrtol=3`, the maximum step at
  1 ns or 0.5 ns with trap or gear, the default gmin), each at another time: a tolerance changes only where the
  stop falls. A copy with every XSPICE part replaced by PWL sources (the DWA's selects written from
  `py/dwa_ref.py`) stopped as well (tt, 9.03 T), so the logic co-simulation is not the cause. Saving every node
  up to the stop showed the clock generator's phase-2 late edge (D2B, L2I, then the P2 buffers) crossing 1.5 V
  in one 0.75 ns step and then the next step failing: trap took steps of 0.5 to 1.2 ns across the edges of the
  phases, and Newton could not converge from there at any step size. A maximum step of 0.2 ns ran through
  (746 s at ff_cold, 736 s at tt, 31 s a period) and so did chgtol = 1e-15 (697 s at ff_cold).
- **Fix (benches):** a time-step grid: a PWL source on its own node with a corner every 1 ns in the 25 ns after
  each clock edge (`py/tgrid.py`; the settle stimulus carries its own). ngspice lands on each corner and then
  starts small, so the steps stay at 0.1 to 0.5 ns while the phases switch and are free between them. With trap,
  KLU, `set xtrtol=7` and a `.save` of only the vectors the post-script reads, the startup bench ran through at tt
  in 202.5 s (8.4 s a period) and at ff_cold in 209.5 s, settled to the same level as the 0.2 ns runs
  (2.2380/2.2381 V tt, 2.2445/2.2444 V ff_cold) and in the same 8 periods.
- **A slip on the way:** the first grid's corners fell within femtoseconds of the clock source's own corners (the
  same times printed to nine digits) and every deck stopped at the first clock edge; the grid now starts 0.5 ns
  after each edge and its one repeated period is shifted by 0.25 ns.
- **Fix (circuit, review R1):** the unit latch's two stack nodes, pushed to -0.3 V while floating, are now one tail
  node that always hangs on NL or DL; P2DB and P12B each get their own 4x inverter (P2DB was kicked 0.57 V above
  VDD through the OAI21 gates with only the NAND2 to hold it; P12B came from a 1x NOR2 into 0.3 pF).
- **Fix (benches, review R1):** the references ramp up with VDD (at 2.65 V while VDD was 0 they drove 8.9 mA into
  VDD); the startup bench's reset is a PWL ramp with VDDD (no B-source step without a breakpoint), and its clock
  starts after the ramp, so rv_dwa sees RST high at its first edge at every corner.

## The RC filter's pole fell below 400 kHz with its load (review R4)
- **What failed:** the row `rc_pole` judged the filter alone (407 kHz at ss_hot); with the 1 pF that every bench
  puts on AOUT the pole was 365.8 kHz at ss_hot, under the 400 kHz of review F10.
- **Cause:** the 8 pF capacitor was sized for the unloaded pole.
- **Fix:** C = 7 pF (68.25 um square), so that the filter with the 1 pF load sits at 502 kHz at tt, 411 kHz at
  ss_hot, 424 kHz at ss_cold and 617 kHz at ff_cold (`signoff sim signoff/ramvox.toml rcf --corner C`,
  2026-12-22); the row now reads `rcf.pole_loaded_khz`, and tone_post's ideal chain and the op-amp bench's load
  model use 7 pF.

## The ron bench stopped once S_P and S_N were real devices (review R8)
- **What failed:** with the kit's S_P and S_N (rv_array's own sizes, on rv_clkgen's P1B and P1) in place of ideal
  switches, and the isolbox in rv_bsw, the ron bench stopped at ss_cold and ff_cold with "Transient op failed,
  timestep too small" before its first step (2026-12-22).
- **Cause:** during reset nothing drives BUSP and BUSN; their DC level and the 50 uA test currents were left to
  junctions, which carry almost nothing at -40 C. The ideal switches had held the buses.
- **Trial:** starting the test currents at the reset's release alone still stopped at both corners.
- **Fix:** the test currents start at the reset's release and a `.nodeset` on the buses (2.65 V and 0.65 V, a
  starting point only) gives the operating point a place to begin; ron now runs at every corner.

## The first isolated-p-well NMOS failed DRC (review R6)
- **What failed:** `layout/rv_isonmos.py`'s first drawing broke `nmosi.b` (nBuLay enclosure of the isolated
  p-well's Activ, 1.24 um).
- **Cause:** the p+ bulk tap sat 0.5 um inside the ring, and the isolbox PCell's nBuLay reaches only 0.65 um past
  the ring's inner edge.
- **Fix:** the tap moved to 0.7 um, the NMOS to the right, the inner well 4.8 x 7.0 um and the isolbox
  6.9 x 9.1 um (DRC clean in `signoff run` of its own configuration, 2026-12-22).

## Levels 10 uV from a reltol = 1e-4 run: three attempts (review R2)
- **What failed:** review R2 asks that no settled level move by more than 10 uV against a reltol = 1e-4 run over
  the same periods. The levels bench at reltol 1e-3 moved by up to 31 uV at tt.
- **Attempts (benches/levels.sp with one option changed, `signoff sim ... levels --corner tt`):**
  1. reltol 1e-3 (the bench as it is): 4 to 31 uV, span 7 uV (2026-12-22).
  2. reltol 3e-4: 16 uV, at 16 % more time (2026-12-22).
  3. reltol 1e-3 with chgtol = 1e-16 (the charge floor of the truncation-error test 100 times lower): 0 to
     42 uV (codes 5, 6, 7, 9 and 12 by 18 to 42 uV), span 13 uV; the reference run at reltol 1e-4 took 1452 s of
     CPU and this one 1249 s, side by side on a loaded machine (2026-12-23, both on the same working tree).
- **Cause, as far as it is known:** the error is not a common shift of the simulator's charge: it differs from
  code to code, and each level comes from three transfers through the recursion's extrapolation, which
  multiplies the simulator's point-to-point error by about two to three.
- **Status:** not met; pending as `R2-accuracy` with its best figure (16 uV at reltol 3e-4).
- **Seen again on the circuit of 2026-12-23** (the op-amp with doubled currents, the isolbox, the logic drivers),
  with the levels bench of two periods a code: against reltol 1e-4 every sampled level at tt lies 144 to 236 uV
  lower at reltol 1e-3, from the first transfer after reset on, and so do the 15 settled levels (166 to 236 uV;
  the span moved by 68 uV). This is a near-common shift that the attempts above, on the earlier op-amp, did not
  show; its cause is not found. The reference run took 953 s of CPU against 455 s (`signoff sim
  signoff/ramvox.toml levels --corner tt`, scratch copies, loaded machine).

## The settling tail came from the RC filter, not from the load's bias (review R13)
- **What failed:** OUT ended a normal transfer phase 253 uV from its held value after a full-scale step at tt
  (`settle.p2end_err_uv`, the first cut's data read by the new settle_post), with a second time constant near
  400 ns.
- **Cause:** the review's first suspect, the second stage's load coupling OUT into VBP, was not it: in a scratch
  copy of the op-amp bench's slew circuit, ideal bias sources left the tail as it was (about 0.27 mV at 170 ns),
  and taking out the 40 kOhm filter removed it. After every step the filter draws (OUT - AOUT)/40k, which decays
  with its own 320 ns; the op-amp's closed-loop output impedance looks like an inductor of about
  Cc/(beta gm1 gm7), so that current leaves a slow error on OUT.
- **Fix:** a stronger op-amp: tail 175 to 350 uA, second stage 265 to 530 uA (gm7 twice, gm1 1.5 times), every size
  re-derived from the gm/ID tables; p2end_err 98.8 / 122.2 / 70.0 / 89.5 uV at tt / ss_hot / ss_cold / ff_cold
  (`signoff sim signoff/ramvox.toml settle --corner C`, 2026-12-23). The supply current at tt rose from 0.554 to
  1.022 mA (limit 1.2). The rest is linear in the step to about 5 % (`ota.tail_lin`: half-scale over half the
  full-scale tail, 0.99 tt, 0.96 ss_hot, 0.95 ss_cold), for the model to carry.
- **On the way:** a 20 uA diode for the load's own bias VBL was too slow (OUT kicked VBL by 22 mV through XM8's
  Cgd; 102 ns settling at tt in the op-amp bench); 40 uA gave 61 ns at ss_hot. Halving Rz with gm7 doubled cut
  the phase margin to 63.4 deg at ff_cold; Rz = 0.70 kOhm gives 78.3 deg in the pm bench. A 400 um input pair
  raised the noise to 30.1 uV at tt and 34.9 uV at ss_hot (the larger input capacitance's noise gain in phi1);
  the pair stays at 200 um (24.4 and 29.2 uV).

## The clock bench with its real load hit signoff's time limit (review R8)
- **What failed:** with rv_clkgen's three copies each loading the stage's own rv_array and both rv_bsw (in place
  of estimated capacitors), the clock bench at tt ran past signoff's 30 minutes with gear, reltol 1e-4 and a
  0.2 ns largest step.
- **Fix:** KLU and a 1 ns largest step (on the old deck at tt these moved no figure by more than 4 ps), then trap
  over 8 periods in place of gear over 12: 502 s against 1336 s at tt, the gap moved by 1 ps, early-to-late by
  4 ps and the P2 width by 0 ns (`signoff sim signoff/ramvox.toml clk --corner tt`, 2026-12-23).

## The ron bench with the kit's logic buffers failed its operating point (review R8)
- **What failed:** ron with CLK and RST through the kit's buffers and trap in place of gear stopped at tt and
  ff_cold with "Transient op failed, timestep too small" in the clean-clone CI run of 5a1bb01 (2026-12-23); the
  trial runs before had been at tt without the buffers and at ss_cold with them.
- **Fix for now:** the bench is back to the version that ran at every corner (ideal CLK and RST, gear); R8's
  drivers for ron stay pending.

## trap at reltol 1e-3 moves the clock's timing (found by the mismatch bench of the clock)
- **What was seen:** in rv_clkgen loaded by rv_array and both rv_bsw, trap at reltol 1e-3 gave the P1-to-P2E gap
  as 3.18 ns against 4.34 ns with gear at reltol 1e-4, and the latch's hold margin 10.41 ns against 11.10 ns
  (`benches/mc_clk.sp` in scratch, tt, 2026-12-23). gear at reltol 1e-3 stopped with "timestep too small" at the
  isolbox of rv_bsw.
- **Consequence:** the stage benches run trap at reltol 1e-3 (review R1, R2), so the hold bench's margins may
  read low by up to about 0.7 ns (on the safe side); the clock and mismatch benches that judge timing run at
  reltol 1e-4 (the clock bench trap, the mismatch clock bench gear).

## The unit-charge mismatch bench read charges that were not the units'
- **What failed:** the first cuts of `benches/mc_units.sp` gave unit charges that differed by more than the kit's
  mismatch with every unit identical.
- **Causes and fixes:** (1) with the data changing 1 ns after CLK rises, a select edge inside the sampling window
  moved 5.3 fC onto B (review R7, pending); the bench changes its data in mid-phi2, after P2D. (2) trap leaves a
  +-0.2 uA point-to-point ripple on an ideal source's current, and a window end interpolated between points gave
  0.45 fC; the post-script integrates over the simulator's own points only. (3) S_X's charge when it opens
  depends on which unit is selected next (0.09 fC); the bench selects unit 0 again in the last period so that
  every measured period looks the same. The floor with no mismatch is now 0.031 % against the row's 5 %.
- **A slip:** the kit's buffers on the data bits with trtol = 20 (to save CPU) stopped 4 of 20 seeds in CI with
  "timestep too small" at rv_bsw's isolbox diode (clean-clone run of 5a1bb01, 2026-12-23); the bench is back to
  ideal data edges and the default trtol, as its 20 seeds first ran (R8 pending).

## CI over its time
- **What failed:** the clean-clone CI run of 720a27c took 3035 s (50.6 minutes; 45 asked) on 8 cores, and that of
  5a1bb01 2787 s at about 380 CPU-minutes (about 200 asked).
- **Cause** (each run's wall time in the run folders of 720a27c's CI, under its load of eight runs): the levels bench
  (66 periods, about 1,000 s at each corner), the tone (two halves of about 1,600 s), the clock bench (8 periods of
  three clock generators, each with the real array: about 660 s a corner), settle at reltol 1e-4 (about 580 s a
  corner), the op-amp bench's slew transient, whose 0.1 ns largest step made 51,000 points of the whole deck (about
  360 s a corner), and ron's 31 periods (about 290 s a corner).
- **Fix, each set against the former at the corners named in the deck's comment:** levels 36 periods (each code
  held two periods; the level that the code before left is the recursion's first value, and the first transfer
  follows the same p: 0.33257 against 0.33258); the clock bench 5 periods (RST 2 periods, two measured); ron two
  periods a level; settle at reltol 1e-3 (back to 1e-4 since: next entry); the op-amp bench's transient with a
  0.5 ns largest step; levels and
  hold with a 10 ns largest step between the grids. Cutting hold to 10 periods was tried and dropped: at ff_cold
  it missed a crossing 0.1 ns nearer than any of the first 10 periods.

## The settle bench stopped in the power-up at tt (reltol 1e-3, the drawn array)
- **What failed:** in the clean-clone CI run of bbd6be5 the settle bench at tt stopped at 37.8 ns: "Timestep too
  small ... trouble with xdut.xcore.xbsp.xiso.xdpwdnw:dinrevl_mod", the p-well to deep-n-well diode of BS_P's
  isolbox. The other three corners ran. A scratch clone stopped at the same instant.
- **Cause:** in reset S_P, S_N, BS_P and BS_N are all off, so both buses float while the supplies ramp, held only
  by junctions, among them that diode; the run at tt, with the drawn array's extracted capacitances and the
  reltol 1e-3 of the commit before, met it in a state Newton could not leave. The same floating buses stop the
  stress bench at 125 C (pending R8).
- **Fix:** first the settle deck went back to reltol 1e-4 (it ran at the four corners: 59.7, 73.5, 57.3, 51.1 ns;
  commit 2277c0d). Then the circuit's repair: rv_array holds BUSP at VREFP (a PMOS) and BUSN at VREFN (an NMOS)
  while RSTH, through an inverter of its own. With it the settle deck at reltol 1e-3 ran at the four corners
  (59.76, 73.76, 57.34, 51.05 ns; p2end_err 99.5, 124.1, 72.6, 90.1 uV; 1075 s of CPU for the four, `signoff sim
  signoff/ramvox.toml settle --corner tt,ss_hot,ss_cold,ff_cold` in a scratch clone, 2026-12-23), and the deck is
  at 1e-3 again. The stress bench, given the same resets, still stops at its first step at ss_hot (t = 0.5 ps,
  at busp): that stop is not the floating bus (pending R8).


## The op-amp's NMOS cascodes lost their headroom when hot (review R18)
- **What failed:** in the op-amp bench at ff, 3.0 V, 125 C, M3C and M4C kept 0.062 and 0.060 V of Vds - Vdsat
  (0.048 V over the swing) against the 0.1 V of opamp_headroom, while M3 and M4 had 0.227 V (`signoff sim
  signoff/crossings.toml ota --corner x_ff_hot_3v0`, 2026-12-23).
- **Cause:** VBNC came from a 0.28/1 um NMOS diode in strong inversion, whose Vgs falls with temperature less than
  that of the cascodes near threshold: M3's Vds rose from 0.115 V (ff_cold) to 0.227 V (ff, 125 C), taking the
  cascodes' share of a headroom sum that itself shrinks when hot (Vth falls). A fixed shift of VBNC could not serve
  both ends: 80 mV lower left M3 0.035 V at ff_cold.
- **Fix:** a replica stack for VBNC: one cascode unit's diode over the source unit's Vds, made by a triode NMOS
  (Vds rising with temperature, 0.5u/1u alone: M3 0.037 V at ff_cold, 0.132 V hot) in series with rppd (Vds
  falling against Vdsat, 0.5u x 80u alone: 0.119 V cold, 0.051 V hot); 1.25u/1u with 0.5u x 44u. The cascodes
  twice as wide (Vdsat lower, the sum 35 mV larger at ff, 125 C). Smallest Vds - Vdsat of the op-amp bench:
  0.127 V at ff, 3.0 V, 125 C, at least 0.120 V at the four corners and the five crossings (same command,
  2026-12-23).

## BUSN and the unit plates were pulled below VSS (review R19)
- **What failed:** converting code 0 at ff_cold, BUSN fell to -0.059 V at the end of phi2 and to -0.013 V at the
  end of phi1 (a scratch stage deck and then `signoff sim signoff/ramvox.toml bus --corner ff_cold`, 2026-12-23).
- **Cause, end of phi2:** rv_bsw's CB bottom-plate pull-down XM1 turned on with P2B while XM2 (CBB to IN) was still
  on, so CBB and IN were pulled down together until G fell (0.18 V of BUSN's fall).
- **Cause, end of phi1:** S_N opened with P1, before the units' MN opened; the 14 MN gates' charge then landed on
  the floating BUSN and plates (about 0.6 V).
- **Fix, first attempt:** rv_bsw breaks before it makes: XM1 in series with XM1D, gated by GLO, which rises only
  when G (sensed through the cascode XM10) is near IN + Vth. The end-of-phi2 low went to +0.089 V at ff_cold; the
  end-of-phi1 low stayed -0.013 V. What is left of the phi2 end comes from CB's top plate, which G's pull-down
  drags through XM4 while XM2 is on.
- **Fix, second attempt:** S_N's gate is not(P12B delayed by two inverters, or P2), so S_N opens after the units'
  MN and BUSN stays at VREFN while their charge leaves; P2 still turns it off at once. Row bus_low: 0.375 /
  0.396 / 0.408 / 0.292 V at tt / ss_hot / ss_cold / ff_cold, S_N off at least 4.8 ns before P2 rises (ff_cold;
  same bench, 2026-12-23).
- **What that broke:** the clean-clone CI run of commit 7566596 failed row span (82.5 / 0.05 / 27.6 / 160.6 mV at tt /
  ss_hot / ss_cold / ff_cold): codes 11 to 14 settled up to 83 mV high at tt. S_N's new gate, not(P12B delayed or
  P2), rose for 0.9 ns as P2 fell, before the delayed P12B did, and closed S_N while BS_N was still on. A stage deck
  holding code 14 at ff_cold showed it: with that gate the level's recursion gave about 2.79 V, with the former
  gate and with the repair 2.68 V (scratch runs, 2026-12-23).
- **Fix, third step:** a NOR3 with P2R4 (P2 delayed 2.5 ns) as its third input keeps S_N off until the delayed P12B
  is high; the pulse is gone and bus_low stays met (0.086 V at ff_cold, 0.267 V at ss_hot, `signoff sim
  signoff/ramvox.toml bus`, 2026-12-23).

## The levels carried a numerical shift of 0.2 to 0.5 mV (review R14)
- **What failed:** the levels bench at reltol 1e-3 with 10 GOhm node shunts and gmin 1e-10 lay 166 to 236 uV below a
  reltol 1e-4 run, a near-common shift whose cause was not found (the former pending R2-accuracy).
- **Cause:** two numerical errors of opposite sign. At reltol 1e-3 the charge left on X as S_X opens pulls the
  levels 0.28 to 0.54 mV below a reltol 1e-5 run (short deck 0, 0, 14, 14, 7, 7 at tt with 1 TOhm and default
  gmin); the shunts' and gmin's leak pushes them about 0.24 mV up. The recursion's extrapolation carries both.
- **Fix:** levels, tone and idd run with 1 TOhm shunts, default gmin and reltol 5e-5: within 9.9 uV of the 1e-5 run
  at every phi1 sample and settled level (at 1e-4: 30 to 61 uV, over the 40 uV asked). `make levels-accuracy`
  keeps the side by side and writes `doc/levels_accuracy.md`.

## Gear stops at a late phase edge without the time-step grid (review R14)
- **What failed:** a stage transient with 1 TOhm shunts, default gmin and ideal 1 ns edges under gear with ngspice's
  own step control stopped at tt at 4T + 8.07 ns ("timestep too small", node ibias), while rv_clkgen's phase-1 late
  edge switches; gear had grown its step to 0.53 ns there (scratch decks, 2026-12-23).
- **Cause, as far as found:** the failed attempts' solutions are NaN; ibias and the isolbox diode are only the first
  NaN node and device in matrix order (removing both isolboxes leaves the stop, named ibias). A large gear step
  landing across the late edge does not converge. About half of the perturbations tried stop gear instead in the
  power-up at VDD about 0.63 V, in the isolbox diodes.
- **Not mended:** single-node changes (1 GOhm shunts on X, the buses or every logic stack node; 50 fF on the delay
  or phase nodes; 5 pF more on IBIAS) only move the stop to a later late edge. Gear runs through with itl4=500,
  with maxord=1, without xtrtol, or with the project's time-step grid (12 periods). Every stage deck uses trap with
  the grid; pending R14-gear.

## The stress bench stopped at 125 C, and what it found once it ran (review R17)
- **What failed:** the stress bench stopped at 0.5 ps at ss_hot ("timestep too small", busp): its references stood
  at 2.65 and 0.65 V while VDD ramped from 0 under uic, the fault that `benches/stage.inc` had mended for the
  stage benches.
- **Fix:** the bench is now the whole stage with the references ramping with the supplies.
- **What it found:** devices past the 3.3 V rating (pending stress-rating). rv_bsw's XM8 sees 4.06 V Vds at ss_hot
  as P2 falls: XM9 pulls NPD down in about 0.1 ns while G is still at 5.15 V. The break-before-make repair made
  this worse (3.87 V before it), since CB's top plate now discharges through XM8 alone. rv_ls's keeper sees 3.33 V
  at CLK's fall: the kit buffer's 35 ps edge couples through XMN1 into N1, which falls to -0.35 V. This is the
  3.352 V of the review and the 4.07 V of the crossings record at x_ff_cold_wcs, not a boosted gate.

## The hold bench stopped in the power-up at tt (isolbox diode)
- **What failed:** in the clean-clone CI run of 36dcb59 the hold run at tt with VDDD 1.08 V stopped at 42.9 ns
  ("timestep too small ... xdut.xcore.xbsp.xiso.xdpwdnw"), BS_P's isolbox diode in the power-up, so latch_hold had no
  value and the no_latch fault could not be judged (`SIGNOFF FAIL`). The crossings record shows the same stop at two
  cold 3.6 V crossings.
- **Cause:** the power-up weak spot of review R14 in the isolbox diodes; the hold deck still ran with 10 GOhm node
  shunts and gmin 1e-10.
- **Fix:** the hold deck runs with the settle and bus benches' control, 1 TOhm shunts and the default gmin
  (reltol 1e-3). It runs at the four corners and both VDDD (margins 11.21 to 17.06 ns, least 8.03 ns at ff_cold),
  and the planted no_latch fault fails it at tt (-5.79 and -6.61 ns); `signoff sim signoff/ramvox.toml hold`,
  2026-12-23. With gmin 1e-10 at reltol 1e-4 it ran at tt too. The crossings were not re-run with it.

## The model's levels sat 20 mV from the stage's: S_X's charge on X counts twice
- **What failed:** the model's first switch-charge parameter came from the units' mismatch bench form (X held at
  VCMI by a 0 V meter, OUT held at VREFN, code 0): 11.6 fC a transfer, which moves every level by -5.4 mV. The
  stage's levels at tt lie about +17.5 mV from the ideal (doc/levels_accuracy.md).
- **Cause:** the charge that S_X leaves on X as it opens (-27.3 fC at tt) lands on CH alone in phase 1, where the
  levels are sampled, so it moves OUT by -q_x/CH there, twice what it moves over the whole period through the units
  (-q/SumC). A single charge per transfer cannot hold both.
- **Fix:** the model carries q_x as well (OUT in phase 1 = OUT at the end of phase 2 - q_x/CH), and both come from
  a run of the core with the op-amp closing the loop and every reference at VCMI: the phase-2 and phase-1 levels give
  q_sw and q_x. level_err at tt then 0.38 mV (scratch runs, 2026-12-23).

## The model's levels carried the model's own noise
- **What failed:** the first levels bench with the model gave level_err 0.61 mV at tt, scattered from code to code.
- **Cause:** the model ran with its sampled noise on (the sndr runs' setting); the levels are extrapolated from
  three single periods, which the noise moves by tens of uV and the extrapolation magnifies.
- **Fix:** the levels bench turns the model's noise off (the transistor run has none): 0.38 mV at tt, the rest a
  smooth curve over the codes.

## The op-amp step bench lost charge into a junction
- **What failed:** the model's step bench drew the units' 2 V charge from X in 1 ns; OUT rose 1.237 V, not 1.333 V,
  and the falling step's tail fit gave 1.8 ns.
- **Cause:** X fell to -1.24 V, where S_RST's drain junction on X conducts and takes charge; the fast pulse also
  rang.
- **Fix:** the charge arrives in 5 ns (X dips to -0.64 V): the steps are 1.3327 and -1.3367 V. The settling constant is
  the larger of the two steps' fits (6.35 ns at tt), since the falling step still rings through its 20 mV band.

## Icarus counted $countones over a wider word
- **What failed:** the model's select-edge test gave 8 edges a period for code 7, where there are 7.
- **Cause:** Icarus 13 evaluates `$countones(~sel & sel_next)` with `~sel` wider than 14 bits (a test module gave
  15 for 7 set bits).
- **Fix:** the edges are formed in 14-bit variables first, then counted (model/rv_model.sv); the test passes.

## The select edges' charge could not be measured apart from the selection
- **What failed:** toggling all 14 select bits at once in the core run (every reference at VCMI) gave 0.0 fC a
  rising bit and 8.5 fC a falling bit at ff_cold; with it, the model's levels would move by tens of mV, which the
  stage's levels do not show.
- **Cause:** the transfer that saw the falling edges also sampled every unit on BUSP (the bits had been latched
  high the period before): the selection's own effect is in the figure, not the edges' alone.
- **Not mended:** the core run keeps its data at 0 and the model's q_rise and q_fall are 0 (pending R7).

## Two drawn cells made at once broke the kit's PCell library
- **What failed:** with `make test`'s checks run side by side, the clean-clone CI run of c29dee7 stopped in `make
  bsw`: the kit's sg13g2_pycell_lib, loading in the PCell maker of rv_bsw, could not remove /tmp/bondpad_code_pre.py.
- **Cause:** the library writes and removes that one fixed file as it loads; rv_caparray's PCells were being made at
  the same moment.
- **Fix:** the two drawn cells are made one after the other (make drawn-cells), beside the tests and the logic's
  benches.

## The OpenROAD flow stopped under an inherited -j
- **What failed:** in the clean-clone CI run of 6198c0a the flow bench stopped at once ("No rule to make target
  .../2_1_floorplan.sdc"), so the three flow rows had no value (`SIGNOFF FAIL`, every other row met).
- **Cause:** the flow's make ran with a -j that it inherited through MAKEFLAGS: the Makefile's new drawn-cells
  target had been put between test's recipe lines, so the sign-off itself ran as part of drawn-cells, inside the
  -j 4 sub-make, beside the tests. The stock flow's finish and drc targets are not safe under -j:
  `MAKEFLAGS=-j4 flow/run_flow.sh` gave the same stop.
- **Fix:** flow/run_flow.sh unsets the make variables before it calls the flow (4e1391d, whose CI passed with the
  sign-off still inside the sub-make); then the sign-off lines went back into test's recipe, after the pre-checks.

## The stage's levels bent, and the model that judged the SNDR rows was straight
- **What failed:** the stage's own 15 settled levels, as a table under the -1 dBFS stream of 2^16 codes
  (py/level_table.py), allowed 78.39 dB at tt and 70.79 dB at ff_cold, against the sndr row's 80 dB; they lay
  -138..+126 uV and -303..+497 uV off their least-squares line, W-shaped (`signoff sim signoff/ramvox.toml levels
  --corner tt` and `--corner ff_cold` on commit a6cfb73, 2026-12-24). The sndr rows passed at 92.5 to 95.1 dB on a
  model whose levels were straight by construction (S_X's charge one constant) and that held no continuous noise.
- **Cause:** S_X (W/L = 17) leaves part of its channel charge on X as it opens and the rest on B; B's side reaches
  OUT through the units' MP and MN and the bootstrapped switches, whose resistance changes with OUT, so the share on
  X changes with the level. CH carries that charge into the next transfer, so the levels move by (1/CH + 1/SumC)
  times its change. A core run of the model's characterisation with eleven levels showed it: S_X's charge on X
  -25.10 to -25.30 fC over the swing at tt.
- **Fix:** S_X at W/L = 4.2 (2.5 um, one finger): the table SNDR 101.20 dB at tt and 97.49 dB at ff_cold, bend
  -8.8..+13.8 and -17.9..+21.1 uV (scratch copy, same commands); at W/L 2.5 (1.5 um) 103.99 and 102.92 dB, not taken,
  as settle at ss_hot rose to 86.3 ns against 77.6 ns. With W/L = 4.2 phase_margin is 77.8 to 88.8 deg (79.0 to
  90.2 before) and settle at ss_hot 77.6 ns, p2end_err 121 uV (74.2 ns, 117.7 uV before). The model now takes S_X's
  charge as a table against OUT that CH carries on, and the continuous noise from the noise bench (doc/model.md);
  on the old circuit's tt data it gave a table SNDR of 78.83 dB against the stage's 78.39. Row level_sndr keeps the
  stage's own levels at 80 dB at every corner.

## The model's SNDR counted less than the band's flicker noise
- **What failed:** with the continuous noise in the model, its SNDR at tt read 89.8 dB (nominal), above the 88.2 dB
  that the noise row's own 24.39 uV allow at -1 dBFS (`signoff sim signoff/ramvox.toml model --corner tt`, this
  change before the fix, 2026-12-24).
- **Cause:** py/sndr.py leaves out the bins below bin 4 (172 Hz at 2^16 points: the window's DC leakage) and the
  tone's +-4 bins, where the op-amp's flicker noise is strongest; the noise row integrates 20 Hz to 20 kHz.
- **Fix:** the model bench adds the continuous noise's power in those bins back, from its density
  (model_bench.band_sndr; py/sndr.py's own figure is printed beside it as sndr_fft_db).

## The unit-charge mismatch bench stopped in its power-up on one seed
- **What failed:** in the clean-clone CI run of 0363e8b (2026-12-24) mc_units' seed 5 at tt stopped at 14.8 ns,
  "timestep too small", in BS_N's isolbox diode, so mc_unit_match had 19 of 20 values (SIGNOFF FAIL).
- **Cause:** the deck ran without node shunts; with S_X at W/L 4.2 the nodes that only capacitors reach in the
  power-up (B, the buses and the unit plates while every switch is open) met the isolbox diode's weak spot that
  pending R14-gear names.
- **Fix:** 1 TOhm node shunts (rshunt=1e12), as the levels and settle decks: seed 5 runs through; seed 1's
  q_dev_max_pct 0.20751 % against 0.20728 % without them (the CI run's deck, scratch, 2026-12-24).
