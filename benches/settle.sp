* settle: the transfer after a full-scale code step (0 to 14 and 14 to 0) held for 2 us (review F4)
* In the period that transfers the first code after each step, phi2 is held 2 us (py/stim.py). The figure is
* the time from P2E rising until OUT stays within 0.5 mV of its value at the end of that held phase; the worse of
* up and down (benches/settle_post.py), and OUT's distance from that value at the end of a normal phi2 (the run's own
* phi2 length) after each step (review R13: p2end_err_uv). Needs `make dwa cases`.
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
.tran 2n {t_stim_end}
.control
set num_threads=1
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(out) v(xdut.p2e)
.endc
.end
