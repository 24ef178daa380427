# Ramvox

Ramvox is the reconstruction stage of an automotive audio delta-sigma DAC, delivered as analog IP on IHP SG13G2
with its thick-oxide sg13_hv devices: a 15-level direct-charge-transfer switched-capacitor DAC whose signal-side
switches are bootstrapped, followed by a first-order RC filter. It takes the 15-level code stream of a
third-order CRFB modulator (18-bit input, 44.1 kHz x 64 = 2.8224 MHz), spreads it over 14 unit capacitors by
data-weighted averaging, and drives a 2 Vpp single-ended output around 1.65 V from a 3.0 to 3.6 V supply at
-40 to 125 C. The specification's rows and limits are in the table below and in `signoff/ramvox.limits.toml`;
the design notes (`doc/design.md`), the review table and the design failures are in `doc/`.

## Block diagram

```
 py/modulator.py  code[3:0] 0..14 per clock (1.2 V logic, from the bench)
        |
 rv_dwa (rtl/rv_dwa.sv, in ngspice through d_cosim + Verilator)   sel[13:0] = D0..D13
        |
 rv_array   14 units: latching level shifter (open while P2D or RSTH), gating, MP[i] to BUSP, MN[i] to BUSN
            driving the unit's plate A[i]; S_CM B-VCMI (P1E), S_X B-X (P2E), S_P VREFP-BUSP, S_N VREFN-BUSN (P1, opening
            after the units' MN),
            CH = 1.06 pF X-OUT, S_RST X-OUT (RSTH)
 rv_caparray  the 14 unit capacitors Cu = 151.6 fF (B to A[i]) with 22 dummies, drawn; simulated extracted
 rv_bsw x2  BS_P BUSP-OUT (gate follows OUT), BS_N BUSN-OUT (gate follows BUSN), both on P2; isolated p-well;
            drawn; simulated extracted
 rv_ota     two-stage Miller, PMOS input pair: in+ = VCMI, in- = X, out = OUT; its load on its own bias VBL
 rv_rcf     40 kOhm rppd, 7 pF cap_cmim: OUT -> AOUT (pole about 500 kHz with the 1 pF load)
 rv_clkgen  CLK, RST (1.2 V) -> P1E P1 P2E P2 and complements, RSTH (VDD); uses rv_ls
 rv_bias    IBIAS (10 uA from the bench) -> VBL VBNC VBP VBPC
```

The top cell is `spice/ramvox.sp` (`ramvox`, and `ramvox_core` without the clock generator for the held-phase
benches). Each leaf block is one file in `spice/`, with the reason for each device's size beside it. The drawn
cells of the core, each a gdstk script that places the kit's PCells, are simulated from their extraction in every
bench. The unit capacitors, `rv_caparray` (`layout/rv_caparray.py`, 76.2 x 76.2 um), sit in `ramvox_core` beside
rv_array:

![rv_caparray](doc/rv_caparray.png)

The bootstrapped switch, `rv_bsw` (`layout/rv_bsw.py`, 32.78 x 17.30 um), both instances BS_P and BS_N; its
extraction is Magic's netlist plus the schematic's isolated p-well (`make bsw`, `signoff/pending` rv_bsw:lvs):

![rv_bsw](doc/rv_bsw.png)

## Results

RESULTS_TABLE

## Set-up on a fresh machine

Two commands:

    make run     # builds the logic, the bench stimuli and the drawn cells, simulates the stage's benches at typical, prints the table signoff writes
    make test    # known-answer tests, the logic's bench, the drawn cells' sign-off, the whole sign-off (signoff run), and the pending list

`.ci/run` installs the Python packages and calls `make test`. Outside CI: `make crossings` (each block's shortest
bench at five crossings of the ranges, record in `doc/crossings.md`), `make levels-accuracy` (the levels bench's
simulator control against reltol 1e-5, record in `doc/levels_accuracy.md`).

The project needs these tools on the machine: **`signoff`**, the project's sign-off, whose last line is its
verdict (**only `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN` means that everything that fails is on the
pending list `signoff/pending`); ngspice 45 with XSPICE d_cosim; Verilator; the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`; Python 3.11 with numpy, pytest and gdstk; a Python with KLayout's module (`$PYTHON_EXE`)
for the kit's PCells, DRC and LVS; make and a C++ compiler.

The design notes are in `doc/design.md`, the benches' notes in `doc/benches.md`, the review table in
`doc/design_review.rst`, the design failures in `doc/failures.md` and the run history in `doc/runs.md`.
