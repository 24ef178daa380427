* rcf: the output RC filter's pole (design-review F10: 400 to 630 kHz over the corners) and its resistor's
VIN IN 0 DC 1.65 AC 1
XRCF IN AOUT 0 rv_rcf
CLOAD AOUT 0 1p
* the block alone, unloaded: the pole that the window of review F10 bounds
XRCU IN AU 0 rv_rcf
.control
set num_threads=1
ac dec 50 1k 100meg
meas ac f3db when vdb(aout)=-3.0103
meas ac f3u when vdb(au)=-3.0103
let pole_khz = f3u/1000
let pole_loaded_khz = f3db/1000
echo "pole_khz = $&pole_khz"
echo "pole_loaded_khz = $&pole_loaded_khz"
noise v(aout) vin dec 10 10 1k
setplot noise1
* frequency[20] is 1 kHz on this grid
let vn_nv = onoise_spectrum[20]*1e9
echo "vn_1khz_nv = $&vn_nv"
* R from the pole (C = 7 pF + the 1 pF load), for 4kTR in benches/rcf_post.py
setplot ac1
let r_ohm = 1/(2*pi*f3db*8p)
echo "r_est_ohm = $&r_ohm"
.endc
.end
