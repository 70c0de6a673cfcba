CONFIG := signoff/hebrailamp.toml
CORNERS := typ slow slow_cold fast skew_hot
MODE ?= fast
MC ?= 8

TYP_BENCHES := func ac_fast ac_slow settle swing force idle
BOTH_MODES := func swing force startup
ifeq ($(MODE),fast)
MODE_BENCHES := ac_fast settle idle cm noise $(BOTH_MODES)
else ifeq ($(MODE),slow)
MODE_BENCHES := ac_slow idle $(BOTH_MODES)
else
$(error MODE must be fast or slow)
endif

.PHONY: typ corners trim layout pex model test

typ:
	@for bench in $(TYP_BENCHES); do \
		echo "== $$bench at typ"; \
		signoff sim $(CONFIG) $$bench --corner typ || exit 1; \
	done

corners:
	@for corner in $(CORNERS); do \
		for bench in $(MODE_BENCHES); do \
			echo "== $$bench at $$corner"; \
			signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
		done; \
	done

trim:
	signoff sim $(CONFIG) trim --corner typ --samples $(MC)

layout pex:
	@echo "The core layout and its extraction are not built yet (pending row hebrailamp_classab_layout)."
	@exit 1

model:
	@echo "The error model is not built yet (pending rows error_model and hebrailamp:spec:model_settling)."
	@exit 1

test:
	python3 -m pytest -q tests
	signoff run $(CONFIG)
