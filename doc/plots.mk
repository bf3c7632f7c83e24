# ----------------------------------------------------------------------------
# plots.mk                   Datasheet curves and characteristics table
# ----------------------------------------------------------------------------

RUN        ?= build/signoff/honvga
ARRAY_RUN  ?= $(dir $(patsubst %/,%,$(RUN)))steering_array
RUN_NAME   ?=
PLOT_FLAGS ?=

.PHONY: plots

# RUN_NAME goes into every caption, e.g. RUN_NAME="CI run of 2026-12-21, commit 02eedb3".
# PLOT_FLAGS passes more options, e.g. --model FOLDER --model-run-name NAME.
plots: venv
	@test -n "$(RUN_NAME)" || { echo 'make plots: set RUN_NAME to the name of the run in $(RUN)'; exit 1; }
	$(PYTHON) scripts/plot_datasheet.py $(RUN) $(ARRAY_RUN) --run-name "$(RUN_NAME)" --output doc $(PLOT_FLAGS)
