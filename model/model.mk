# ----------------------------------------------------------------------------
# model.mk                   Touchstone collection and the model's long sweep
# ----------------------------------------------------------------------------

MODEL_RUNS          ?= build/signoff/honvga
MODEL_SWEEP_OUT     ?= build/records/model_sweep
MODEL_SWEEP_CORNERS ?= tt,ss_hot,ss_cold,ff_hot,ff_cold

.PHONY: touchstone model-sweep

# each corner's Touchstone files of the model bench, one a state of code,
# fine and att, from a sign-off run or any signoff sim folder
# (make touchstone MODEL_RUNS=build/records/model_sweep)
touchstone:
	@found=0; \
	for run in $(MODEL_RUNS)/spec/model/*/; do \
		ls $$run/honvga_code*.s2p > /dev/null 2>&1 || continue; \
		corner=$$(basename $$run); \
		mkdir -p build/touchstone/$$corner; \
		cp $$run/honvga_code*.s2p build/touchstone/$$corner/; \
		echo "build/touchstone/$$corner: $$(ls $$run/honvga_code*.s2p | wc -l) files"; \
		found=1; \
	done; \
	[ $$found = 1 ] || { echo "touchstone: no model run under $(MODEL_RUNS)"; exit 1; }

# AM-AM and AM-PM of every code and of the fine state, and EVM against
# back-off of all 20 states, outside CI. The tt corner took 9.5 CPU minutes,
# 2.2 of them for the fits and the EVM. The table lists failed corners too,
# and the target fails when one did.
model-sweep: venv all
	@status=0; \
	MODEL_RECORD=long $(SIGNOFF) sim signoff/honvga.toml model --corner $(MODEL_SWEEP_CORNERS) -j 2 --out $(MODEL_SWEEP_OUT) || status=1; \
	$(PYTHON) -m model.sweep $(MODEL_SWEEP_OUT) $(MODEL_SWEEP_CORNERS) || status=1; \
	exit $$status
