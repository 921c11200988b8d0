CONFIG := signoff/timeamp.toml
SEED ?= 7
SAMPLES ?= 30
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all typical corners mismatch trim test unit signoff clean

all: cosim layout

include mk/logic.mk mk/model.mk mk/retwist.mk mk/flow.mk mk/layout.mk mk/characterise.mk mk/plots.mk \
  mk/mtbf.mk

typical: cosim layout
	$(SIGNOFF) sim $(CONFIG) sweep power --corner tt

corners: cosim layout
	$(SIGNOFF) sim $(CONFIG) sweep power --corner tt,ss_hot,ff_cold

mismatch: cosim layout
	$(SIGNOFF) sim $(CONFIG) mismatch arbiter --samples $(SAMPLES) --seed $(SEED)

trim: cosim layout
	$(SIGNOFF) sim $(CONFIG) trim --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# signoff runs the logic bench and the flow once each
test: cosim unit logic-test model signoff

# every configuration in signoff/, each verdict on its own last line; OPEN and PASS exit 0,
# FAIL and ERROR do not
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: cosim layout
	@echo "pending rows:"; grep -v '^\s*\(#\|$$\)' signoff/pending || true
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  log=build/signoff_$$(basename $$config .toml).log; \
	  $(SIGNOFF) run $$config | tee $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

clean:
	rm -rf build
