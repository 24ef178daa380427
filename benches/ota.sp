* rv_ota bench: loop gain (Tian) in phi1 and phi2, DC gain over the swing, slew, currents, Vds-Vdsat, noise
*
* rv_bias takes 10 uA pushed into IBIAS (IB VDD IBIAS 10u).
* Load models (the stage's, from the lead's brief): the op-amp is in capacitive feedback, INP = VCMI, X = INN.
*   phi2: OUT-X 3.18 pF (CH 1.06 + 14 units 2.12), X-gnd 0.15 pF, OUT-gnd 0.6 pF, RC filter 40k + 7 pF
*   phi1: OUT-X 1.06 pF (CH),                     X-gnd 0.05 pF, OUT-gnd 0.1 pF, RC filter 40k + 7 pF
* The op-amp's own input capacitance is in the netlist. DC: a noiseless 1 GH inductor OUT-X (F3).
*
* Loop gain: Tian's (Middlebrook double-injection) method, the loop broken at the op-amp's output pin
* (a = op-amp side, b = network side): copy V injects V(b) - V(a) = 1, copy I injects 1 A into b with
* the voltage source at 0; Tv = -v(a)/v(b), Ti = i(V)/(1 - i(V)), T = (Tv Ti - 1)/(Tv + Ti + 2).
* (Formula checked against a circuit with a known return ratio, a bilateral RC network, to 1e-9.)
* The V copy of phi2 is the reference instance: its supply current and its devices' Vds - Vdsat are
* the figures; the bench stops (exit 1, "Error:") before any measure if OUT or X is more than 10 mV
* from VCMI or any device of it or of rv_bias has Vds - Vdsat < 50 mV.
* DC open-loop gain and headroom over the swing, OUT = 0.65, 1.65, 2.65 V (review R3): copies with a
* level-shifting source in the 1 GH DC path (INN stays at VCMI) and 1 F from INN to ground;
* A = v(out)/(v(inp) - v(inn)) at 0.1 Hz; a0_min_db is the smallest of the three. vdsat_margin_min is the
* smallest Vds - Vdsat of every op-amp device at OUT = VCMI (the phi2 copy), 0.65, 1.65 and 2.65 V and of
* every rv_bias device.
* Slew: the phi2 transfer of a full-scale step: a source in series with the 2.12 pF units steps by
* -2 V and back (1 ns edges), so OUT moves 1.33 V up and down (1.1 <-> 2.43 V); 20-80 % slope, taken
* from the last time OUT is short of each level (the capacitive kick at the edge can cross 20 % first).
* Settling: time from the edge until OUT stays within 0.5 mV of its value 2.49 us after the edge (each step is
* held 2.5 us). Tail (review R13): OUT's distance from that value 165 ns after the edge (the end of a normal
* transfer phase), up and down, in uV, for this copy and for a half-scale copy (-1 V, OUT 1.1 <-> 1.77 V);
* tail_lin is the half-scale tail over half the full-scale one, worse of up and down (1 when the tail is
* linear in the step).
* Noise: .noise at OUT of a phi2 copy with its own rv_bias (op-amp and bias), referred to INP (inoise), default
* sparse solver.
.param vcmi=1.1
.option method=gear reltol=1e-4

VDD vdd 0 {vdd}
VAO vdd vdd_o 0
VAB vdd vdd_b 0
VCM vcm 0 {vcmi}
* Each loop-gain copy and the slew copy has its own rv_bias (and its own 10 uA), so the two copies of a
* Tian pair are the same circuit, bias lines included, and no copy's excitation reaches another through a
* shared bias node; so has each DC-gain copy and the noise copy (review R8: no ideal bias buffers).
IB2V vdd ib2v 10u
XB2V vdd_b 0 ib2v bl2v bnc2v bp2v bpc2v rv_bias
IB2I vdd ib2i 10u
XB2I vdd 0 ib2i bl2i bnc2i bp2i bpc2i rv_bias
IB1V vdd ib1v 10u
XB1V vdd 0 ib1v bl1v bnc1v bp1v bpc1v rv_bias
IB1I vdd ib1i 10u
XB1I vdd 0 ib1i bl1i bnc1i bp1i bpc1i rv_bias
IBS vdd ibs 10u
XBS vdd 0 ibs bls bncs bps bpcs rv_bias
IBGA vdd ibga 10u
XBGA vdd 0 ibga blga bncga bpga bpcga rv_bias
IBGB vdd ibgb 10u
XBGB vdd 0 ibgb blgb bncgb bpgb bpcgb rv_bias
IBGC vdd ibgc 10u
XBGC vdd 0 ibgc blgc bncgc bpgc bpcgc rv_bias
IBN vdd ibn 10u
XBN vdd 0 ibn bln bncn bpn bpcn rv_bias

