export DESIGN_NAME = copsa_wake
export DESIGN_NICKNAME = copsa_wake
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/copsa_wake.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the named kit cells carry the analog timing, so placement and repair must leave them as drawn
export PRE_FLOORPLAN_TCL = $(DESIGN_DIR)/preserve.tcl

# small enough for the met4 and met5 straps to cross the core once
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

# slow at 1.60 V and -40 C, where these cells are slower than at 100 C; fast at 1.95 V and -40 C,
# the shortest clock-to-q and gate delays in the kit for hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the tree is built on gclk alone (cts.tcl). The flow's own arguments, less the dummy loads that
# balance a tree: one left with a floating output stopped the final report's timing-path image.
export PRE_CTS_TCL = $(DESIGN_DIR)/cts.tcl
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

export NUM_CORES = 2
