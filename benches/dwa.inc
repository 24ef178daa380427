* benches/dwa.inc: rv_dwa (rtl/rv_dwa.sv) in ngspice through XSPICE d_cosim and Verilator.
*
* Usage in a deck (the library comes from `make dwa`, the code files from `make cases`):
*
*   .include $ROOT/benches/dwa.inc
*   .model rv_dwa_cosim d_cosim simulation="$ROOT/build/rv_dwa/rv_dwa.so" delay=1n
*   acode [C3 C2 C1 C0] rv_dwa_code
*   .model rv_dwa_code d_source(input_file="$ROOT/build/cases/tone_m1dbfs_1k_short.dsrc")
*   XDWA CLK RST C3 C2 C1 C0 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 VDDD rv_dwa_ms
*
* The two .model lines stay in the deck because signoff replaces $ROOT in the deck's own text only
* (the deck runs in its own folder under build/signoff/, so relative paths do not reach the project).
* Model names are fixed: rv_dwa_cosim (the d_cosim library) and any name for the d_source.
*
* Ports of rv_dwa_ms:
*   CLK, RST   analog inputs, 0 / {vddd} (1.2 V domain), from the bench's sources; read by adc_bridges
*              at {vddd}/2 with 50 ps delay. Only one instance per deck: the d_cosim library keeps its
*              previous outputs in a static table.
*   C3..C0     digital (event) nets of the code, MSB first, driven by the deck's d_source.
*   D0..D13    analog outputs sel[0..13], 0 / VDDD: dac_bridges with 1 ns edges, each into the kit's
*              sg13g2_buf_2 on VDDD (review R8: a real 1.2 V driver, its current in VDDD's).
*   VDDD       the 1.2 V logic supply of the drivers.
* Digital inside: rv_dwa_ms.clk_d, .rst_d, .s0 .. .s13.
* Timing: rv_dwa registers on the CLK rising edge (crossing {vddd}/2); D[i] starts moving 50 ps
* (adc_bridge) + the d_cosim delay (1 ns above, a pessimistic clock-to-Q) after that crossing.
*
* Timing convention of the benches (py/dsrc.py writes the d_source files to it):
*   .param T = {1/2.8224e6}      (354.308 ns)
*   VCLK CLK 0 PULSE(0 {vddd} {T/2} 0.2n 0.2n {T/2-0.2n} {T})   low in phi1, rising at nT + T/2 (phi2)
*   VRST RST 0 PWL(0 {vddd} {4*T} {vddd} {4*T+0.2n} 0)         high for 4 periods (4 rising edges)
*   code: 7 until 4T, then k[n] from (4+n)T to (5+n)T (changes at the falling CLK edge); sampled at
*   (4+n)T + T/2; sel = k[n]'s thermometer from (4+n)T + T/2 + delays to one period later.
*   After the last code of a stream the last code stays.
*   Code files: $ROOT/build/cases/NAME.dsrc for tests/cases/NAME.codes, and
*   $ROOT/build/cases/static_K.dsrc (K = 0..14, 24 periods of code K) for static levels.
.subckt rv_dwa_ms CLK RST C3 C2 C1 C0 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 VDDD
* analog CLK and RST into the digital domain (threshold at half the logic supply)
abrin [CLK RST] [clk_d rst_d] rv_dwa_in
.model rv_dwa_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p)
* the DWA: din = {rst, clk, code[3:0]}, dout = sel[13:0], both listed MSB first
adwa [rst_d clk_d C3 C2 C1 C0] [s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0] rv_dwa_cosim
* sel to analog 0 / vddd nets
abrout [s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13]
+ [Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13] rv_dwa_out
.model rv_dwa_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)
* sel drivers: the kit's buf_2 on VDDD, the drive of a flip-flop's output (review R8)
XQ0 D0 Q0 VDDD 0 sg13g2_buf_2
XQ1 D1 Q1 VDDD 0 sg13g2_buf_2
XQ2 D2 Q2 VDDD 0 sg13g2_buf_2
XQ3 D3 Q3 VDDD 0 sg13g2_buf_2
XQ4 D4 Q4 VDDD 0 sg13g2_buf_2
XQ5 D5 Q5 VDDD 0 sg13g2_buf_2
XQ6 D6 Q6 VDDD 0 sg13g2_buf_2
XQ7 D7 Q7 VDDD 0 sg13g2_buf_2
XQ8 D8 Q8 VDDD 0 sg13g2_buf_2
XQ9 D9 Q9 VDDD 0 sg13g2_buf_2
XQ10 D10 Q10 VDDD 0 sg13g2_buf_2
XQ11 D11 Q11 VDDD 0 sg13g2_buf_2
XQ12 D12 Q12 VDDD 0 sg13g2_buf_2
XQ13 D13 Q13 VDDD 0 sg13g2_buf_2
.ends rv_dwa_ms