* ---------- phi2, voltage injection (reference instance) ----------
XO2V vdd_o 0 vcm x2v a2v bl2v bnc2v bp2v bpc2v rv_ota
V2V b2v a2v DC 0 AC 1
I2V 0 b2v DC 0 AC 0
CF2V b2v x2v 3.18p
CX2V x2v 0 0.15p
CO2V b2v 0 0.6p
RF2V b2v f2v 40k
CR2V f2v 0 7p
L2V b2v x2v 1G
* ---------- phi2, current injection ----------
XO2I vdd 0 vcm x2i a2i bl2i bnc2i bp2i bpc2i rv_ota
V2I b2i a2i DC 0 AC 0
I2I 0 b2i DC 0 AC 1
CF2I b2i x2i 3.18p
CX2I x2i 0 0.15p
CO2I b2i 0 0.6p
RF2I b2i f2i 40k
CR2I f2i 0 7p
L2I b2i x2i 1G
* ---------- phi1, voltage injection ----------
XO1V vdd 0 vcm x1v a1v bl1v bnc1v bp1v bpc1v rv_ota
V1V b1v a1v DC 0 AC 1
I1V 0 b1v DC 0 AC 0
CF1V b1v x1v 1.06p
CX1V x1v 0 0.05p
CO1V b1v 0 0.1p
RF1V b1v f1v 40k
CR1V f1v 0 7p
L1V b1v x1v 1G
* ---------- phi1, current injection ----------
XO1I vdd 0 vcm x1i a1i bl1i bnc1i bp1i bpc1i rv_ota
V1I b1i a1i DC 0 AC 0
I1I 0 b1i DC 0 AC 1
CF1I b1i x1i 1.06p
CX1I x1i 0 0.05p
CO1I b1i 0 0.1p
RF1I b1i f1i 40k
CR1I f1i 0 7p
L1I b1i x1i 1G

* ---------- DC open-loop gain at OUT = 0.65, 1.65, 2.65 V ----------
VGA ga 0 DC {vcmi} AC 1
XGA vdd 0 ga gna goa blga bncga bpga bpcga rv_ota
LGA goa gfa 1G
VSA gfa gna DC {0.65 - vcmi}
CGA gna 0 1
VGB gb 0 DC {vcmi} AC 1
XGB vdd 0 gb gnb gob blgb bncgb bpgb bpcgb rv_ota
LGB gob gfb 1G
VSB gfb gnb DC {1.65 - vcmi}
CGB gnb 0 1
* this copy also gives the op-amp's unity-gain frequency with the phi2 load, taken pessimistically with
* the 3.18 pF feedback capacitor's far end at ground
CFGB gob 0 3.18p
COGB gob 0 0.6p
RFGB gob fgb 40k
CRGB fgb 0 7p
VGC gc 0 DC {vcmi} AC 1
XGC vdd 0 gc gnc goc blgc bncgc bpgc bpcgc rv_ota
LGC goc gfc 1G
VSC gfc gnc DC {2.65 - vcmi}
CGC gnc 0 1

