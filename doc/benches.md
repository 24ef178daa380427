# Benches

How each deck in `benches/` takes its figures: the notes that stood under each deck's title line. Each deck keeps only its title as a header; its post-script says how its figures are computed.

## benches/bsw_dev.sp

rv_bsw device bench: Ron of one bootstrapped switch over IN = 0.65 .. 2.65 V, in a transient.

EN/ENB are ideal 0/{vdd} clocks at fs, high 165 ns per period from T/2 + 4 ns (like P2). IN steps through nine levels, three periods each, changing in the middle of the off phase. A test current ITEST, pulsed inside the on phase, flows into OUT (1 pF, like a bus); Ron = (V(OUT) - V(IN)) / ITEST, averaged over 60 ns in the middle of the third on phase of each level. Also prints the gate-minus-IN voltage there (vb_*) and its largest value over the whole run. A failed measure prints meas_failed and no figures.

## benches/clk.sp

rv_clkgen bench: phase order, gaps, early-to-late delays, P2 width and reset, at the corner's VDDD and at 1.08 and 1.32 V.

Three copies of rv_clkgen run side by side from the same CLK/RST timing, each from its own VDDD (A: the corner's {vddd}; L: 1.08 V; H: 1.32 V) and its own VDD source (same {vdd}) so each copy's supply current is seen. Loads (review R8, R21): each copy drives what it drives in the stage: its own core (spice/ramvox.sp, ramvox_core: rv_array with the drawn units, both rv_bsw, the op-amp with its rv_bias and 10 uA, rv_rcf with 1 pF on AOUT, the estimated wire loads), whose op-amp holds X and drives OUT as in the stage (OUT at VCMI in reset, then at code 7's 1.65 V: seven units selected every period). The core takes VDD and VDDD from its own sources (VDDX*, VDRV*), so i(vdd*) and i(vddd*) stay the clock generator's own. Around it, ideal bench references as in benches/stage.inc (VREFP 2.65 V, VREFN 0.65 V, VCMI 1.1 V, all ramping with the supplies). Logic inputs (review R8): CLK and RST of each copy come through the kit's sg13g2_buf_2 (sg13_lv devices) fed from that copy's VDDD; each unit's data bit D0..D13 through its own sg13g2_buf_1. The ideal sources before the buffers have 0.2 ns edges; the buffers make the real ones. The data bits alternate between units and every unit flips each period, 1 ns after CLK rises (rv_dwa's update), so every latch and gate of the array switches. RST is held for 2 periods (it rises with the supplies); 5 periods in all, the third and fourth measured (both data patterns; against 4 + 4 periods at tt the gap moved by 1 ps, early-to-late by 0 and the P2 width by 0 ns, at 63 % of the CPU, 2026-12-23). benches/clk_post.py reads clk_wave.txt and prints the figures.

## benches/dwa_demo.sp

rv_dwa demo: the DWA in d_cosim driven by the bench's CLK and RST, step code stream.

Runs 4 reset periods and the 42-code stream tests/cases/step_0_14_0.codes (14 x 0, 14 x 14, 14 x 0), 48 periods in all, and writes D0..D13 to dwa_demo.txt (wrdata) in the run folder. Figures: d0_code14 = v(D0) at 19T, in the first code-14 period (expected {vddd}: code 14 uses every unit) from the post-script `python3 py/dwa_ref.py --check-wrdata $SIGNOFF_DIR/dwa_demo.txt --codes tests/cases/step_0_14_0.codes` (see signoff/dev_logic.toml): mismatches = periods whose D0..D13 differ from py/dwa_ref.py or sit between the rails (expected 0) periods    = periods compared (expected 46: 4 in reset, 42 codes) Needs `make dwa cases`. No transistors: rv_rcf is a dummy load on D0 (signoff wants a cell).

## benches/hold.sp

hold: the units' data latches (design-review F2). Each unit's gating input (DL, its latching level shifter's output) must stay still.

from P1E rising to 1 ns after P1 falls, in every period. The stage converts the first codes of the -1 dBFS tone through rv_dwa; benches/hold_post.py finds every crossing of DL[i] and every window, and prints margin_ns, the smallest distance of a crossing outside a window (negative: inside), and the number of crossings. The row runs at every corner with VDDD at 1.08 and 1.32 V (review F7).

## benches/idd.sp

idd: mean supply current (VDD plus VDDD) while the stage converts the -1 dBFS 1 kHz tone's code stream.

(tests/cases/tone_m1dbfs_1k_short.codes through rv_dwa). The mean is taken over 30 periods after 10 periods of start-up from reset (benches/idd_post.py). The bench references' currents are not counted (they are ideal bench sources); the 10 uA bias current is drawn from VDD and counts.

## benches/levels.sp

levels: the transistor half of the level_err row, and the full-scale span of review F1..

The stage converts the static codes 0..14 in turn (tests/cases/levels_stair.codes, py/stair.py --settle 0 --samples 2: each code held 2 periods). OUT is sampled in the middle of every phi1 (the level after each transfer); benches/levels_post.py takes each code's settled level from the level before its first transfer and its own two levels through the charge-transfer recursion y[n] = p y[n-1] + (1 - p) v, and prints level_K_v, p_max, span_v (code 14 minus code 0) and span_err_mv (span minus 2 V). The deck runs from py/levels_bench.py (the bench `levels`, a command bench), which then takes the model's levels at the same corner on the same codes (doc/model.md) and prints err_mv, the largest difference over the 15 codes (row level_err). It also drives a table of the stage's 15 levels with the -1 dBFS stream of 2^16 codes and prints its SNDR, table_sndr_db (py/level_table.py through py/sndr.py; row level_sndr, 80 dB), and the levels' largest distance from their least-squares line, bend_uv (with bend_min_uv and bend_max_uv), and the same of the model's levels (model_table_sndr_db, model_bend_uv); and, since it makes the model's characterisation afresh for its model levels, char_dev_uv against model/char/CORNER.json (row model_char).

## benches/mc_offset.sp

mc_offset: rv_ota's input-referred offset with its bias from rv_bias, one mismatch sample a run.

bias

## benches/ota.sp

rv_ota bench: DC open-loop gain and headroom over the swing, with the stage's own blocks on OUT (review R3, F8, R21).

Four copies of the stage's core (spice/ramvox.sp, ramvox_core: rv_ota with its rv_bias, rv_array with the drawn units of rv_caparray, both rv_bsw, rv_rcf with the benches' 1 pF on AOUT, the estimated wire loads), each with its own 10 uA into IBIAS. A DC analysis has no edges: the phases are held in phi1 and the data at code 7 by DC sources, as in benches/pm.sp. Each copy is a DC loop of the op-amp through the real loads: 1 GH (noiseless) from OUT to X in series with a level-shifting source, and 1 F from X to ground, so X (INN) stays at VCMI and OUT sits at 1.1 V (VCMI), 0.65, 1.65 or 2.65 V. A = v(OUT)/(v(INP) - v(INN)) at the op-amp's own pins at 0.1 Hz; a0_min_db is the smallest of OUT = 0.65, 1.65, 2.65 V. vdsat_margin_min is the smallest Vds - Vdsat of every op-amp device at the four OUT levels and of every rv_bias device (the VCMI copy's) but the triode XNBS. The bench stops (exit 1, "Error:") before any figure if X of a copy is more than 10 mV from VCMI or OUT more than 10 mV from its level. The loop gain (phase margin) of the op-amp with the same core is benches/pm.sp; the transfer of a full-scale code step through the array, with its slew, is the settle bench's (benches/settle_post.py).

