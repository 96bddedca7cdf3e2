# Sequencer on the stock sky130hd flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gb_sequencer
export DESIGN_NICKNAME = gb_sequencer
export PLATFORM = sky130hd

# Read the RTL through slang
# scripts/synth_sequencer.tcl reads it with read_slang too, so the routed design and
# the netlist simulated on transistors come from the same SystemVerilog front end.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/gb_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export GB_SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.2

# Repair after the tree with the SDC read again
# The stock repair inside CTS runs on the ideal-clock port budgets. POST_CTS_TCL
# sources the SDC with the tree marked built, then repairs and legalises.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Build the tree without dummy loads
# The final report's pictures stop on a dummy load's unconnected output (GUI-0111)
# and openroad then never exits, so the finish step would hang.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

export OR_SEED = 17
export NUM_CORES ?= 2
