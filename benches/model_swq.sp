* model_swq: the switches' charge in a transfer, as OUT's shifts in the core with every reference at VCMI (code 0)
.param T = 354.308n
.param TD = 205n
* supplies and references
VSS vss 0 0
VDD vdd 0 PWL(0 0 20n {vdd})
VDDD vddd 0 PWL(0 0 20n {vddd})
VRP vrefp 0 PWL(0 0 20n 1.1)
VRN vrefn 0 PWL(0 0 20n 1.1)
VCM vcmi 0 PWL(0 0 20n 1.1)
* the op-amp with its bias, X's wire estimate, the filter with its 1 pF
IB vdd ibias 10u
XBIAS vdd vss ibias vbl vbnc vbp vbpc rv_bias
XOTA vdd vss vcmi x out vbl vbnc vbp vbpc rv_ota
CWX x vss 50f
XRCF out aout vss rv_rcf
CLOAD aout vss 1p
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
VRSTI rstbi 0 PWL(0 0 300n 0 300.5n {vdd})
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
* data bits all 0
VDZ dz 0 0
* the data bits through the kit's buffers on VDDD, as rv_dwa's outputs
XBD0 d0 dz vddd vss sg13g2_buf_2
XBD1 d1 dz vddd vss sg13g2_buf_2
XBD2 d2 dz vddd vss sg13g2_buf_2
XBD3 d3 dz vddd vss sg13g2_buf_2
XBD4 d4 dz vddd vss sg13g2_buf_2
XBD5 d5 dz vddd vss sg13g2_buf_2
XBD6 d6 dz vddd vss sg13g2_buf_2
XBD7 d7 dz vddd vss sg13g2_buf_2
XBD8 d8 dz vddd vss sg13g2_buf_2
XBD9 d9 dz vddd vss sg13g2_buf_2
XBD10 d10 dz vddd vss sg13g2_buf_2
XBD11 d11 dz vddd vss sg13g2_buf_2
XBD12 d12 dz vddd vss sg13g2_buf_2
XBD13 d13 dz vddd vss sg13g2_buf_2
.option method=trap reltol=5e-5 rshunt=1e12 klu
.control
set num_threads=1
save v(out) v(p2e)
tran 2n 1.53u 0 10n uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_swq.dat v(out) v(p2e)
.endc
.end