## benches/pm.sp

pm: the op-amp's loop phase margin with its real load, in the phi1 (sample) and phi2 (transfer) switch states.

Four copies of the stage's core (spice/ramvox.sp, ramvox_core): phi1 and phi2, each as a Tian pair (loop broken at the op-amp's output pin: A = op-amp side, B = the network's OUT). Copy V injects V(B) - V(A) = 1, copy I injects 1 A into B; Tv = -v(A)/v(B), Ti = i(V)/(1 - i(V)), T = (Tv Ti - 1)/(Tv + Ti + 2). Each copy has its own bias current, so no excitation crosses between copies. benches/pm_post.py takes the phase margins from the loop gains the deck writes (rvmeas.phase_margin). Operating point (design-review F3): the phases are held by DC sources, and a noiseless DC path (1 GH from OUT to X, in series with 0.55 V) puts X at VCMI and OUT at the code-7 level, 1.65 V. In phi2 each bootstrapped gate is held by a source at its mid-phase boost above the gate-following terminal (second review, case 1), taken from a transient of a clocked rv_bsw (XFX) at 1.65 V; a DC copy (XDC) with its gate so held must show the same Ron as the clocked one (within 5 %), or the deck fails. The deck also fails before it measures when X or OUT of any copy is more than 10 mV off, or a device of the op-amp or bias is within 50 mV of Vdsat.

