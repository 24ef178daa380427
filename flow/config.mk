# rv_dwa through the kit's stock OpenROAD-flow-scripts flow on ihp-sg13g2 (flow/run_flow.sh runs it)
export DESIGN_NAME     = rv_dwa
export DESIGN_NICKNAME = rv_dwa
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(RAMVOX_ROOT)/rtl/rv_dwa.sv
export SDC_FILE      = $(RAMVOX_ROOT)/flow/constraint.sdc

# both Liberty corners in every step: the flow repairs setup at slow and hold at fast
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# 18 registers and about 250 cells: a small core, moderately filled
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# hold repaired to 0.1 ns beyond zero
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# tracks on the cells' grid (0.48 in x, 0.42 in y on Metal1 to Metal5) and a routing layer adjustment of 0.3
export MAKE_TRACKS   = $(RAMVOX_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(RAMVOX_ROOT)/flow/fastroute.tcl

# reports for flow/run_flow.sh: unrouted nets after detailed routing, each corner's worst slacks after the final report
export POST_DETAIL_ROUTE_TCL = $(RAMVOX_ROOT)/flow/post_route.tcl
export POST_FINAL_REPORT_TCL = $(RAMVOX_ROOT)/flow/post_report.tcl
