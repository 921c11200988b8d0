CONFIG := signoff/timeamp.toml
CONFIGS := signoff/timeamp.toml signoff/ta_stage1.toml
SEED ?= 7
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all typical corners mismatch trim test unit signoff pending clean

all: cosim layout

include mk/logic.mk mk/model.mk mk/flow.mk mk/layout.mk

typical: cosim layout
	$(SIGNOFF) sim $(CONFIG) sweep power --corner tt

corners: cosim layout
	$(SIGNOFF) sim $(CONFIG) sweep power --corner tt,ss_hot,ff_cold

mismatch: cosim layout
	$(SIGNOFF) sim $(CONFIG) mismatch --samples 30 --seed $(SEED)

trim: cosim layout
	$(SIGNOFF) sim $(CONFIG) trim --corner tt

unit:
	$(PYTHON) -m pytest -q tests

test: cosim unit logic-test model logic signoff

# the verdict is the last line; OPEN and PASS exit 0, FAIL and ERROR do not
signoff: cosim layout
	@echo "pending rows:"; grep -v '^\s*\(#\|$$\)' signoff/pending || true
	@for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  $(SIGNOFF) run $$config | tee $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

clean:
	rm -rf build
