* model_caps: the drawn units' capacitance to B with the seed's mismatch, B's own load, and copies of CH and Cc
* every pin driven: the unit under test at 1 V AC, the rest at AC ground
VB B 0 DC 1.1 AC 0
VU0 U0 0 DC 0.65 AC 0
VU1 U1 0 DC 0.65 AC 0
VU2 U2 0 DC 0.65 AC 0
VU3 U3 0 DC 0.65 AC 0
VU4 U4 0 DC 0.65 AC 0
VU5 U5 0 DC 0.65 AC 0
VU6 U6 0 DC 0.65 AC 0
VU7 U7 0 DC 0.65 AC 0
VU8 U8 0 DC 0.65 AC 0
VU9 U9 0 DC 0.65 AC 0
VU10 U10 0 DC 0.65 AC 0
VU11 U11 0 DC 0.65 AC 0
VU12 U12 0 DC 0.65 AC 0
VU13 U13 0 DC 0.65 AC 0
XCAP B U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 0 rv_caparray
* CH and Cc: the kit's cap_cmim at the schematic's sizes (model_sizes.inc, from the netlist)
VCH CHT 0 DC 1.1 AC 1
XCH CHT 0 cap_cmim w={ch_w} l={ch_l} m=1
VCC CCT 0 DC 1.1 AC 1
XCC CCT 0 cap_cmim w={cc_w} l={cc_l} m=1
* the output filter with the benches' 1 pF on AOUT: its resistance (AOUT held) and its loaded pole
VRI RI 0 DC 1.65 AC 1
XRCA RI RO 0 rv_rcf
VRO RO 0 DC 1.65
VFI FI 0 DC 1.65 AC 1
XRCF FI AOUT 0 rv_rcf
CLOAD AOUT 0 1p
.option rshunt=1e12
.control
set num_threads=1
let w = 2*pi*1e6
ac lin 1 1e6 1e6
let ch_f = -imag(i(vch))/w
let cc_f = -imag(i(vcc))/w
echo "VAL ch_f $&ch_f"
echo "VAL cc_f $&cc_f"
alter vb ac = 1
ac lin 1 1e6 1e6
let cbt_f = -imag(i(vb))/w
echo "VAL cbt_f $&cbt_f"
alter vb ac = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  alter vu$k ac = 1
  ac lin 1 1e6 1e6
  let cu_f = imag(i(vb))/w
  echo "VAL cu_f_$k $&cu_f"
  alter vu$k ac = 0
end
ac lin 1 1 1
let rcf_r_ohm = 1/real(i(vro))
echo "VAL rcf_r_ohm $&rcf_r_ohm"
ac dec 100 10k 100meg
meas ac rcf_pole_hz when vdb(aout)=-3.0103
echo "VAL rcf_pole_hz $&rcf_pole_hz"
.endc
.end
