* rv_ota bench: DC open-loop gain and headroom over the swing, with the stage's own blocks on OUT (review R3, F8, R21)
.param vcmi = 1.1
VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
VHI HI 0 {vdd}
VRP VREFP 0 2.65
VRN VREFN 0 0.65
* code 7: units 0..6 on VREFP in phi1
VDH DH 0 {vddd}
.include $ROOT/spice/ramvox.sp
* ports: VDD VDDD VSS IBIAS VCMI VREFP VREFN A B X BUSP BUSN P1E P1EB P1 P1B P2E P2EB P2 P2B RSTH D0..D13 AOUT
* ---------- OUT at VCMI: the op-amp's and rv_bias's margins ----------
IBD VDD IBD 10u
VCD CD 0 DC {vcmi} AC 1
XGD VDD VDDD 0 IBD CD VREFP VREFN OD OD XD BPD BND HI 0 HI 0 0 HI 0 HI 0
+ DH DH DH DH DH DH DH 0 0 0 0 0 0 0 AOD ramvox_core
LGD OD MD 1G
VSD MD XD DC 0
CGD XD 0 1
CLD AOD 0 1p
* ---------- OUT at 0.65 V ----------
IBA VDD IBA 10u
VCA CA 0 DC {vcmi} AC 1
XGA VDD VDDD 0 IBA CA VREFP VREFN OA OA XA BPA BNA HI 0 HI 0 0 HI 0 HI 0
+ DH DH DH DH DH DH DH 0 0 0 0 0 0 0 AOA ramvox_core
LGA OA MA 1G
VSA MA XA DC {0.65 - vcmi}
CGA XA 0 1
CLA AOA 0 1p
* ---------- OUT at 1.65 V ----------
IBB VDD IBB 10u
VCB CB 0 DC {vcmi} AC 1
XGB VDD VDDD 0 IBB CB VREFP VREFN OB OB XB BPB BNB HI 0 HI 0 0 HI 0 HI 0
+ DH DH DH DH DH DH DH 0 0 0 0 0 0 0 AOB ramvox_core
LGB OB MB 1G
VSB MB XB DC {1.65 - vcmi}
CGB XB 0 1
CLB AOB 0 1p
* ---------- OUT at 2.65 V ----------
IBC VDD IBC 10u
VCC CC 0 DC {vcmi} AC 1
XGC VDD VDDD 0 IBC CC VREFP VREFN OC OC XC BPC BNC HI 0 HI 0 0 HI 0 HI 0
+ DH DH DH DH DH DH DH 0 0 0 0 0 0 0 AOC ramvox_core
LGC OC MC 1G
VSC MC XC DC {2.65 - vcmi}
CGC XC 0 1
CLC AOC 0 1p
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
op
* ---------- operating point checks (F3, F8) ----------
let bad = 0
foreach c d a b c
  let dx = v(x{$c}) - 1.1
  let vo = v(o{$c})
  echo "op copy $c: X $&dx V from VCMI, OUT $&vo V"
  if abs(dx) > 0.01
    echo "Error: copy $c's X is more than 10 mV from VCMI"
    let bad = 1
  end
end
let dvd = v(od) - 1.1
let dva = v(oa) - 0.65
let dvb = v(ob) - 1.65
let dvc = v(oc) - 2.65
if abs(dvd) > 0.01 | abs(dva) > 0.01 | abs(dvb) > 0.01 | abs(dvc) > 0.01
  echo "Error: a copy's OUT is more than 10 mV off its level"
  let bad = 1
end
if bad > 0
  echo "Error: operating point check failed; no figures measured"
  quit 1
end
* ---------- Vds - Vdsat: every op-amp device at the four levels, every rv_bias device ----------
let mmin = 10
set mdev = none
foreach c xgd xga xgb xgc
  let cmin = 10
  set cdev = none
  foreach d m3c m4c m3 m4 m7
    let m = abs(@n.{$c}.xota.x{$d}.nsg13_hv_nmos[vds]) - abs(@n.{$c}.xota.x{$d}.nsg13_hv_nmos[vdss])
    echo "margin $c $d $&m"
    if m < cmin
      let cmin = m
      set cdev = "$c $d"
    end
  end
  foreach d m0 m0c m1 m2 m8
    let m = abs(@n.{$c}.xota.x{$d}.nsg13_hv_pmos[vds]) - abs(@n.{$c}.xota.x{$d}.nsg13_hv_pmos[vdss])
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
let bmin = 10
set bdev = none
* every rv_bias MOS but XNBS, which works in triode by design (VBNC's replica stack: a resistor, doc/failures.md)
foreach d mi1 mi2 mc1 mc1c mc2 mc2c mc3 mc3c nbc
  let m = abs(@n.xgd.xbias.x{$d}.nsg13_hv_nmos[vds]) - abs(@n.xgd.xbias.x{$d}.nsg13_hv_nmos[vdss])
  echo "margin xgd.xbias $d $&m"
  if m < bmin
    let bmin = m
    set bdev = "xgd.xbias $d"
  end
end
foreach d mp1 mp1c mpw mpb mpbc mpl
  let m = abs(@n.xgd.xbias.x{$d}.nsg13_hv_pmos[vds]) - abs(@n.xgd.xbias.x{$d}.nsg13_hv_pmos[vdss])
  echo "margin xgd.xbias $d $&m"
  if m < bmin
    let bmin = m
    set bdev = "xgd.xbias $d"
  end
end
echo "smallest Vds - Vdsat of rv_bias: $bdev"
if bmin < mmin
  let mmin = bmin
  set mdev = "$bdev"
end
echo "smallest Vds - Vdsat: $mdev"
echo "vdsat_margin_vcmi = $&m_xgd"
echo "vdsat_margin_out065 = $&m_xga"
echo "vdsat_margin_out165 = $&m_xgb"
echo "vdsat_margin_out265 = $&m_xgc"
echo "vdsat_margin_bias = $&bmin"
echo "vdsat_margin_min = $&mmin"
let iota = -i(vdd)*1e6
echo "idd_four_copies_ua = $&iota"

* ---------- AC: the DC open-loop gain at the op-amp's pins ----------
ac dec 10 0.1 1
let gadb = db(v(oa)/(v(ca) - v(xa)))
let gbdb = db(v(ob)/(v(cb) - v(xb)))
let gcdb = db(v(oc)/(v(cc) - v(xc)))
meas ac a065 find gadb at=0.1
meas ac a165 find gbdb at=0.1
meas ac a265 find gcdb at=0.1
let amin = a065
if a165 < amin
  let amin = a165
end
if a265 < amin
  let amin = a265
end
echo "a0_065_db = $&a065"
echo "a0_165_db = $&a165"
echo "a0_265_db = $&a265"
echo "a0_min_db = $&amin"
.endc
.end
