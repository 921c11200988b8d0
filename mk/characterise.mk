CROSSING_DIR    := build/crossings
CROSSING_CONFIG := $(CROSSING_DIR)/crossings.toml
CROSSING_BENCHES ?= sweep power trim model
PERIOD_DIR      := build/period
PERIODS         ?= 10n,8n,6n,5n,4n

.PHONY: crossings period schematic mismatch-corners

# the crossings of the specification's ranges, outside CI. The passive corners opposite to the
# transistors need corners of their own, so a configuration that adds them to the project's is
# written into the build folder
$(CROSSING_CONFIG): $(CONFIG)
	mkdir -p $(@D)
	printf '%s\n' \
	  '# written by make crossings' \
	  'include = "$(CONFIG)"' \
	  '' \
	  '[[corner]]' 'name = "ss_low_rc"' 'process = "ss"' 'vdd = 1.7' 'temp = 100' \
	  'res = "low"' 'cap = "low"' 'params = {vddd = 1.7}' \
	  '' \
	  '[[corner]]' 'name = "ff_high_rc"' 'process = "ff"' 'vdd = 1.9' 'temp = -20' \
	  'res = "high"' 'cap = "high"' 'params = {vddd = 1.9}' > $@

crossings: cosim layout $(CROSSING_CONFIG)
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner ss_hot --at temp=-20 \
	  --out $(CROSSING_DIR)/slow_cold | tee $(CROSSING_DIR)/slow_cold.log
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner ff_cold --at temp=100 --at vdd=1.7 \
	  --at vddd=1.7 --out $(CROSSING_DIR)/fast_hot_low_supply | tee $(CROSSING_DIR)/fast_hot_low_supply.log
	$(SIGNOFF) sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner ss_low_rc,ff_high_rc \
	  --out $(CROSSING_DIR)/passives | tee $(CROSSING_DIR)/passives.log

# shortest working period: the power bench over periods at every corner
period: cosim layout
	mkdir -p $(PERIOD_DIR)
	$(SIGNOFF) sim $(CONFIG) power --corner tt,ss_hot,ff_cold --at period=$(PERIODS) \
	  --out $(PERIOD_DIR)/runs | tee $(PERIOD_DIR)/period.log

# the chain with every block as a schematic, beside CI's figures on the extracted stage. Stage 1's
# schematic carries no wire load since it was drawn, so its gain reads high here
SCHEMATIC_DIR := build/schematic

schematic: cosim
	mkdir -p $(SCHEMATIC_DIR)
	$(SIGNOFF) sim $(CONFIG) sweep power noise --corner tt,ss_hot,ff_cold --schematic \
	  --out $(SCHEMATIC_DIR)/runs | tee $(SCHEMATIC_DIR)/schematic.log

# the mismatch bench at the slow and fast corners, four samples each, outside CI
MISMATCH_CORNERS_DIR := build/mismatch_corners

mismatch-corners: cosim layout
	mkdir -p $(MISMATCH_CORNERS_DIR)
	$(SIGNOFF) sim $(CONFIG) mismatch --corner ss_hot,ff_cold --samples 4 \
	  --out $(MISMATCH_CORNERS_DIR)/runs | tee $(MISMATCH_CORNERS_DIR)/mismatch_corners.log
