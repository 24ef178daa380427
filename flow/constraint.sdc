# rv_dwa in the stage: clk is CLK at fs = 2.8224 MHz, rising at the start of phase 2
current_design rv_dwa

set clk_period 354.308
create_clock -name clk -period $clk_period [get_ports clk]

# code and rst: launched by the same CLK edge from a register outside (the modulator): 10 % of the period at most,
# at once at least
set inputs [list [get_ports rst] [get_ports {code[*]}]]
set_input_delay -clock clk -max [expr {0.10 * $clk_period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs

# sel: the units' latches open at P2D (P2E about 12.8 ns and P2D about 18.5 ns after CLK rises at tt) and close as P2
# falls about T/2 later; sel must be settled 10 ns after CLK rises, before any latch opens, so each latch sees one value
set_output_delay -clock clk -max [expr {$clk_period - 10.0}] [get_ports {sel[*]}]
set_output_delay -clock clk -min 0 [get_ports {sel[*]}]
# load: one unit latch's input pair (sg13_hv gates) and its route into the array, estimated
set_load 0.03 [get_ports {sel[*]}]

# 5 % derate, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
