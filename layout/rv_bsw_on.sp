* rv_bsw alone: boost and on-resistance of the drawn switch (signoff/rv_bsw.toml)
* IN at 0.65 V (BUSN's level, where the boost is largest); OUT through 1 kOhm to 0.55 V with 1 pF, so the on
* switch carries about 100 uA. EN and ENB from two inverters of kit devices (1 ns edges in), P2's timing at fs:
* low 100 ns, high 200 ns, twice; the figures come from the second high phase
.param T = {1/2.8224e6}
VDD VDD 0 {vdd}
VIN IN 0 0.65
VO O2 0 0.55
RL OUT O2 1k
CL OUT 0 1p
VCK CK 0 PWL(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd} 600n {vdd} 601n 0 700n 0)
XP1 ENB CK VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XN1 ENB CK 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XP2 EN ENB VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XN2 EN ENB 0 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XDUT VDD 0 IN OUT EN ENB rv_bsw
.control
set num_threads=1
tran 0.1n 700n
let vgi = v(xdut.g) - v(in)
meas tran boost_v MAX vgi from=420n to=595n
meas tran vin_r AVG v(in) from=560n to=590n
meas tran vout_r AVG v(out) from=560n to=590n
meas tran vo2_r AVG v(o2) from=560n to=590n
let ron = (vin_r - vout_r) / ((vout_r - vo2_r) / 1k)
print ron
print boost_v
.endc
.end
