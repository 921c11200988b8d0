FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ta_sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ta_sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# synthesis
export SYNTH_HDL_FRONTEND     = slang
export ABC_CLOCK_PERIOD_IN_PS = 10000

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 10 10 130 130
export PLACE_DENSITY = 0.55

# repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# two threads at most, because the machine is shared
export NUM_CORES := $(shell n=$$(nproc); echo $$(( n < 2 ? n : 2 )))
