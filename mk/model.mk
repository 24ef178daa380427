# mk/model.mk: the real-number model of the stage (model/rv_model.sv, Icarus Verilog) and its runner py/model_run.py.
# Included from the top Makefile.
#
#   make model-test                  pytest of the model's and the SNDR measurement's known-answer tests
#   make model-sweep PARAMS=FILE     SNDR of AOUT against amplitude (-90..0 dBFS in 10 dB steps and -1 dBFS, the
#                                    modulator's 990.53 Hz tone, 2^16 periods each) and DR = SNDR(-60 dBFS) + 60 dB
#                                    on a parameter file; writes build/model/sweep.csv and prints the table

PYTHON ?= python3
MODEL_DIR := build/model
PARAMS ?= tests/cases/model_params_nominal.json
MODEL_JOBS ?= 2

.PHONY: model-tools model-test model-sweep

model-tools:
	@for t in iverilog vvp $(PYTHON); do command -v $$t >/dev/null 2>&1 || \
	  { echo "mk/model.mk: $$t not found on PATH (the model needs Icarus Verilog)" >&2; exit 1; }; done

model-test: model-tools
	$(PYTHON) -m pytest -q -s tests/test_model.py tests/test_sndr.py

model-sweep: model-tools
	@test -f "$(PARAMS)" || { echo "mk/model.mk: no parameter file $(PARAMS) (give PARAMS=FILE)" >&2; exit 1; }
	mkdir -p $(MODEL_DIR)
	$(PYTHON) py/model_run.py sweep $(PARAMS) --workdir $(MODEL_DIR) --csv $(MODEL_DIR)/sweep.csv --jobs $(MODEL_JOBS)
