* settle: the transfer after a full-scale code step (0 to 14 and 14 to 0) held for 2 us (review F4)
.include $ROOT/build/cases/settle_clk.inc
.model rv_dwa_cosim d_cosim simulation="$ROOT/build/rv_dwa/rv_dwa.so" delay=1n
acode [C3 C2 C1 C0] rv_dwa_code
.model rv_dwa_code d_source(input_file="$ROOT/build/cases/settle.dsrc")
.include $ROOT/benches/stage.inc
* reltol 1e-3, about 55 % of 1e-4's CPU: with rv_array's bus resets, against the 1e-4 runs without them, the
* settling time is within 0.3 ns and p2end_err within 2.3 uV at the four corners (2026-12-23). Without the resets
* the run at tt stopped in the power-up at 1e-3, in rv_bsw's isolbox diode on a floating bus (doc/failures.md)
.option method=trap reltol=1e-3 rshunt=1e12 klu
.save v(out) v(xdut.p2e)
* ends half a period after the last held phi2 (py/stim.py's t_held_end): the post-script reads nothing later, and
* the 5.5 periods after it cost 21 % of the run (same figures, 2026-12-23)
.tran 2n {t_held_end+T/2}
.control
set num_threads=1
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(out) v(xdut.p2e)
.endc
.end
