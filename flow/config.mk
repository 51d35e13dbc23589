# skilo_ctrl on sky130hd, read by the stock flow's Makefile; scripts/flow.tcl sets SKILO_ROOT

export DESIGN_NAME = skilo_ctrl
export DESIGN_NICKNAME = skilo_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(SKILO_ROOT)/rtl/skilo_ctrl.sv
export SDC_FILE = $(SKILO_ROOT)/flow/skilo_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Flattened, ABC folds the adders back into ripple chains of maj3 or fa_2, 0.7 to
# 1 ns a bit at the slow corner. Wrapped, each wide adder and multiplier keeps a
# parallel-prefix architecture that the floorplan may swap for a faster one.
export ADDER_MAP_FILE =
export SYNTH_WRAPPED_OPERATORS = 1
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

# Timing corners
# The flow repairs what both corners see, setup at the slow one and hold at the fast one.
SKILO_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKILO_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKILO_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# Port delays count from the built tree, so the SDC is read again after the tree
# and timing is repaired there (flow/post_cts.tcl) instead of inside the stock step.
export SKIP_CTS_REPAIR_TIMING = 1
export SKILO_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(SKILO_ROOT)/flow/post_cts.tcl

# conb_1 padding at every legalisation
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SKILO_ROOT)/flow/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(SKILO_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(SKILO_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SKILO_ROOT)/flow/padding.tcl