* ---------- slew: phi2 transfer of a full-scale step, each held 2.5 us ----------
XS vdd 0 vcm xs os bls bncs bps bpcs rv_ota
CHS os xs 1.06p
CUS us xs 2.12p
VUS us os PWL(0 0 100n 0 101n -2 2600n -2 2601n 0)
CXS xs 0 0.15p
COS os 0 0.6p
RFS os fs 40k
CRS fs 0 7p
LS os xs 1G
* ---------- the same transfer, half-scale (review R13: is the tail linear in the step?) ----------
IBH vdd ibh 10u
XBH vdd 0 ibh blh bnch bph bpch rv_bias
XH vdd 0 vcm xh oh blh bnch bph bpch rv_ota
CHH oh xh 1.06p
CUH uh xh 2.12p
VUH uh oh PWL(0 0 100n 0 101n -1 2600n -1 2601n 0)
CXH xh 0 0.15p
COH oh 0 0.6p
RFH oh fh 40k
CRH fh 0 7p
LH oh xh 1G

* ---------- noise: phi2 copy, op-amp with its own bias ----------
VNI ni 0 DC {vcmi} AC 1
XN vdd 0 ni xn on bln bncn bpn bpcn rv_ota
CFN on xn 3.18p
CXN xn 0 0.15p
CON on 0 0.6p
RFN on fn 40k noisy=0
CRN fn 0 7p
LN on xn 1G

.control
set num_threads=1
op
* ---------- operating point checks (F3, F8) ----------
let bad = 0
let vcm_ = 1.1
foreach nd a2v x2v a1v x1v on xn os xs oh xh
  let dv = v($nd) - vcm_
  echo "op $nd = $&dv V from VCMI"
  if abs(dv) > 0.01
    echo "Error: node $nd is more than 10 mV from VCMI"
    let bad = 1
  end
end
let dva = v(goa) - 0.65
let dvb = v(gob) - 1.65
let dvc = v(goc) - 2.65
if abs(dva) > 0.01 | abs(dvb) > 0.01 | abs(dvc) > 0.01
  echo "Error: a DC-gain copy's OUT is more than 10 mV off its target"
  let bad = 1
end
let mmin = 10
set mdev = none
foreach d m3c m4c m3 m4 m7
  let m = abs(@n.xo2v.x{$d}.nsg13_hv_nmos[vds]) - abs(@n.xo2v.x{$d}.nsg13_hv_nmos[vdss])
  echo "margin xo2v.$d $&m"
  if m < mmin
    let mmin = m
    set mdev = "xo2v.$d"
  end
end
foreach d m0 m0c m1 m2 m8
  let m = abs(@n.xo2v.x{$d}.nsg13_hv_pmos[vds]) - abs(@n.xo2v.x{$d}.nsg13_hv_pmos[vdss])
  echo "margin xo2v.$d $&m"
  if m < mmin
    let mmin = m
    set mdev = "xo2v.$d"
  end
end
let omin = mmin
foreach d mi1 mi2 mc1 mc1c mc2 mc2c mc3 mc3c mnw
  let m = abs(@n.xb2v.x{$d}.nsg13_hv_nmos[vds]) - abs(@n.xb2v.x{$d}.nsg13_hv_nmos[vdss])
  echo "margin xb2v.$d $&m"
  if m < mmin
    let mmin = m
    set mdev = "xb2v.$d"
  end
end
foreach d mp1 mp1c mpw mpb mpbc mpl
  let m = abs(@n.xb2v.x{$d}.nsg13_hv_pmos[vds]) - abs(@n.xb2v.x{$d}.nsg13_hv_pmos[vdss])
  echo "margin xb2v.$d $&m"
  if m < mmin
    let mmin = m
    set mdev = "xb2v.$d"
  end
end
echo "smallest Vds - Vdsat: $mdev"
if mmin < 0.05
  echo "Error: a device is within 50 mV of Vdsat ($mdev)"
  let bad = 1
end
if bad > 0
  echo "Error: operating point check failed; no figures measured"
  quit 1
