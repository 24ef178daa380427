# Ramvox: the reconstruction stage of an audio delta-sigma DAC on IHP SG13G2.
#
#   make run    build the logic and the bench stimuli, simulate the stage's benches at typical (tt) and
#               print the table that signoff writes (spec/table.md)
#   make test   known-answer tests, the logic's benches, the whole sign-off (`signoff run`) and the pending list
#
# Other targets: dwa, dwa-bench, dwa-reset, flow, cases (mk/logic.mk); gmid (mk/gmid.mk); model-test, model-sweep
# (the real-number model, mk/model.mk, doc/model.md); stim (held-phase settle stimulus and
# the stage transients' time-step grid); crossings (each block's shortest bench at the crossings of the
# ranges, signoff/crossings.toml, outside CI; record in doc/crossings.md); isonmos (review R6: one isolated-p-well
# NMOS drawn alone and judged by the kit's KLayout LVS, outside CI); caparray (the unit-capacitor array drawn,
# judged by signoff/rv_caparray.toml; make test runs it) and caparray-png (its picture doc/rv_caparray.png); bsw
# (the bootstrapped switch drawn, judged by the kit's KLayout DRC and LVS and by signoff/rv_bsw.toml; make test runs
# it) and bsw-png (doc/rv_bsw.png); flow-png (doc/rv_dwa_layout.png, after make flow); levels-accuracy (the levels bench's simulator control against reltol 1e-5 on a
# short deck at tt, review R14, signoff/levels_accuracy.toml, outside CI; record in doc/levels_accuracy.md); tone-model
# (the stage against the model on 400 codes of the -1 dBFS tone at tt, signoff/tone_model.toml, outside CI; record in
# doc/tone_model.md); model-char (the real-number model's characterisation at the four corners, model/char/, through
# signoff/model_char.toml, outside CI); datasheet (doc/datasheet.md and its plots from a sign-off run, mk/datasheet.mk, outside CI: needs
# matplotlib).
# make run and make test first build rv_bsw's extracted netlist, which every bench simulates.

SHELL := /bin/bash
PYTHON ?= python3
# the layout scripts draw with gdstk under $(PYTHON); the kit's PCells are made one at a time by $(PYTHON_EXE), the
# Python with KLayout's module (layout/kitcell.py), which also runs the kit's KLayout decks and the pictures
PYTHON_EXE ?= python3
export PYTHON_EXE
JOBS ?= $(shell nproc)
CONFIG := signoff/ramvox.toml
KIT_KL := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
# rv_bsw's extracted netlist with its isolbox, which ramvox.toml simulates (the bsw part below), and the kit's LVS
BSW_EXT := build/layout/rv_bsw_ext.spice
KIT_LVS_BSW := build/layout/kit_lvs_bsw/rv_bsw_extracted.cir
# the benches that `make run` simulates at tt (every row's bench but the ff_cold-only stress benches)
RUN_BENCHES ?= settle ron pm noise idd levels model tone hold startup clk ota rcf dwa dwa_reset

include mk/logic.mk
include mk/gmid.mk
include mk/model.mk
include mk/datasheet.mk

.PHONY: all run test drawn-cells pytest stim signoff pending clean tools crossings isonmos caparray caparray-png bsw bsw-png levels-accuracy flow-png tone-model model-char

all: dwa cases stim

tools:
	@for t in ngspice verilator signoff iverilog vvp yosys openroad $(PYTHON); do command -v $$t >/dev/null 2>&1 || \
	  { echo "make: $$t not found on PATH (the project needs it; see README.md)" >&2; exit 1; }; done

stim: build/cases/settle.dsrc build/cases/settle_clk.inc build/cases/tgrid.inc

build/cases/tgrid.inc: py/tgrid.py
	$(PYTHON) py/tgrid.py $@

build/cases/settle.dsrc build/cases/settle_clk.inc &: tests/cases/settle_step.codes py/stim.py py/dsrc.py py/tgrid.py
	$(PYTHON) py/stim.py tests/cases/settle_step.codes build/cases/settle --hold 2e-6

run: tools all build/layout/rv_caparray.gds $(BSW_EXT)
	signoff sim $(CONFIG) $(RUN_BENCHES) --corner tt -j $(JOBS) --out build/signoff/run
	@echo "== the table signoff wrote (build/signoff/run/spec/table.md)"
	cat build/signoff/run/spec/table.md

crossings: tools all build/layout/rv_caparray.gds $(BSW_EXT)
	$(PYTHON) py/crossings.py --together --jobs 2

levels-accuracy: tools all build/layout/rv_caparray.gds $(BSW_EXT)
	$(PYTHON) py/levels_accuracy.py record --corner tt

tone-model: tools all build/layout/rv_caparray.gds $(BSW_EXT)
	$(PYTHON) py/tone_model.py record --corner tt

# the real-number model's characterisation at the four corners (model/char/CORNER.json; row model_char holds it to a
# fresh run): after any change to the core's circuit
model-char: tools all build/layout/rv_caparray.gds $(BSW_EXT)
	$(PYTHON) py/model_char.py record

isonmos: tools
	mkdir -p build/layout
	$(PYTHON) layout/rv_isonmos.py build/layout/rv_isonmos.gds
	@echo "== the kit's KLayout LVS of the same cell (the stand-in: signoff cannot compare isolbox)"
	$(PYTHON_EXE) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/layout/rv_isonmos.gds \
	  --netlist=layout/rv_isonmos_kit.cdl --topcell=rv_isonmos --run_dir=build/layout/kit_lvs --ignore_top_ports_mismatch \
	  > build/layout/kit_lvs.log 2>&1 || { tail -20 build/layout/kit_lvs.log; exit 1; }
	grep -q 'Netlists match' build/layout/kit_lvs.log

