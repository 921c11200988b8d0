MTBF_DIR     := build/mtbf
MTBF_DECK    := bench/mtbf.sp
MTBF_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
MTBF_CORNERS := tt slow
MTBF_CASES   := rise fall flag
MTBF_RUNS    := $(foreach corner,$(MTBF_CORNERS),\
                  $(foreach case,$(MTBF_CASES),$(MTBF_DIR)/$(corner)/$(case)/mtbf_runs.txt))

NGSPICE ?= ngspice

# corners: model section, supply, temperature and the Liberty file of the same conditions.
# slow is the flow's timing corner
mtbf_section_tt   := tt
mtbf_vdd_tt       := 1.8
mtbf_temp_tt      := 27
mtbf_liberty_tt   := $(MTBF_LIBERTY)/sky130_fd_sc_hd__tt_025C_1v80.lib
mtbf_section_slow := ss
mtbf_vdd_slow     := 1.6
mtbf_temp_slow    := 100
mtbf_liberty_slow := $(MTBF_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib

# cases: data direction and the cell of both flops
mtbf_rising_rise := 1
mtbf_cell_rise   := dfrtp_1
mtbf_rising_fall := 0
mtbf_cell_fall   := dfrtp_1
mtbf_rising_flag := 1
mtbf_cell_flag   := dfstp_1

.PHONY: mtbf mtbf-runs

# the synchronisers' MTBF, outside CI. Two ngspice runs at a time, one thread each
mtbf:
	rm -rf $(MTBF_DIR)
	$(MAKE) --no-print-directory -j2 mtbf-runs
	$(PYTHON) -m tameas.mtbf \
	  $(foreach corner,$(MTBF_CORNERS),\
	    --corner $(corner) $(MTBF_DIR)/$(corner) $(mtbf_liberty_$(corner)))

mtbf-runs: $(MTBF_RUNS)

# every case of every corner runs in a folder of its own, from a copy of the deck with five
# lines replaced. ngspice exits 0 after an aborted transient or a failed measure, so its log
# is searched as well, and a failed run leaves no runs file behind
mtbf_corner = $(word 1,$(subst /, ,$*))
mtbf_case   = $(word 2,$(subst /, ,$*))

$(MTBF_DIR)/%/mtbf_runs.txt: $(MTBF_DECK)
	rm -rf $(@D) && mkdir -p $(@D)
	sed -e 's/^\(\.lib .*sky130\.lib\.spice\) tt$$/\1 $(mtbf_section_$(mtbf_corner))/' \
	  -e 's/^\.param vdd=1\.8$$/.param vdd=$(mtbf_vdd_$(mtbf_corner))/' \
	  -e 's/^\.temp 27$$/.temp $(mtbf_temp_$(mtbf_corner))/' \
	  -e 's/^\.param rising=1$$/.param rising=$(mtbf_rising_$(mtbf_case))/' \
	  -e 's/ sky130_fd_sc_hd__dfrtp_1$$/ sky130_fd_sc_hd__$(mtbf_cell_$(mtbf_case))/' \
	  $< > $(@D)/mtbf.sp
	@lines=$$(grep -c -x -e '\.lib .* $(mtbf_section_$(mtbf_corner))' \
	  -e '\.param vdd=$(mtbf_vdd_$(mtbf_corner))' -e '\.temp $(mtbf_temp_$(mtbf_corner))' \
	  -e '\.param rising=$(mtbf_rising_$(mtbf_case))' $(@D)/mtbf.sp); \
	cells=$$(grep -c ' sky130_fd_sc_hd__$(mtbf_cell_$(mtbf_case))$$' $(@D)/mtbf.sp); \
	[ "$$lines" = 4 ] && [ "$$cells" = 2 ] || \
	  { echo "$(@D)/mtbf.sp: a line was not replaced"; exit 1; }
	cd $(@D) && $(NGSPICE) -b mtbf.sp > ngspice.log 2>&1 || { rm -f mtbf_runs.txt; exit 1; }
	@if grep -i -m 5 -e 'error' -e 'aborted' -e 'too small' $(@D)/ngspice.log; then \
	  rm -f $@; echo "$(@D)/ngspice.log: the run failed"; exit 1; \
	fi
	@test -s $@ || { echo "$@: not written"; exit 1; }
