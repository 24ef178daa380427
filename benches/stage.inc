* benches/stage.inc: the Ramvox stage with its bench supplies, references, bias and DWA.
* The including deck defines CLK and RST (0/{vddd}) and the code source: `acode [C3 C2 C1 C0] rv_dwa_code`
* with `.model rv_dwa_code d_source(input_file="$ROOT/build/cases/NAME.dsrc")`, and the d_cosim model line
* `.model rv_dwa_cosim d_cosim simulation="$ROOT/build/rv_dwa/rv_dwa.so" delay=1n` (make dwa, make cases).
.param T = {1/2.8224e6}
* the supplies ramp up in 50 ns while RST is high: the transient starts from a trivial operating point (the
* stage's own operating point does not converge at the cold corners) and the reset sets every state (review F6)
VDD VDD 0 PWL(0 0 50n {vdd})
VDDD VDDD 0 PWL(0 0 50n {vddd})
* bench references: ideal sources that come up with VDD (review R1: at 2.65 V while VDD was still 0 they drove
* 8.9 mA into VDD through the stage at t = 0)
VRP VREFP 0 PWL(0 0 50n 2.65)
VRN VREFN 0 PWL(0 0 50n 0.65)
VCM VCMI 0 PWL(0 0 50n 1.1)
* 10 uA bias current from the bench, taken from VDD so that it counts in the supply current
IB VDD IBIAS 10u
.include $ROOT/benches/dwa.inc
* logic drivers: the kit's buffers on VDDD between the bench's sources and the stage (review R8)
* buf_4: the clock, into rv_clkgen's level shifter and rv_dwa
XBCLK CLKB CLK VDDD 0 sg13g2_buf_4
* buf_2: the reset, into rv_clkgen and rv_dwa
XBRST RSTB RST VDDD 0 sg13g2_buf_2
XDWA CLKB RSTB C3 C2 C1 C0 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 VDDD rv_dwa_ms
.include $ROOT/spice/ramvox.sp
XDUT VDD VDDD 0 IBIAS VCMI VREFP VREFN CLKB RSTB D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 OUT AOUT ramvox
* AOUT is a 40 kOhm source: the benches load it with 1 pF (doc/design.md)
CLOAD AOUT 0 1p
* Simulator control of every stage transient (review R1, doc/failures.md): trap with KLU, a .save of only the
* vectors the post-script reads, `set xtrtol=7` (ngspice cuts trtol to 1 when XSPICE models are present), and the
* time-step grid of py/tgrid.py after each clock edge (the including deck adds it: build/cases/tgrid.inc for the
* regular clock, the settle stimulus carries its own). Each deck sets its node shunt (rshunt) and gmin: nodes that
* only capacitors reach while every switch is open (B, the buses and unit plates in the gaps) need a shunt; gmin
* 1e-10 S and 10 GOhm shunts leak about 1 nA into X and B, which drifts a held OUT by 0.45 mV/us: the settle bench,
* which holds P2 for 2 us, keeps 1 TOhm and the default gmin.
