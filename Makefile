# ----------------------------------------------------------------------------
# Makefile                   Build, benches and sign-off of Honvga
# ----------------------------------------------------------------------------

VENV    := .venv
BASE_PYTHON ?= python3
PYTHON  := $(CURDIR)/$(VENV)/bin/python
SIGNOFF := signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv test signoff array cell stability-wide sparam-samples crossed clean

all: sequencer array

# ---------------------------------------------------------------- set-up
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# ---------------------------------------------------------------- generated netlists
include rtl/sequencer.mk

# the committed array netlist must equal what its generator writes
array: venv
	mkdir -p build
	$(PYTHON) scripts/gen_steering_array.py --output build/steering_array.check.spice
	diff -q spice/steering_array.spice build/steering_array.check.spice

# ---------------------------------------------------------------- tests and sign-off
test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv all
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# one steering cell switched on and off, outside the sign-off rows
cell: venv
	$(SIGNOFF) sim signoff/honvga.toml cell --corner tt

# records outside CI: stability to 500 GHz at the corner of least margin,
# and 300 mismatch samples of the five codes at tt
stability-wide: venv all
	$(SIGNOFF) sim signoff/honvga.toml stability --corner ff_cold --at fstop=500e9 --out build/records/stability_wide

sparam-samples: venv all
	$(SIGNOFF) sim signoff/honvga.toml sparam --corner tt --samples 300 --out build/records/sparam_samples

# level shifter at slow NMOS and fast PMOS, a crossing that no locked corner holds
crossed:
	mkdir -p build/crossed
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/crossed/
	cd build/crossed && PDK=ihp-sg13g2 ngspice -b ../../bench/crossed/level_shifter_sf.sp > level_shifter_sf.log
	grep -E '^ls_[a-z_]+ += ' build/crossed/level_shifter_sf.log

clean:
	rm -rf build
