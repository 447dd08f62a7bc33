# Control logic through ORFS on sky130hd
export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT     := $(abspath $(FLOW_DIR)/..)

# Read the package first: read_slang takes every file at once
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ROOT)/rtl/ctrl_pkg.sv \
                       $(filter-out $(ROOT)/rtl/ctrl_pkg.sv,$(sort $(wildcard $(ROOT)/rtl/*.sv)))
export SDC_FILE      = $(FLOW_DIR)/pll_ctrl.sdc
# ABC's delay target in ps (the flow would read the SDC's first period as ps): DIV's 7 ns
export ABC_CLOCK_PERIOD_IN_PS = 7000

# Repair both corners: the stock flow repairs only the one it loads
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Port budgets follow the tree: repair after CTS in our own hook, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export PLL_CTRL_SDC  = $(SDC_FILE)
export POST_CTS_TCL  = $(FLOW_DIR)/post_cts.tcl

# Pad the tie cell before each legalisation (npc.2 beside some cells)
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/pad_ties.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/pad_ties.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/pad_ties.tcl

# Size the die: 58% of the core holds the cells (at 67%, a 121 um core, detailed
# routing took 16 minutes of stubborn tiles; at 47%, a 146 um core, 3 minutes)
export DIE_AREA      = 0 0 135 135
export CORE_AREA     = 1.38 2.72 133.4 130.56
export PLACE_DENSITY = 0.60

# A single design on a shared machine
export NUM_CORES = 2