end
echo "vdsat_margin_vcmi_min = $&mmin"
echo "vdsat_margin_ota_min = $&omin"
* over the swing (review R3): every op-amp device of the DC-gain copies at OUT = 0.65, 1.65, 2.65 V
foreach c xga xgb xgc
  let cmin = 10
  set cdev = none
  foreach d m3c m4c m3 m4 m7
    let m = abs(@n.{$c}.x{$d}.nsg13_hv_nmos[vds]) - abs(@n.{$c}.x{$d}.nsg13_hv_nmos[vdss])
    echo "margin $c $d $&m"
    if m < cmin
      let cmin = m
      set cdev = "$c $d"
    end
  end
  foreach d m0 m0c m1 m2 m8
    let m = abs(@n.{$c}.x{$d}.nsg13_hv_pmos[vds]) - abs(@n.{$c}.x{$d}.nsg13_hv_pmos[vdss])
    echo "margin $c $d $&m"
    if m < cmin
      let cmin = m
      set cdev = "$c $d"
    end
  end
  echo "smallest Vds - Vdsat of $c: $cdev"
  if cmin < mmin
    let mmin = cmin
    set mdev = "$cdev"
  end
  let m_{$c} = cmin
end
echo "smallest Vds - Vdsat over the swing: $mdev"
echo "vdsat_margin_out065 = $&m_xga"
echo "vdsat_margin_out165 = $&m_xgb"
echo "vdsat_margin_out265 = $&m_xgc"
echo "vdsat_margin_min = $&mmin"
let iota = i(vao)*1e6
let ibias = i(vab)*1e6
echo "iota_ua = $&iota"
echo "ibias_ua = $&ibias"
echo "vx1_v = $&v(xo2v.x1)"
echo "vtail_v = $&v(xo2v.ntail)"

* ---------- AC: loop gain and DC gain ----------
ac dec 40 0.1 1e9
let tv2 = -v(a2v)/v(b2v)
let ti2 = i(v2i)/(1 - i(v2i))
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tv1 = -v(a1v)/v(b1v)
let ti1 = i(v1i)/(1 - i(v1i))
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let t2db = db(t2)
let t1db = db(t1)
let t2ph = 180/pi*cph(t2)
let t1ph = 180/pi*cph(t1)
let gadb = db(v(goa)/(v(ga) - v(gna)))
let gbdb = db(v(gob)/(v(gb) - v(gnb)))
let gcdb = db(v(goc)/(v(gc) - v(gnc)))
meas ac fc2 when t2db=0 fall=1
meas ac ph2 find t2ph at=fc2
meas ac fc1 when t1db=0 fall=1
meas ac ph1 find t1ph at=fc1
meas ac ugf2 when gbdb=0 fall=1
meas ac t2dc find t2db at=0.1
meas ac a065 find gadb at=0.1
meas ac a165 find gbdb at=0.1
meas ac a265 find gcdb at=0.1
* the phase at 0.1 Hz must be ~0 (T real and positive there), else the sign convention is wrong
meas ac t2ph0 find t2ph at=0.1
let pm2 = 180 + ph2
let pm1 = 180 + ph1
let fc2m = fc2/1e6
let fc1m = fc1/1e6
let ugf2m = ugf2/1e6
let pmmin = pm2
if pm1 < pm2
  let pmmin = pm1
end
let amin = a065
if a165 < amin
  let amin = a165
end
if a265 < amin
  let amin = a265
end
if abs(t2ph0) > 5
  echo "Error: loop gain phase at 0.1 Hz is $&t2ph0 deg, not ~0"
  quit 1
end
echo "pm2_deg = $&pm2"
echo "fc2_mhz = $&fc2m"
echo "pm1_deg = $&pm1"
echo "fc1_mhz = $&fc1m"
echo "pm_deg = $&pmmin"
echo "ugf2_mhz = $&ugf2m"
echo "loopgain2_dc_db = $&t2dc"
echo "a0_065_db = $&a065"
echo "a0_165_db = $&a165"
echo "a0_265_db = $&a265"
echo "a0_min_db = $&amin"

* ---------- noise (op-amp alone, phi2 copy) ----------
noise v(on) vni dec 10 10 1e5
setplot noise1
let fk = frequency[20]
if abs(fk - 1000) > 1
  echo "Error: the noise grid has no 1 kHz point"
  quit 1
