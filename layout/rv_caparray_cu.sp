* rv_caparray_cu: each unit's capacitance from its bottom plate to B in the drawn (extracted) unit array, and B's
* own parasitic capacitance. Copy k drives U_k with AC 1 V and holds B, the other plates and VSS at 0 V: the
* current in VB_k is j w C_k, where C_k = Cu_k + the wiring between U_k and B. Copy XBB drives B with the rest at
* 0 V: C_B = all of B's capacitance less the 14 C_k. cu_spread_pct = (max - min) / mean of C_k: the systematic
* unit mismatch that the layout adds (the kit's random mismatch is 0.10 % a unit, 1 %/sqrt(100 um2)).
* Run by signoff/rv_caparray.toml (which supplies the cell, extracted, and the kit's models at each corner).
VA0 A0 0 DC 0 AC 1
VB0 B0 0 DC 0
X0 B0 A0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rv_caparray
VA1 A1 0 DC 0 AC 1
VB1 B1 0 DC 0
X1 B1 0 A1 0 0 0 0 0 0 0 0 0 0 0 0 0 rv_caparray
VA2 A2 0 DC 0 AC 1
VB2 B2 0 DC 0
X2 B2 0 0 A2 0 0 0 0 0 0 0 0 0 0 0 0 rv_caparray
VA3 A3 0 DC 0 AC 1
VB3 B3 0 DC 0
X3 B3 0 0 0 A3 0 0 0 0 0 0 0 0 0 0 0 rv_caparray
VA4 A4 0 DC 0 AC 1
VB4 B4 0 DC 0
X4 B4 0 0 0 0 A4 0 0 0 0 0 0 0 0 0 0 rv_caparray
VA5 A5 0 DC 0 AC 1
VB5 B5 0 DC 0
X5 B5 0 0 0 0 0 A5 0 0 0 0 0 0 0 0 0 rv_caparray
VA6 A6 0 DC 0 AC 1
VB6 B6 0 DC 0
X6 B6 0 0 0 0 0 0 A6 0 0 0 0 0 0 0 0 rv_caparray
VA7 A7 0 DC 0 AC 1
VB7 B7 0 DC 0
X7 B7 0 0 0 0 0 0 0 A7 0 0 0 0 0 0 0 rv_caparray
VA8 A8 0 DC 0 AC 1
VB8 B8 0 DC 0
X8 B8 0 0 0 0 0 0 0 0 A8 0 0 0 0 0 0 rv_caparray
VA9 A9 0 DC 0 AC 1
VB9 B9 0 DC 0
X9 B9 0 0 0 0 0 0 0 0 0 A9 0 0 0 0 0 rv_caparray
VA10 A10 0 DC 0 AC 1
VB10 B10 0 DC 0
X10 B10 0 0 0 0 0 0 0 0 0 0 A10 0 0 0 0 rv_caparray
VA11 A11 0 DC 0 AC 1
VB11 B11 0 DC 0
X11 B11 0 0 0 0 0 0 0 0 0 0 0 A11 0 0 0 rv_caparray
VA12 A12 0 DC 0 AC 1
VB12 B12 0 DC 0
X12 B12 0 0 0 0 0 0 0 0 0 0 0 0 A12 0 0 rv_caparray
VA13 A13 0 DC 0 AC 1
VB13 B13 0 DC 0
X13 B13 0 0 0 0 0 0 0 0 0 0 0 0 0 A13 0 rv_caparray
VBB BB 0 DC 0 AC 1
XBB BB 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rv_caparray
.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let cu0 = mag(i(vb0))/w*1e15
let cu1 = mag(i(vb1))/w*1e15
let cu2 = mag(i(vb2))/w*1e15
let cu3 = mag(i(vb3))/w*1e15
let cu4 = mag(i(vb4))/w*1e15
let cu5 = mag(i(vb5))/w*1e15
let cu6 = mag(i(vb6))/w*1e15
let cu7 = mag(i(vb7))/w*1e15
let cu8 = mag(i(vb8))/w*1e15
let cu9 = mag(i(vb9))/w*1e15
let cu10 = mag(i(vb10))/w*1e15
let cu11 = mag(i(vb11))/w*1e15
let cu12 = mag(i(vb12))/w*1e15
let cu13 = mag(i(vb13))/w*1e15
let cu = vector(14)
let cu[0] = cu0
let cu[1] = cu1
let cu[2] = cu2
let cu[3] = cu3
let cu[4] = cu4
let cu[5] = cu5
let cu[6] = cu6
let cu[7] = cu7
let cu[8] = cu8
let cu[9] = cu9
let cu[10] = cu10
let cu[11] = cu11
let cu[12] = cu12
let cu[13] = cu13
let cu_mean = mean(cu)
let cu_spread_pct = (vecmax(cu) - vecmin(cu))/cu_mean*100
let cb_par_ff = mag(i(vbb))/w*1e15 - 14*cu_mean
echo "cu0_ff = $&cu0"
echo "cu1_ff = $&cu1"
echo "cu2_ff = $&cu2"
echo "cu3_ff = $&cu3"
echo "cu4_ff = $&cu4"
echo "cu5_ff = $&cu5"
echo "cu6_ff = $&cu6"
echo "cu7_ff = $&cu7"
echo "cu8_ff = $&cu8"
echo "cu9_ff = $&cu9"
echo "cu10_ff = $&cu10"
echo "cu11_ff = $&cu11"
echo "cu12_ff = $&cu12"
echo "cu13_ff = $&cu13"
echo "cu_mean_ff = $&cu_mean"
echo "cu_spread_pct = $&cu_spread_pct"
echo "cb_par_ff = $&cb_par_ff"
.endc
.end
