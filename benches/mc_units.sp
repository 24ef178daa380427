mc_units: the 14 units' transferred charges of rv_array, one mismatch sample a run
.param T = 354.308n
.param TD = 205n
* supplies and references
VSS vss 0 0
VDD vdd 0 PWL(0 0 20n {vdd})
VDDD vddd 0 PWL(0 0 20n {vddd})
VRP vrefp 0 PWL(0 0 20n 2.65)
VRN vrefn 0 PWL(0 0 20n 0.65)
VCM vcmi 0 PWL(0 0 20n 1.1)
VOUT out 0 PWL(0 0 20n 0.65)
* virtual ground at VCMI, and its charge meter
VQX x vcmi 0
* phase drivers
.subckt mcu_drv IN OUT VDD VSS wn=1u wp=2.5u ngn=1 ngp=1
XMN OUT IN VSS VSS sg13_hv_nmos w={wn} l=0.6u ng={ngn} m=1
XMP OUT IN VDD VDD sg13_hv_pmos w={wp} l=0.5u ng={ngp} m=1
.ends mcu_drv
VP1EI p1ei 0 PULSE({vdd} 0 {T+13.2n-0.25n} 0.5n 0.5n {168.9n-0.5n} {T})
VP1EBI p1ebi 0 PULSE(0 {vdd} {T+13.2n-0.25n} 0.5n 0.5n {168.9n-0.5n} {T})
VP1I p1i 0 PULSE({vdd} 0 {T+16.3n-0.25n} 0.5n 0.5n {169.1n-0.5n} {T})
VP1BI p1bi 0 PULSE(0 {vdd} {T+16.3n-0.25n} 0.5n 0.5n {169.1n-0.5n} {T})
VP2EI p2ei 0 PULSE({vdd} 0 {T+189.9n-0.25n} 0.5n 0.5n {169.7n-0.5n} {T})
VP2EBI p2ebi 0 PULSE(0 {vdd} {T+189.9n-0.25n} 0.5n 0.5n {169.7n-0.5n} {T})
VP2I p2i 0 PULSE({vdd} 0 {T+193.1n-0.25n} 0.5n 0.5n {169.8n-0.5n} {T})
VP2BI p2bi 0 PULSE(0 {vdd} {T+193.1n-0.25n} 0.5n 0.5n {169.8n-0.5n} {T})
VRSTI rstbi 0 PWL(0 0 40n 0 40.5n {vdd})
XDP1E p1ei p1e vdd vss mcu_drv wn=2.5u wp=6.25u
XDP1EB p1ebi p1eb vdd vss mcu_drv wn=2.5u wp=6.25u
XDP1 p1i p1 vdd vss mcu_drv wn=4u wp=10u
XDP1B p1bi p1b vdd vss mcu_drv wn=4u wp=10u
XDP2E p2ei p2e vdd vss mcu_drv wn=2.5u wp=6.25u
XDP2EB p2ebi p2eb vdd vss mcu_drv wn=2.5u wp=6.25u
XDP2 p2i p2 vdd vss mcu_drv wn=8u wp=20u ngn=2 ngp=4
XDP2B p2bi p2b vdd vss mcu_drv wn=8u wp=20u ngn=2 ngp=4
XDRST rstbi rsth vdd vss mcu_drv wn=1u wp=2.5u
* the array with its drawn unit capacitors (each unit its own cap_cmim instance), and both bootstrapped switches
XARR vdd vddd vss vrefp vrefn vcmi x out busp busn p1 p1b p1e p1eb p2 p2b p2e p2eb rsth
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 bt a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 rv_array
XCAP bt a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 vss rv_caparray
XBSP vdd vss out busp p2 p2b rv_bsw
XBSN vdd vss busn out p2 p2b rv_bsw
CWBP busp vss 100f
CWBN busn vss 100f
* data bits
VD0 d0i 0 PULSE(0 {vddd} {1*T+TD} 0.5n 0.5n {T-0.5n} {14*T})
VD1 d1i 0 PULSE(0 {vddd} {2*T+TD} 0.5n 0.5n {T-0.5n} {40*T})
VD2 d2i 0 PULSE(0 {vddd} {3*T+TD} 0.5n 0.5n {T-0.5n} {40*T})
VD3 d3i 0 PULSE(0 {vddd} {4*T+TD} 0.5n 0.5n {T-0.5n} {40*T})
VD4 d4i 0 PULSE(0 {vddd} {5*T+TD} 0.5n 0.5n {T-0.5n} {40*T})
VD5 d5i 0 PULSE(0 {vddd} {6*T+TD} 0.5n 0.5n {T-0.5n} {40*T})
VD6 d6i 0 PULSE(0 {vddd} {7*T+TD} 0.5n 0.5n {T-0.5n} {40*T})
VD7 d7i 0 PULSE(0 {vddd} {8*T+TD} 0.5n 0.5n {T-0.5n} {40*T})
VD8 d8i 0 PULSE(0 {vddd} {9*T+TD} 0.5n 0.5n {T-0.5n} {40*T})
VD9 d9i 0 PULSE(0 {vddd} {10*T+TD} 0.5n 0.5n {T-0.5n} {40*T})
VD10 d10i 0 PULSE(0 {vddd} {11*T+TD} 0.5n 0.5n {T-0.5n} {40*T})
VD11 d11i 0 PULSE(0 {vddd} {12*T+TD} 0.5n 0.5n {T-0.5n} {40*T})
VD12 d12i 0 PULSE(0 {vddd} {13*T+TD} 0.5n 0.5n {T-0.5n} {40*T})
VD13 d13i 0 PULSE(0 {vddd} {14*T+TD} 0.5n 0.5n {T-0.5n} {40*T})
* the data bits through the kit's buffers on VDDD, as rv_dwa's outputs (benches/dwa.inc; review R8, R21)
XBD0 d0 d0i vddd vss sg13g2_buf_2
XBD1 d1 d1i vddd vss sg13g2_buf_2
XBD2 d2 d2i vddd vss sg13g2_buf_2
XBD3 d3 d3i vddd vss sg13g2_buf_2
XBD4 d4 d4i vddd vss sg13g2_buf_2
XBD5 d5 d5i vddd vss sg13g2_buf_2
XBD6 d6 d6i vddd vss sg13g2_buf_2
XBD7 d7 d7i vddd vss sg13g2_buf_2
XBD8 d8 d8i vddd vss sg13g2_buf_2
XBD9 d9 d9i vddd vss sg13g2_buf_2
XBD10 d10 d10i vddd vss sg13g2_buf_2
XBD11 d11 d11i vddd vss sg13g2_buf_2
XBD12 d12 d12i vddd vss sg13g2_buf_2
XBD13 d13 d13i vddd vss sg13g2_buf_2
* 1 TOhm node shunts: with S_X at W/L 4.2, seed 5 at tt stopped in the power-up (14.8 ns, in BS_N's isolbox diode)
.option method=trap reltol=1e-3 klu rshunt=1e12
.control
set num_threads=1
save i(vqx) v(p2e)
tran 2n 5.7752u 0 50n uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata mc_units.dat i(vqx) v(p2e)
.endc
.end