## benches/rcf.sp

rcf: the output RC filter's pole (design-review F10: 400 to 630 kHz over the corners) and its resistor's.

noise density against 4kTR (the kit's rppd is an r3_cmc model; check that it makes noise). pole_khz is the block's own; pole_loaded_khz has AOUT loaded by 1 pF as in the other benches. The filter's own C is taken at its nominal 7 pF for R, so at the slow and fast corners the ratio also carries the MIM corner (+-10 %).

## benches/ron.sp

ron: on-resistance of both bootstrapped switches over OUT = 0.65 to 2.65 V (nine steps), in a transient.

(the bootstrap holds charge only there). Each rv_bsw is clocked by rv_clkgen at fs as in the stage, with its bus loaded as in the stage (100 fF wire + 7 unit plates ~ 1.2 pF) and reset in phi1 to its reference by the stage's own S_P and S_N (kit devices of rv_array's sizes, gates on rv_clkgen's P1B and P1: review R8). A 50 uA test current flows through each switch; Ron = (V(bus) - V(OUT)) / 50 uA at mid-P2 of the second period at each level (benches/ron_post.py). Figure: var_pct = (Ron max / Ron min - 1) x 100, the worse of BS_P and BS_N. CLK and RST come through the kit's buffers on VDDD (review R8, R21). The supplies, references and OUT ramp up from 0 in 50 ns while RST is high, as in benches/stage.inc, so the transient starts from a trivial operating point (with the buffers and supplies at their levels from t = 0 the operating point failed at tt and ff_cold); the buses are held at their references in reset by rv_array's bus resets, mirrored here. OUT is an ideal source: Ron needs OUT held at each level while 50 uA flows through the switch into it, and in the stage the op-amp cannot hold it there: its only path from OUT back to X is CH, so a DC current into OUT ramps it (50 uA over CH = 1.06 pF, 47 V/us) instead of being sunk at a fixed level. The source stands for the op-amp's settled output.

## benches/settle.sp

settle: the transfer after a full-scale code step (0 to 14 and 14 to 0) held for 2 us (review F4).

In the period that transfers the first code after each step, phi2 is held 2 us (py/stim.py). The figure is the time from P2E rising until OUT stays within 0.5 mV of its value at the end of that held phase; the worse of up and down (benches/settle_post.py), and OUT's distance from that value at the end of a normal phi2 (the run's own phi2 length) after each step (review R13: p2end_err_uv). Needs `make dwa cases`.

## benches/startup.sp

startup: power-up through RST release to the first settled level (design-review F6). VDD and VDDD ramp up in.

0.5 us while RST is high (4 periods: the phases stay low, X is shorted to OUT, the DWA and the unit latches clear); then code 11 is applied. OUT is sampled in the middle of every phi1 (the level after each transfer); benches/startup_post.py prints the number of periods after RST release until OUT stays within 1 mV of its final level, OUT's distance from VCMI at the end of reset, and the largest voltage of either bootstrapped gate.

## benches/stress.sp

stress: every device of both rv_bsw and of rv_clkgen (with its rv_ls) in the whole stage over full-scale reversals.

