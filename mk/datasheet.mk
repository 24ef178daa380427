# mk/datasheet.mk: the datasheet from a sign-off run, outside CI (its plots need matplotlib). Included from the
# top Makefile.
#
#   make datasheet RUN=build/signoff/ramvox COMMIT=SHA DATE=YYYY-MM-DD [RUN_COMMAND="..."] [SETTLE_RUN=DIR]
#                  [DATASHEET_DIR=doc]
#
# RUN is the run's folder (report.json and spec/values.csv, or spec/values.csv of signoff sim); several folders
# for partial runs. The plots take the model's parameters and the settle waveform from the first folder
# (PLOT_RUN), the settle waveform from SETTLE_RUN when given. Writes DATASHEET_DIR/datasheet.md, model_spectrum.png,
# model_sndr_amplitude.png, settle.png and model_sweep.md.

PYTHON ?= python3
RUN ?=
COMMIT ?=
DATE ?=
RUN_COMMAND ?= .ci/run: signoff run signoff/ramvox.toml
PLOT_RUN ?= $(firstword $(RUN))
SETTLE_RUN ?=
DATASHEET_DIR ?= doc
DATASHEET_JOBS ?= 2

.PHONY: datasheet

datasheet: model-tools
	@test -n "$(RUN)" && test -n "$(COMMIT)" && test -n "$(DATE)" || \
	  { echo "mk/datasheet.mk: give RUN=FOLDER COMMIT=SHA DATE=DATE (the sign-off run the datasheet names)" >&2; exit 1; }
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	  { echo "mk/datasheet.mk: $(PYTHON) has no matplotlib (python3 -m pip install matplotlib)" >&2; exit 1; }
	$(PYTHON) py/datasheet_plots.py $(PLOT_RUN) --commit $(COMMIT) --date $(DATE) --out-dir $(DATASHEET_DIR) \
	  --workdir build/datasheet --jobs $(DATASHEET_JOBS) $(if $(SETTLE_RUN),--settle-run $(SETTLE_RUN))
	$(PYTHON) py/datasheet.py $(RUN) --commit $(COMMIT) --date $(DATE) --command "$(RUN_COMMAND)" \
	  --out $(DATASHEET_DIR)/datasheet.md
