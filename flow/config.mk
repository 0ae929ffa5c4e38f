# ==============================================================================
# config.mk  OpenROAD flow settings of the self-test logic
# ==============================================================================

export DESIGN_NAME        = self_test
export DESIGN_NICKNAME    = self_test
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/self_test.sv
export SDC_FILE           = $(DESIGN_DIR)/self_test.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

LIBERTY_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60

# Two threads leave the machine to the benches that run beside the flow.
export NUM_CORES          = 2

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# The tree builder counts the tree behind stage_gate as a macro's insertion
# delay and delays enable_meta and enable to match it, which costs the gate's
# enable about 0.7 ns at the slow corner. No path joins enable to the stage's
# flops, so the gate is balanced as a plain sink.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# The stock repair after the tree is skipped and run again from POST_CTS_TCL,
# after the SDC has been read with the tree in place. SDC_FILE is no longer
# set at that stage, so its path is passed as SELF_TEST_SDC.
export PRE_CTS_TCL            = $(DESIGN_DIR)/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export SELF_TEST_SDC          = $(SDC_FILE)
