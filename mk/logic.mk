# mk/logic.mk: the logic, the modulator's code streams and their d_source files.
# Included from the top Makefile; all paths are relative to the project root ($(LOGIC_ROOT)).
#
#   make dwa         build/rv_dwa/rv_dwa.so: rtl/rv_dwa.sv in a shared library for ngspice's d_cosim
#                    (ngspice's vlnggen script runs Verilator); rebuilt only when the RTL changes
#   make dwa-bench   Verilator bench of rv_dwa against py/dwa_ref.py; prints `failures = N`,
#                    exits non-zero when N > 0 or when it cannot run
#   make dwa-reset   Icarus reset test of rv_dwa (rtl/tb_rv_dwa_reset.sv); prints `failures = N`,
#                    exits non-zero when N > 0 or when it cannot run
#   make flow        rv_dwa through the kit's OpenROAD-flow-scripts flow (flow/run_flow.sh) in build/flow;
#                    prints setup_slack_ns, hold_slack_ns and route_violations
#   make cases       build/cases/*.dsrc for every tests/cases/*.codes, and build/cases/static_K.dsrc
#                    for K = 0..14 ($(STATIC_PERIODS) periods each), for benches/dwa.inc
#   make codes       regenerate tests/cases/*.codes from py/modulator.py (they are kept in git)
#   make logic-test  pytest on the tests of py/dwa_ref, modulator, dsrc, rvmeas, wrdata
#
# No -march=native anywhere: the libraries and the bench must run on any x86-64 machine.

LOGIC_ROOT := $(patsubst %/,%,$(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..))
PYTHON ?= python3
STATIC_PERIODS ?= 24