end
let vn1k = inoise_spectrum[20]*1e9
let vo1k = onoise_spectrum[20]*1e9
echo "vn_in_1k_nv = $&vn1k"
echo "vn_out_1k_nv = $&vo1k"
destroy all
noise v(on) vni dec 50 20 20e3
setplot noise2
let vnin = inoise_total*1e6
let vnout = onoise_total*1e6
echo "vn_in_uv = $&vnin"
echo "vn_out_uv = $&vnout"
destroy all

* ---------- slew: full-scale transfer up (t = 100 ns) and down (t = 2600 ns) ----------
* steps up to 0.5 ns: the 0.1 ns default gave 51,000 points of the whole deck (371 s in a CI run, against 70 s);
* the slew moved by up to 1.8 %, the settling by 0.3 ns and the tail by 1 uV, and no row reads them (tt, 2026-12-23)
tran 0.1n 5.1u 0 0.5n
meas tran vlo find v(os) at=95n
meas tran vhi find v(os) at=2591n
meas tran vend find v(os) at=5091n
let dvs = vhi - vlo
let v20u = vlo + 0.2*dvs
let v80u = vlo + 0.8*dvs
let v20d = vhi - 0.2*dvs
let v80d = vhi - 0.8*dvs
* the last time in each window that OUT is still short of the level (the kick at an edge can cross a
* level early, so first crossings would mislead)
let wu = (time gt 100e-9) * (time lt 2591e-9)
let wd = (time gt 2600e-9) * (time lt 5091e-9)
let tu20 = vecmax((v(os) lt v20u) * wu * time)
let tu80 = vecmax((v(os) lt v80u) * wu * time)
let td20 = vecmax((v(os) gt v20d) * wd * time)
let td80 = vecmax((v(os) gt v80d) * wd * time)
let srup = 0.6*dvs/(tu80 - tu20)/1e6
let srdn = 0.6*dvs/(td80 - td20)/1e6
let srmin = srup
if srdn < srup
  let srmin = srdn
end
echo "step_v = $&dvs"
echo "sr_up_vus = $&srup"
echo "sr_dn_vus = $&srdn"
echo "sr_vus = $&srmin"
* settling to 0.5 mV of the value 2.49 us after each edge (edges end at 101 ns and 2601 ns)
let eu = (abs(v(os) - vhi) gt 0.5e-3) * wu
let ed = (abs(v(os) - vend) gt 0.5e-3) * wd
let tsu = (vecmax(eu*time) - 101e-9)*1e9
let tsd = (vecmax(ed*time) - 2601e-9)*1e9
echo "settle_up_ns = $&tsu"
echo "settle_dn_ns = $&tsd"
echo "out_end_v = $&vend"
* tail (review R13): distance from the held value 165 ns after each edge, full- and half-scale copies
meas tran su find v(os) at=265n
meas tran sd find v(os) at=2765n
meas tran hlo find v(oh) at=95n
meas tran hhi find v(oh) at=2591n
meas tran hend find v(oh) at=5091n
meas tran hu find v(oh) at=265n
meas tran hd find v(oh) at=2765n
let tailu = abs(su - vhi)*1e6
let taild = abs(sd - vend)*1e6
let htailu = abs(hu - hhi)*1e6
let htaild = abs(hd - hend)*1e6
let hstep = hhi - hlo
let linu = htailu/(tailu*hstep/dvs)
let lind = htaild/(taild*hstep/dvs)
let tailmax = tailu
if taild > tailu
  let tailmax = taild
end
let linw = linu
if abs(lind - 1) > abs(linu - 1)
  let linw = lind
end
echo "tail_up_uv = $&tailu"
echo "tail_dn_uv = $&taild"
echo "tail_uv = $&tailmax"
echo "tail_half_up_uv = $&htailu"
echo "tail_half_dn_uv = $&htaild"
echo "tail_lin = $&linw"
.endc
.end
