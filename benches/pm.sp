* pm: the op-amp's loop phase margin with its real load, in the phi1 (sample) and phi2 (transfer) switch states
.param T = {1/2.8224e6}
.param vo = 1.65
VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
VHI HI 0 {vdd}
VRP VREFP 0 2.65
VRN VREFN 0 0.65
VCM VCMI 0 1.1
* code 7: units 0..6 on VREFP in phi1
VDH DH 0 {vddd}
.include $ROOT/spice/ramvox.sp
* ports: VDD VDDD VSS IBIAS VCMI VREFP VREFN A B X BUSP BUSN P1E P1EB P1 P1B P2E P2EB P2 P2B RSTH D0..D13 AOUT
* ---------- phi1 (P1E, P1 high), V and I copies ----------
IB1V VDD IB1V 10u
X1V VDD VDDD 0 IB1V VCMI VREFP VREFN A1V B1V X1V BP1V BN1V HI 0 HI 0 0 HI 0 HI 0
+ DH DH DH DH DH DH DH 0 0 0 0 0 0 0 AO1V ramvox_core
V1V B1V A1V DC 0 AC 1
I1V 0 B1V DC 0 AC 0
L1V B1V M1V 1G
VO1V M1V X1V DC {vo - 1.1}
CL1V AO1V 0 1p
IB1I VDD IB1I 10u
X1I VDD VDDD 0 IB1I VCMI VREFP VREFN A1I B1I X1I BP1I BN1I HI 0 HI 0 0 HI 0 HI 0
+ DH DH DH DH DH DH DH 0 0 0 0 0 0 0 AO1I ramvox_core
V1I B1I A1I DC 0 AC 0
I1I 0 B1I DC 0 AC 1
L1I B1I M1I 1G
VO1I M1I X1I DC {vo - 1.1}
CL1I AO1I 0 1p
* ---------- phi2 (P2E, P2 high), V and I copies; boosted gates held ----------
IB2V VDD IB2V 10u
X2V VDD VDDD 0 IB2V VCMI VREFP VREFN A2V B2V X2V BP2V BN2V 0 HI 0 HI HI 0 HI 0 0
+ DH DH DH DH DH DH DH 0 0 0 0 0 0 0 AO2V ramvox_core
V2V B2V A2V DC 0 AC 1
I2V 0 B2V DC 0 AC 0
L2V B2V M2V 1G
VO2V M2V X2V DC {vo - 1.1}
CL2V AO2V 0 1p
VGP2V x2v.xbsp.g B2V DC 0
VGN2V x2v.xbsn.g BN2V DC 0
IB2I VDD IB2I 10u
X2I VDD VDDD 0 IB2I VCMI VREFP VREFN A2I B2I X2I BP2I BN2I 0 HI 0 HI HI 0 HI 0 0
+ DH DH DH DH DH DH DH 0 0 0 0 0 0 0 AO2I ramvox_core
V2I B2I A2I DC 0 AC 0
I2I 0 B2I DC 0 AC 1
L2I B2I M2I 1G
VO2I M2I X2I DC {vo - 1.1}
CL2I AO2I 0 1p
VGP2I x2i.xbsp.g B2I DC 0
VGN2I x2i.xbsn.g BN2I DC 0
* ---------- the boost: a clocked rv_bsw at 1.65 V (as in ron.sp), and its DC copy with the gate held ----------
VFIN FIN 0 {vo}
VFEN FEN 0 PULSE(0 {vdd} {T/2+2n} 0.3n 0.3n {T/2-4.6n} {T})
VFENB FENB 0 PULSE({vdd} 0 {T/2+2n} 0.3n 0.3n {T/2-4.6n} {T})
XFX VDD 0 FIN FOUT FEN FENB rv_bsw
CFX FOUT 0 1.2p
IFX 0 FOUT 50u
* the bus is at VREFP at each turn-on, as S_P leaves it in the stage: S_P of rv_array's size (W/L = 40), its
* gate low in the first half period (the phi1 of this probe)
VFPB FPB 0 PULSE({vdd} 0 2n 0.3n 0.3n {T/2-4.6n} {T})
XSFX FOUT FPB VREFP VDD sg13_hv_pmos w=20u l=0.5u ng=4 m=1
VDIN DIN 0 {vo}
XDC VDD 0 DIN DOUT HI 0 rv_bsw
IDC 0 DOUT 50u
VGDC xdc.g DIN DC 0
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
* ---- the boost and Ron of the clocked switch, mid-phase of the third period ----
* the 1 GH DC paths only trouble the transient (the copies stay still in it): 1 mH there, 1 GH again after
foreach l l1v l1i l2v l2i
  alter $l = 1m
end
tran 1n 1u
foreach l l1v l1i l2v l2i
  alter $l = 1G
end
meas tran vgx find v(xfx.g) at=0.9658u
meas tran vfout find v(fout) at=0.9658u
let vbst = vgx - 1.65
let ront = (vfout - 1.65)/50u
set vbst_s = $&vbst
set ront_s = $&ront
alter vgp2v dc = $vbst_s
alter vgn2v dc = $vbst_s
alter vgp2i dc = $vbst_s
alter vgn2i dc = $vbst_s
alter vgdc dc = $vbst_s
op
let ron_tran = $ront_s
let ron_dc = (v(dout) - v(din))/50u
echo "boost_v = $vbst_s"
let ronerr = abs(ron_dc/ron_tran - 1)
echo "ron_tran_ohm = $&ron_tran"
echo "ron_dc_ohm = $&ron_dc"
let bad = 0
if ronerr > 0.05
  echo "Error: the held gate gives Ron $&ron_dc Ohm against $&ron_tran Ohm clocked"
  let bad = 1
end
* ---- operating point (F3): X at VCMI, OUT at vo, devices saturated ----
foreach c 1v 1i 2v 2i
  let dx = v(x{$c}) - 1.1
  let db = v(b{$c}) - 1.65
  if abs(dx) > 0.01 | abs(db) > 0.01
    echo "Error: copy $c is off its operating point: X $&dx V, OUT $&db V"
    let bad = 1
  end
end
let mmin = 10
set mdev = none
foreach c 1v 2v
  foreach d m3c m4c m3 m4 m7
    let m = abs(@n.x{$c}.xota.x{$d}.nsg13_hv_nmos[vds]) - abs(@n.x{$c}.xota.x{$d}.nsg13_hv_nmos[vdss])
    if m < mmin
      let mmin = m
      set mdev = "x{$c}.xota.{$d}"
    end
  end
  foreach d m0 m0c m1 m2 m8
    let m = abs(@n.x{$c}.xota.x{$d}.nsg13_hv_pmos[vds]) - abs(@n.x{$c}.xota.x{$d}.nsg13_hv_pmos[vdss])
    if m < mmin
      let mmin = m
      set mdev = "x{$c}.xota.{$d}"
    end
  end
end
echo "smallest Vds - Vdsat: $mdev $&mmin V"
if mmin < 0.05
  echo "Error: an op-amp device is within 50 mV of Vdsat ($mdev)"
  let bad = 1
end
if bad > 0
  echo "Error: operating point check failed; no figures measured"
  quit 1
end
echo "op_vdsat_margin_v = $&mmin"
* ---- loop gain ----
ac dec 40 10 1e9
let tv2 = -v(a2v)/v(b2v)
let ti2 = i(v2i)/(1 - i(v2i))
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tv1 = -v(a1v)/v(b1v)
let ti1 = i(v1i)/(1 - i(v1i))
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
set wr_singlescale
set wr_vecnames
wrdata pm.dat t1 t2
.endc
.end
