MODEL_DIR       := build/model
MODEL_SOURCES   := model/ta_model.sv
LOGIC_BENCH_DIR := build/logic
LOGIC_SOURCES   := rtl/ta_sequencer.sv model/ta_model.sv

IVERILOG ?= iverilog
VVP      ?= vvp

.PHONY: model model-run logic logic-bench

# real-number model and its unit test
$(MODEL_DIR)/ta_model_tb.vvp: $(MODEL_SOURCES) model/ta_model_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ -s ta_model_tb $^

model: $(MODEL_DIR)/ta_model_tb.vvp
	$(VVP) -n $< +misses=$(MODEL_DIR)/rule_misses.txt > $(MODEL_DIR)/ta_model_tb.log
	@grep -e '^FAIL' $(MODEL_DIR)/ta_model_tb.log || true
	@grep -e '^three stages: ' -e '^rms output offset: ' -e '^rule_misses = ' \
	  -e '^failures = ' -e ' passed, ' $(MODEL_DIR)/ta_model_tb.log
	@grep -qx 'failures = 0' $(MODEL_DIR)/ta_model_tb.log

# sequencer around the model, and the reset test
$(LOGIC_BENCH_DIR)/ta_logic_tb.vvp: $(LOGIC_SOURCES) tb/ta_logic_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ -s ta_logic_tb $^

$(LOGIC_BENCH_DIR)/reset_test.vvp: rtl/ta_sequencer.sv tb/ta_sequencer_reset_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ -s ta_sequencer_reset_tb $^

# the sequencer's bench and the flow
logic: logic-bench flow

# the two figures are the last lines, and a failing bench still exits 0
# because the figures carry the verdict
logic-bench: $(LOGIC_BENCH_DIR)/ta_logic_tb.vvp $(LOGIC_BENCH_DIR)/reset_test.vvp
	$(VVP) -n $(LOGIC_BENCH_DIR)/ta_logic_tb.vvp > $(LOGIC_BENCH_DIR)/ta_logic_tb.log
	$(VVP) -n $(LOGIC_BENCH_DIR)/reset_test.vvp > $(LOGIC_BENCH_DIR)/reset_test.log
	@grep -h -e '^FAIL' -e '^unknown output' \
	  $(LOGIC_BENCH_DIR)/ta_logic_tb.log $(LOGIC_BENCH_DIR)/reset_test.log || true
	@grep -h ' passed, ' $(LOGIC_BENCH_DIR)/ta_logic_tb.log || true
	@failures=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $(LOGIC_BENCH_DIR)/ta_logic_tb.log); \
	unknown=$$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$$/\1/p' $(LOGIC_BENCH_DIR)/reset_test.log); \
	if [ "$$(echo "$$failures" | grep -c .)" -ne 1 ] || [ "$$(echo "$$unknown" | grep -c .)" -ne 1 ]; then \
	  echo "logic: no single failures or unknown_outputs line in the bench logs" >&2; exit 1; \
	fi; \
	echo "failures = $$failures"; \
	echo "unknown_outputs = $$unknown"

# cascade of measured blocks for the model and mismatch benches:
#   vvp -n $(MODEL_RUN) +blocks=N +alpha1=A +beta1=B ... +alphaN=A +betaN=B [+first_stage=F +stages=S]
# with beta in ps at each block's output, and blocks F to F+S-1 the stages with a crossbar
# (default: every block). It prints gain, offset_pattern_P_ps for every twist pattern P,
# rule_pattern, rule_offset_ps, smallest_pattern and smallest_offset_ps as name = value lines.
MODEL_RUN ?= $(MODEL_DIR)/ta_model_run.vvp

$(MODEL_RUN): $(MODEL_SOURCES) model/ta_model_run.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ -s ta_model_run $^

model-run: $(MODEL_RUN)
