* startup: power-up through RST release to the first settled level (design-review F6). VDD and VDDD ramp up in
.param T = {1/2.8224e6}
* the supplies, the references and RST ramp up together in 0.5 us (review R1: references up before the supply
* drove current into VDD); the clock starts after the ramp (its first edge at 2.5 T), so rv_dwa sees RST high
VDD VDD 0 PWL(0 0 0.5u {vdd})
VDDD VDDD 0 PWL(0 0 0.5u {vddd})
VRP VREFP 0 PWL(0 0 0.5u 2.65)
VRN VREFN 0 PWL(0 0 0.5u 0.65)
VCM VCMI 0 PWL(0 0 0.5u 1.1)
IB VDD IBIAS 10u
VCLK CLK 0 PULSE(0 {vddd} {2.5*T} 1n 1n {T/2-1n} {T})
* RST follows VDDD up and is released after four periods (two clock edges under reset)
VRST RST 0 PWL(0 0 0.5u {vddd} {4*T} {vddd} {4*T+1n} 0)
* the time-step grid after each clock edge (py/tgrid.py, make stim)
.include $ROOT/build/cases/tgrid.inc
.model rv_dwa_cosim d_cosim simulation="$ROOT/build/rv_dwa/rv_dwa.so" delay=1n
acode [C3 C2 C1 C0] rv_dwa_code
.model rv_dwa_code d_source(input_file="$ROOT/build/cases/static_11.dsrc")
.include $ROOT/benches/dwa.inc
* logic drivers: the kit's buffers on VDDD between the bench's sources and the stage (review R8)
* buf_4: the clock, into rv_clkgen's level shifter and rv_dwa
XBCLK CLKB CLK VDDD 0 sg13g2_buf_4
* buf_2: the reset, into rv_clkgen and rv_dwa
XBRST RSTB RST VDDD 0 sg13g2_buf_2
XDWA CLKB RSTB C3 C2 C1 C0 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 VDDD rv_dwa_ms
.include $ROOT/spice/ramvox.sp
XDUT VDD VDDD 0 IBIAS VCMI VREFP VREFN CLKB RSTB D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 OUT AOUT ramvox
CLOAD AOUT 0 1p
.option method=trap reltol=1e-3 rshunt=1e10 gmin=1e-10 klu
.save v(out) v(xdut.xcore.xbsp.g) v(xdut.xcore.xbsn.g)
* 22 periods, not 24: a settled count up to the row's 16 can still be read (the post-script needs the last two
* samples settled), and the run's steps up to 22 T are those of the 24-period run
.tran 2n {22*T}
.control
set num_threads=1
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(out) v(xdut.xcore.xbsp.g) v(xdut.xcore.xbsn.g)
.endc
.end
