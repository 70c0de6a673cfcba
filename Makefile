CONFIG := signoff/hebrailamp.toml
CORNERS := typ slow slow_cold fast skew_hot fast_wcs_cold
MODE ?= fast
MC ?= 8

TYP_BENCHES := func ac_fast ac_slow settle swing force idle short shutdown
BLOCK_BENCHES := calswitch comparator shift halfstep
BOTH_MODES := func swing force startup short shutdown
ifeq ($(MODE),fast)
MODE_BENCHES := ac_fast settle idle cm noise $(BOTH_MODES)
else ifeq ($(MODE),slow)
MODE_BENCHES := ac_slow $(BOTH_MODES)
else
$(error MODE must be fast or slow)
endif

VENV := build/venv
PYTHON := $(VENV)/bin/python
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
GDS := build/layout/hebrailamp_classab.gds
EXTRACTED := build/extracted/hebrailamp_classab.spice
MERGED := build/extracted/hebrailamp_classab_merged.spice

SHELL := /bin/bash

.PHONY: typ corners trim mismatch blocks layout pex plots model logic flow calibration test

# BENCH LOOPS
# A missed row must not stop the loop, so sim notes the bench, the corner and the rows that were
# not met, and MISSES lists them after the last bench and fails the target once.
SIM = misses=; \
	sim() { \
		label=$$1; shift; \
		echo "== $$label"; \
		log=$$(mktemp); \
		signoff sim $(CONFIG) "$$@" 2>&1 | tee $$log; \
		if [ $${PIPESTATUS[0]} -ne 0 ]; then \
			rows=$$(sed -n '/^row [^,]*, met/d; s/^row \([^,]*\),.*/\1/p' $$log | paste -sd ' ' -); \
			misses="$$misses  $$label: $${rows:-no row listed, the run failed}\n"; \
		fi; \
		rm -f $$log; \
	}
MISSES = if [ -n "$$misses" ]; then printf '== misses\n%b' "$$misses"; exit 1; fi

typ: pex
	@$(SIM); \
	for bench in $(TYP_BENCHES); do \
		sim "$$bench at typ" $$bench --corner typ; \
	done; \
	$(MISSES)

corners: pex
	@$(SIM); \
	for corner in $(CORNERS); do \
		for bench in $(MODE_BENCHES); do \
			sim "$$bench at $$corner" $$bench --corner $$corner; \
		done; \
	done; \
	$(MISSES)

trim: pex
	signoff sim $(CONFIG) trim --corner typ --samples $(MC)

# Fixed seeds: sample N is the same draw in every run.
mismatch: pex
	@$(SIM); \
	for bench in force idle; do \
		sim "$$bench at typ, 8 samples" $$bench --corner typ --samples 8 --out build/mismatch/$$bench; \
	done; \
	$(MISSES)

# The calibration blocks at typ, then the comparator's offset over mismatch.
blocks: pex
	@$(SIM); \
	for bench in $(BLOCK_BENCHES); do \
		sim "$$bench at typ" $$bench --corner typ --out build/blocks/$$bench; \
	done; \
	sim "comparator at typ, $(MC) samples" comparator --corner typ --samples $(MC) -j 2 --out build/blocks/comparator_mismatch; \
	$(MISSES)

layout:
	mkdir -p build/layout
	$(KLAYOUT) -r layout/hebrailamp_classab.py -rd out=$(GDS)

# The amplifier's benches simulate the core's extraction with its parallel fingers merged.
pex: layout $(VENV)/ready
	signoff extract signoff/hebrailamp_classab.toml hebrailamp_classab
	$(PYTHON) -m hebrailamp.merge_fingers $(EXTRACTED) $(MERGED)

# VALUES is the values.csv of the sign-off run whose offsets are drawn.
VALUES ?= build/signoff/hebrailamp/spec/values.csv

plots: pex
	$(KLAYOUT) -r layout/plot_layout.py -rd gds=$(GDS) -rd png=doc/images/hebrailamp_classab_layout.png
	$(PYTHON) -m hebrailamp.plots --values $(VALUES)

# The row stays on fast mode and the 1 V step. MODE and STEP add figures of their own.
model: CORNER ?= typ
model: STEP ?= 1.0
model: pex
	MODEL_MODE=$(MODE) MODEL_STEP=$(STEP) signoff sim $(CONFIG) model --corner $(CORNER) --out build/model
	@cat build/model/spec/model/$(CORNER)/model.txt


logic: pex
	signoff sim $(CONFIG) logic --corner typ --out build/sim/logic

# Runs outside CI, recorded in doc/calibration.md: both power-up orders on the 1 ms ramp (each
# simulates more than 1 ms), the fast pin held low, eight mismatch samples at typ, and the 1 ms ramp
# with vdd_core first on four samples at slow_cold and fast_wcs_cold (about 23 CPU-minutes each).
calibration: pex
	CAL_POWER_UP=core_first signoff sim $(CONFIG) cal --corner typ --samples 0 --out build/calibration/core_first
	CAL_POWER_UP=vdd_first signoff sim $(CONFIG) cal --corner typ --samples 0 --out build/calibration/vdd_first
	CAL_FAST_PIN=low signoff sim $(CONFIG) cal --corner slow_cold --samples 0 --out build/calibration/fast_low
	signoff sim $(CONFIG) cal --corner typ --samples 8 -j 2 --out build/calibration/samples
	CAL_POWER_UP=core_first signoff sim $(CONFIG) cal --corner slow_cold --samples 4 -j 4 --out build/calibration/core_first_slow_cold
	CAL_POWER_UP=core_first signoff sim $(CONFIG) cal --corner fast_wcs_cold --samples 4 -j 4 --out build/calibration/core_first_fast_wcs_cold

flow: pex
	signoff sim $(CONFIG) flow --corner typ --out build/sim/flow

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

test: pex
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m hebrailamp.layout_rules $(GDS) --cell hebrailamp_classab
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/hebrailamp_classab.toml
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run $(CONFIG)