DWA_RTL      := $(LOGIC_ROOT)/rtl/rv_dwa.sv $(LOGIC_ROOT)/rtl/rv_dwa_cosim.sv
DWA_DIR      := $(LOGIC_ROOT)/build/rv_dwa
DWA_SO       := $(DWA_DIR)/rv_dwa.so
DWA_BENCH_DIR := $(LOGIC_ROOT)/build/rv_dwa_bench
# the RTL that dwa-bench and dwa-reset test (a test may name a patched copy)
DWA_BENCH_RTL := $(LOGIC_ROOT)/rtl/rv_dwa.sv
DWA_RESET_DIR := $(LOGIC_ROOT)/build/rv_dwa_reset
IVERILOG     ?= iverilog
VVP          ?= vvp
CASES_DIR    := $(LOGIC_ROOT)/build/cases
CODE_FILES   := $(wildcard $(LOGIC_ROOT)/tests/cases/*.codes)
CASE_DSRC    := $(patsubst $(LOGIC_ROOT)/tests/cases/%.codes,$(CASES_DIR)/%.dsrc,$(CODE_FILES))
STATIC_DSRC  := $(foreach k,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14,$(CASES_DIR)/static_$(k).dsrc)

.PHONY: dwa dwa-bench dwa-reset flow cases codes logic-test logic-tools

logic-tools:
	@command -v verilator >/dev/null 2>&1 || { echo "mk/logic.mk: verilator not found on PATH" >&2; exit 1; }
	@command -v ngspice >/dev/null 2>&1 || { echo "mk/logic.mk: ngspice not found on PATH" >&2; exit 1; }

dwa: logic-tools $(DWA_SO)

# vlnggen names its output after a .v source; with .sv sources it writes ".so" in the working
# directory, which is renamed here. A failed Verilator run leaves no .so, and the recipe fails.
$(DWA_SO): $(DWA_RTL)
	@command -v verilator >/dev/null 2>&1 || { echo "mk/logic.mk: verilator not found on PATH" >&2; exit 1; }
	@command -v ngspice >/dev/null 2>&1 || { echo "mk/logic.mk: ngspice not found on PATH" >&2; exit 1; }
	rm -rf $(DWA_DIR)
	mkdir -p $(DWA_DIR)
	cd $(DWA_DIR) && ngspice vlnggen -- --top-module rv_dwa_cosim -Wall $(DWA_RTL) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log >&2; echo "mk/logic.mk: vlnggen failed" >&2; exit 1; }
	@test -s $(DWA_DIR)/.so || { cat $(DWA_DIR)/vlnggen.log >&2; echo "mk/logic.mk: vlnggen made no shared library" >&2; exit 1; }
	mv $(DWA_DIR)/.so $@

dwa-bench: logic-tools
	rm -rf $(DWA_BENCH_DIR)
	mkdir -p $(DWA_BENCH_DIR)
	$(PYTHON) $(LOGIC_ROOT)/py/dwa_ref.py --vectors $(DWA_BENCH_DIR)/vectors.txt --seed 5 --random 5000
	verilator --cc --exe --build -Wall --top-module rv_dwa --Mdir $(DWA_BENCH_DIR)/obj \
	  -o $(DWA_BENCH_DIR)/tb_rv_dwa $(DWA_BENCH_RTL) $(LOGIC_ROOT)/rtl/tb_rv_dwa.cpp \
	  > $(DWA_BENCH_DIR)/build.log 2>&1 || { cat $(DWA_BENCH_DIR)/build.log >&2; echo "mk/logic.mk: bench build failed" >&2; exit 1; }
	@# a bench that ran prints `failures = N` and exits 0 or 1 (N > 0): both are a figure for signoff, whose row judges
	@# N; exit 2 (no vectors) or no such line is a bench that could not run, and fails here
	rc=0; $(DWA_BENCH_DIR)/tb_rv_dwa $(DWA_BENCH_DIR)/vectors.txt > $(DWA_BENCH_DIR)/run.log 2>&1 || rc=$$?; \
	  cat $(DWA_BENCH_DIR)/run.log; test $$(grep -Ec '^failures = [0-9]+$$' $(DWA_BENCH_DIR)/run.log) -eq 1 -a $$rc -le 1 \
	  || { echo "mk/logic.mk: the DWA bench did not run (exit $$rc)" >&2; exit 1; }

# vvp ends with $$fatal (exit 1) when N > 0, a figure for signoff, whose row judges N; a run that prints no single
# `failures =` line, or any other exit, could not run and fails
dwa-reset:
	@command -v $(IVERILOG) >/dev/null 2>&1 || { echo "mk/logic.mk: $(IVERILOG) (Icarus Verilog) not found on PATH" >&2; exit 1; }
	@command -v $(VVP) >/dev/null 2>&1 || { echo "mk/logic.mk: $(VVP) (Icarus Verilog) not found on PATH" >&2; exit 1; }
	rm -rf $(DWA_RESET_DIR)
	mkdir -p $(DWA_RESET_DIR)
	$(IVERILOG) -g2012 -o $(DWA_RESET_DIR)/tb_rv_dwa_reset.vvp $(DWA_BENCH_RTL) $(LOGIC_ROOT)/rtl/tb_rv_dwa_reset.sv \
	  > $(DWA_RESET_DIR)/build.log 2>&1 || { cat $(DWA_RESET_DIR)/build.log >&2; echo "mk/logic.mk: reset test build failed" >&2; exit 1; }
	rc=0; $(VVP) -n $(DWA_RESET_DIR)/tb_rv_dwa_reset.vvp > $(DWA_RESET_DIR)/run.log 2>&1 || rc=$$?; \
	  cat $(DWA_RESET_DIR)/run.log; test $$(grep -Ec '^failures = [0-9]+$$' $(DWA_RESET_DIR)/run.log) -eq 1 -a $$rc -le 1 \
	  || { echo "mk/logic.mk: the reset test did not run (exit $$rc)" >&2; exit 1; }

# flow/run_flow.sh checks its tools and reads the flow's reports; it fails when one is missing or unparsed
flow:
	$(LOGIC_ROOT)/flow/run_flow.sh

cases: $(CASE_DSRC) $(STATIC_DSRC)
	@test -n "$(CASE_DSRC)" || { echo "mk/logic.mk: no tests/cases/*.codes" >&2; exit 1; }

$(CASES_DIR)/%.dsrc: $(LOGIC_ROOT)/tests/cases/%.codes $(LOGIC_ROOT)/py/dsrc.py
	@mkdir -p $(CASES_DIR)
	$(PYTHON) $(LOGIC_ROOT)/py/dsrc.py $< $@

$(CASES_DIR)/static_%.dsrc: $(LOGIC_ROOT)/py/dsrc.py
	@mkdir -p $(CASES_DIR)
	$(PYTHON) $(LOGIC_ROOT)/py/dsrc.py --static $* --periods $(STATIC_PERIODS) $@

codes:
	$(PYTHON) $(LOGIC_ROOT)/py/modulator.py cases --outdir $(LOGIC_ROOT)/tests/cases

logic-test:
	cd $(LOGIC_ROOT) && $(PYTHON) -m pytest -q tests/test_dwa_ref.py tests/test_modulator.py \
	  tests/test_dsrc.py tests/test_rvmeas.py tests/test_wrdata.py
