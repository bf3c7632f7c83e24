# ----------------------------------------------------------------------------
# Makefile                   Build, benches and sign-off of Honvga
# ----------------------------------------------------------------------------

VENV    := .venv
BASE_PYTHON ?= python3
PYTHON  := $(CURDIR)/$(VENV)/bin/python
SIGNOFF := signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv test signoff array layout extract layout-png sequencer-png cell stability-wide sparam-samples modes-samples powerup-att modes-tran crossed clean

all: sequencer array layout extract

# ---------------------------------------------------------------- set-up
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# ---------------------------------------------------------------- generated netlists
include rtl/sequencer.mk
include doc/plots.mk
include model/model.mk

# the committed array netlist must equal what its generator writes
array: venv
	mkdir -p build
	$(PYTHON) scripts/gen_steering_array.py --output build/steering_array.check.spice
	diff -q spice/steering_array.spice build/steering_array.check.spice

# drawn steering array, from the generator's cell counts and order
layout:
	klayout -zz -r layout/steering_array.py

# extracted array for the benches, without the dummy ring that LVS drops
extract: layout
	$(SIGNOFF) extract signoff/steering_array.toml steering_array -D active_netlist=
	python3 scripts/strip_ring_dummies.py build/extracted/steering_array.spice build/extracted/steering_array_active.spice

# picture of the drawn array for the documents
layout-png: layout
	klayout -zz -r layout/steering_array_png.py

# picture of the routed sequencer for the documents, from the flow's own run
sequencer-png:
	bash flow/sequencer/run.sh
	$(PYTHON_EXE) flow/sequencer/routed_png.py

# ---------------------------------------------------------------- tests and sign-off
test: venv
	$(PYTHON) -m pytest -q tests

# every configuration runs, so one that fails does not hide the next
signoff: venv all
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# one steering cell switched on and off, outside the sign-off rows
cell: venv
	$(SIGNOFF) sim signoff/honvga.toml cell --corner tt

# records outside CI: stability to 500 GHz at the corner of least margin,
# and 300 mismatch samples of the five codes at tt
stability-wide: venv all
	$(SIGNOFF) sim signoff/honvga.toml stability --corner ff_cold --at fstop=500e9 --out build/records/stability_wide

sparam-samples: venv all
	$(SIGNOFF) sim signoff/honvga.toml sparam --corner tt --samples 300 --out build/records/sparam_samples

# the three states of the fine and attenuator steps with 20 mismatch samples at
# the two corners of the attenuator's extreme steps, which CI samples at tt only
modes-samples: venv all
	$(SIGNOFF) sim signoff/honvga.toml modes_steps --corner ff_hot,ss_cold --samples 20 -j 2 --out build/records/modes_samples

# power-up with the attenuator in at the corner of the slowest switch gates
powerup-att: venv all
	$(SIGNOFF) sim signoff/honvga.toml powerup --corner ss_hot --at att=1 --out build/records/powerup_att

# the whole circuit at tt through three gain-mode changes, outside CI
modes-tran: venv all
	$(SIGNOFF) sim signoff/honvga.toml modes_tran --corner tt --out build/records/modes_tran

# each block's shortest bench at the crossed corners, outside CI
# The level shifter runs at both ends of temp and vdd at every crossing. The
# sequencer holds no HBT or resistor, so of the HBT and passive crossings it
# runs the one of each MOS process with the heavier wire loads. cell and
# vga_stage hold no MOS and skip sf and fs. A failed or timed-out run fails
# the target once every group has run.
CROSSED_SIM       := $(SIGNOFF) sim bench/crossed/crossed.toml --samples 0 -j 2
CROSSED_ALL       := mos_slow_hbt_fast_hot,mos_fast_hbt_slow_hot,sf_hot,fs_hot,ss_cold_2v1,ff_hot_1v9,slow_rc_fast_hot,fast_rc_slow_hot
CROSSED_SEQUENCER := mos_slow_hbt_fast_hot,fast_rc_slow_hot,sf_hot,fs_hot,ss_cold_2v1,ff_hot_1v9
CROSSED_BIPOLAR   := mos_slow_hbt_fast_hot,mos_fast_hbt_slow_hot,ss_cold_2v1,ff_hot_1v9,slow_rc_fast_hot,fast_rc_slow_hot

crossed: venv sequencer layout
	@status=0; \
	$(CROSSED_SIM) cell vga_stage --corner $(CROSSED_BIPOLAR) --out build/crossed/bipolar || status=1; \
	$(CROSSED_SIM) level_shifter --corner $(CROSSED_ALL) --at temp=-40,85 --at vdd=1.9,2.1 --out build/crossed/level_shifter || status=1; \
	$(CROSSED_SIM) driver_stage sparam --corner $(CROSSED_ALL) --out build/crossed/analog || status=1; \
	$(CROSSED_SIM) modes_steps ron_loop --corner $(CROSSED_ALL) --out build/crossed/modes || status=1; \
	$(CROSSED_SIM) sequencer_tran --corner $(CROSSED_SEQUENCER) --out build/crossed/sequencer_tran || status=1; \
	exit $$status

clean:
	rm -rf build
