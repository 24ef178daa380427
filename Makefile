# Ramvox: the reconstruction stage of an audio delta-sigma DAC on IHP SG13G2.
#
#   make run    build the logic and the bench stimuli, simulate the stage's benches at typical (tt) and
#               print the table that signoff writes (spec/table.md)
#   make test   known-answer tests, the logic's bench, the whole sign-off (`signoff run`) and the pending list
#
# Other targets: dwa, dwa-bench, cases (mk/logic.mk); gmid (mk/gmid.mk); stim (held-phase settle stimulus and
# the stage transients' time-step grid).

SHELL := /bin/bash
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG := signoff/ramvox.toml
# the benches that `make run` simulates at tt (every row's bench but the ff_cold-only stress benches)
RUN_BENCHES ?= settle ron pm noise idd levels tone hold startup clk ota rcf dwa

include mk/logic.mk
include mk/gmid.mk

.PHONY: all run test pytest stim signoff pending clean tools

all: dwa cases stim

tools:
	@for t in ngspice verilator signoff $(PYTHON); do command -v $$t >/dev/null 2>&1 || \
	  { echo "make: $$t not found on PATH (the project needs it; see README.md)" >&2; exit 1; }; done

stim: build/cases/settle.dsrc build/cases/settle_clk.inc build/cases/tgrid.inc

build/cases/tgrid.inc: py/tgrid.py
	$(PYTHON) py/tgrid.py $@

build/cases/settle.dsrc build/cases/settle_clk.inc &: tests/cases/settle_step.codes py/stim.py py/dsrc.py py/tgrid.py
	$(PYTHON) py/stim.py tests/cases/settle_step.codes build/cases/settle --hold 2e-6

run: tools all
	signoff sim $(CONFIG) $(RUN_BENCHES) --corner tt -j $(JOBS) --out build/signoff/run
	@echo "== the table signoff wrote (build/signoff/run/spec/table.md)"
	cat build/signoff/run/spec/table.md

pytest:
	$(PYTHON) -m pytest -q tests

test: tools pytest dwa-bench all
	@echo "== pending (signoff/pending): what is not met or not built yet"
	@cat signoff/pending
	@echo "== signoff run $(CONFIG) (its last line is the verdict; only SIGNOFF PASS is signed off)"
	set -o pipefail; signoff run $(CONFIG) -j $(JOBS) 2>&1 | tee build/signoff-run.log

clean:
	rm -rf build