(design review F5; R17, R21). The stage of benches/stage.inc: rv_clkgen driven by the kit's buffers and loaded by rv_array and both rv_bsw, OUT driven by the op-amp through the real array, the references ramping with the supplies. Codes 0 -> 14 -> 0 (tests/cases/settle_step.codes, six of each) through rv_dwa: the 0 -> 14 transfer (period 12) starts with OUT settled at 0.65 V and BUSP at 2.65 V, the case F5 names; 14 -> 0 follows in period 18. The nodes of the checked devices are written to stress.raw; benches/stress_post.py takes each MOS device's terminals from the netlist and prints the largest |Vgs|, |Vgd|, |Vds| from 100 ns on (after stage.inc's 50 ns supply ramp), per block and overall, vg_boot_max and vboost_max, and names every device past 3.3 V.

## benches/stress_stage.sp

stress_stage: the bootstrapped gates in the whole stage over full-scale reversals (second review, case 2; F5)..

Codes 0 -> 14 -> 0 (tests/cases/settle_step.codes) through rv_dwa: at each P2 the units on the far bus could drag a bus past OUT. benches/stress_stage_post.py prints, for each rv_bsw, the largest gate voltage above the lower of its two terminals after reset (vgch_p_max_v, vgch_n_max_v) and the larger (vgch_max_v).

## benches/model_caps.sp, model_opamp.sp, model_step.sp, model_ron.sp, model_swq.sp

The real-number model's block runs, run by py/model_bench.py (bench `model`) and py/levels_bench.py at the corner and seed that signoff sets; doc/model.md lists which parameter each gives.

- model_caps: AC at 1 MHz with every pin driven. Each unit's capacitance to B from the drawn array's extraction (one unit at 1 V AC, the rest and B at AC ground; the current in B's source), B's total load, CH and Cc as the kit's cap_cmim at the schematic's sizes (model_sizes.inc, from the netlist), rv_rcf's resistance (AOUT held) and its pole with 1 pF.
- model_opamp: DC, rv_ota with its rv_bias, OUT fed back to X through a level shift swept so that OUT = 0.65 to 2.65 V in 0.25 V steps (as mc_offset); reltol 1e-6.
- model_step: transient, rv_ota with its rv_bias, CH and Cin (cap_cmim) from X to OUT, X's, B's and the buses' wire estimates, rv_rcf with 1 pF. A reset switch (as S_RST, its gate from an inverter) joins X to OUT until 300 ns. Then an ideal current pulse draws Cin's charge for a 2 V plate step from X in 5 ns (OUT rises 1.33 V) and gives it back at 800 ns: a stand-in for the units' charge, which in the stage arrives through the switches (signoff/pending R8). X dips to about -0.6 V in the first step, where S_RST's junction starts to conduct.
- model_ron: transient, BS_P with S_P and BS_N with S_N (rv_bsw from its extraction), one pair at each of OUT = 0.65, 1.65, 2.65 V held by sources, 50 uA through each switch into OUT from the first phase on; phases from inverters sized as rv_clkgen's last stages, driven by sources with 0.5 ns edges at rv_clkgen's tt crossings (as mc_units). Ron at mid-P2 of the second period.
- model_swq: transient, the core (rv_array with its drawn units, both rv_bsw with the bus wire estimates, rv_ota with rv_bias, rv_rcf with 1 pF, X's wire estimate), the phases from rv_clkgen (CLK and RST through the kit's buffers as in benches/stage.inc, RST for the first period). VREFP, VREFN and VCMI all at 1.1 V and every data bit 0 for transfers 1 to 3 (OUT then moves only by the switches' charge), then VREFP 2.65 V, VREFN 0.65 V and eleven thermometer codes one a transfer, each data bit from a source through the kit's buffer 1 ns after CLK rises (model_swq_stim.inc, written by py/model_bench.py). Saves OUT, X and P2E; trap, reltol 5e-5, 1 TOhm shunts (the levels bench's control). Run for the corner's characterisation (py/model_bench.py's char_runs: make model-char and the levels bench), not in the sndr rows' model runs.
