RETWIST_DIR     := build/retwist
RETWIST_SOURCES := rtl/ta_sequencer.sv model/ta_model.sv tb/ta_retwist_tb.sv

IVERILOG ?= iverilog
VVP      ?= vvp

.PHONY: retwist-bench

# sequencer in the re-twist mode around the model with drifting offsets and running inputs
$(RETWIST_DIR)/ta_retwist_tb.vvp: $(RETWIST_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ -s ta_retwist_tb $^

# the two figures are the only lines printed, and a failing bench still exits 0 because
# the figures carry the verdict; the log holds every failed check
retwist-bench: $(RETWIST_DIR)/ta_retwist_tb.vvp
	$(VVP) -n $< > $(RETWIST_DIR)/ta_retwist_tb.log
	@failures=$$(sed -n 's/^retwist_failures = \([0-9][0-9]*\)$$/\1/p' $(RETWIST_DIR)/ta_retwist_tb.log); \
	checks=$$(sed -n 's/^retwist_checks = \([0-9][0-9]*\)$$/\1/p' $(RETWIST_DIR)/ta_retwist_tb.log); \
	if [ "$$(echo "$$failures" | grep -c .)" -ne 1 ] || [ "$$(echo "$$checks" | grep -c .)" -ne 1 ]; then \
	  echo "retwist: no single retwist_failures or retwist_checks line in $(RETWIST_DIR)/ta_retwist_tb.log" >&2; exit 1; \
	fi; \
	echo "retwist_failures = $$failures"; \
	echo "retwist_checks = $$checks"