# rv_bsw drawn (layout/rv_bsw.py). Signoff's LVS can't compare its isolbox (R6), so the kit's KLayout LVS against
# layout/rv_bsw_kit.cdl stands in ('Netlists match'; run_lvs.py exits 0 either way); signoff's extraction takes the
# netlist that layout/bsw_extracted.py makes: Magic's extraction against spice/rv_bsw.sp without XISO, plus the
# XISO line, whose l and w it checks against the isolated p-well that the kit's LVS extracts

build/layout/rv_bsw.gds: layout/rv_bsw.py layout/kitcell.py
	mkdir -p build/layout
	$(PYTHON) layout/rv_bsw.py $@

$(KIT_LVS_BSW): build/layout/rv_bsw.gds layout/rv_bsw_kit.cdl
	@echo "== the kit's KLayout LVS of rv_bsw against layout/rv_bsw_kit.cdl (build/layout/kit_lvs_bsw.log)"
	rm -rf build/layout/kit_lvs_bsw
	$(PYTHON_EXE) $(KIT_KL)/lvs/run_lvs.py --layout=build/layout/rv_bsw.gds --netlist=layout/rv_bsw_kit.cdl --topcell=rv_bsw \
	  --run_dir=build/layout/kit_lvs_bsw > build/layout/kit_lvs_bsw.log 2>&1 || { tail -20 build/layout/kit_lvs_bsw.log; exit 1; }
	grep -q 'Congratulations! Netlists match' build/layout/kit_lvs_bsw.log || \
	  { tail -20 build/layout/kit_lvs_bsw.log; rm -f $@; exit 1; }
	@echo "kit LVS: netlists match"

$(BSW_EXT): build/layout/rv_bsw.gds $(KIT_LVS_BSW) spice/rv_bsw.sp layout/bsw_extracted.py layout/rv_bsw_extract.toml
	$(PYTHON) layout/bsw_extracted.py noiso spice/rv_bsw.sp build/layout/rv_bsw_noiso.sp
	signoff extract layout/rv_bsw_extract.toml rv_bsw
	$(PYTHON) layout/bsw_extracted.py merge spice/rv_bsw.sp build/extracted/rv_bsw.spice $(KIT_LVS_BSW) $@

# the kit's KLayout DRC (main and maximal rule sets; density is a finished tile's, antennas aside) with no violation,
# then signoff/rv_bsw.toml: its DRC, its extraction (the netlist above) and its row; its LVS fails on the isolbox
bsw: tools $(BSW_EXT)
	@echo "== the kit's KLayout DRC of rv_bsw (build/layout/kit_drc_bsw.log)"
	rm -rf build/layout/kit_drc_bsw
	$(PYTHON_EXE) $(KIT_KL)/drc/run_drc.py --path=build/layout/rv_bsw.gds --topcell=rv_bsw --run_dir=build/layout/kit_drc_bsw \
	  --mp=1 --no_density > build/layout/kit_drc_bsw.log 2>&1 || { grep -E 'error\(s\)' build/layout/kit_drc_bsw.log | \
	  grep -v ': 0 error'; tail -3 build/layout/kit_drc_bsw.log; exit 1; }
	@echo "kit DRC: $$(grep -o '<item>' build/layout/kit_drc_bsw/rv_bsw_rv_bsw_full.lyrdb | wc -l) violations"
	@echo "== signoff run signoff/rv_bsw.toml (its LVS can't compare the isolbox: signoff/pending rv_bsw:lvs)"
	signoff run signoff/rv_bsw.toml

bsw-png: build/layout/rv_bsw.gds
	$(PYTHON_EXE) layout/rv_bsw_png.py build/layout/rv_bsw.gds doc/rv_bsw.png

build/layout/rv_caparray.gds: layout/rv_caparray.py layout/kitcell.py
	mkdir -p build/layout
	$(PYTHON) layout/rv_caparray.py $@

caparray: tools build/layout/rv_caparray.gds
	signoff run signoff/rv_caparray.toml

# the picture of rv_dwa's routed layout (doc/rv_dwa_layout.png) from the GDS that make flow leaves
flow-png:
	$(PYTHON_EXE) layout/rv_dwa_png.py build/flow/results/ihp-sg13g2/rv_dwa/base/6_final.gds doc/rv_dwa_layout.png

caparray-png: build/layout/rv_caparray.gds
	$(PYTHON_EXE) layout/rv_caparray_png.py $< doc/rv_caparray.png

pytest:
	$(PYTHON) -m pytest -q tests

# the checks before the sign-off share no files once `all` has built the logic and the stimuli, so they run side by
# side; the two drawn cells one after the other, since the kit's PCell library writes and removes one fixed file in
# /tmp while it loads (two at once failed in CI, 2026-12-23)
test: tools all
	$(MAKE) --no-print-directory -j 4 --output-sync=target pytest dwa-bench dwa-reset drawn-cells
	@echo "== pending (signoff/pending): what is not met or not built yet"
	@cat signoff/pending
	@echo "== signoff run $(CONFIG) (its last line is the verdict; only SIGNOFF PASS is signed off)"
	set -o pipefail; signoff run $(CONFIG) -j $(JOBS) 2>&1 | tee build/signoff-run.log

drawn-cells:
	$(MAKE) --no-print-directory caparray
	$(MAKE) --no-print-directory bsw

clean:
	rm -rf build
