SEQUENCER_RTL := rtl/ta_sequencer.sv
COSIM_RTL     := rtl/ta_sequencer_cosim.sv
COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/ta_sequencer_cosim.so
COSIM_DECK    := tests/cosim/ta_sequencer_cosim.sp
LOGIC_DIR     := build/logic
LOGIC_BENCHES := ta_sequencer_tb ta_sequencer_reset_tb

NGSPICE  ?= ngspice
IVERILOG ?= iverilog
VVP      ?= vvp

.PHONY: cosim cosim-test logic-test

# verilator library for d_cosim
cosim: $(COSIM_LIB)

# ngspice exits 0 when Verilator fails, and vlnggen names its library after
# the first .v argument (".so" with .sv sources only), so the build runs in
# an empty folder and the one library found there is renamed
$(COSIM_LIB): $(COSIM_RTL) $(SEQUENCER_RTL)
	rm -rf $(COSIM_DIR)/vlnggen $@
	mkdir -p $(COSIM_DIR)/vlnggen
	cd $(COSIM_DIR)/vlnggen && $(NGSPICE) vlnggen -- --top-module ta_sequencer_cosim \
	  $(abspath $(COSIM_RTL)) $(abspath $(SEQUENCER_RTL)) > ../vlnggen.log 2>&1
	@built=$$(find $(COSIM_DIR)/vlnggen -maxdepth 1 -name '*.so'); \
	if [ $$(echo "$$built" | grep -c .) -ne 1 ]; then \
	  cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen built no single library"; exit 1; \
	fi; \
	mv "$$built" $@

# one trim through d_cosim
cosim-test: $(COSIM_LIB)
	$(NGSPICE) -b $(COSIM_DECK) > $(COSIM_DIR)/ta_sequencer_cosim.log 2>&1
	@grep -E '^[a-z_0-9]+ = ' $(COSIM_DIR)/ta_sequencer_cosim.log
	@grep -qx 'failures = 0' $(COSIM_DIR)/ta_sequencer_cosim.log

# icarus benches
$(LOGIC_DIR)/%.vvp: tb/%.sv $(SEQUENCER_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ -s $* $(SEQUENCER_RTL) $<

logic-test: $(LOGIC_BENCHES:%=$(LOGIC_DIR)/%.vvp)
	$(VVP) -n $(LOGIC_DIR)/ta_sequencer_tb.vvp > $(LOGIC_DIR)/ta_sequencer_tb.log
	$(VVP) -n $(LOGIC_DIR)/ta_sequencer_reset_tb.vvp > $(LOGIC_DIR)/ta_sequencer_reset_tb.log
	@grep -h -e '^FAIL' -e '^unknown output' $(LOGIC_BENCHES:%=$(LOGIC_DIR)/%.log) || true
	@grep -h -e '^failures = ' -e ' passed, ' -e '^unknown_outputs = ' $(LOGIC_BENCHES:%=$(LOGIC_DIR)/%.log)
	@grep -qx 'failures = 0' $(LOGIC_DIR)/ta_sequencer_tb.log
	@grep -qx 'unknown_outputs = 0' $(LOGIC_DIR)/ta_sequencer_reset_tb.log
