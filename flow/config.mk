# ----------------------------------------------------------------------
# config.mk  clock gate through the stock flow on sky130hd
# ----------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design -------------------------------------------------------------
export DESIGN_NAME     = clkgate
export DESIGN_NICKNAME = clkgate
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(ROOT_DIR)/rtl/clkgate.sv
export SDC_FILE        = $(FLOW_DIR)/clkgate.sdc

# ---- corners ------------------------------------------------------------
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan ----------------------------------------------------------
export DIE_AREA        = 0 0 60 60
export CORE_AREA       = 10 10 50 50
export PLACE_DENSITY   = 0.40

# ---- timing repair ------------------------------------------------------
# The stock CTS step repairs before the SDC is read again with the tree in
# place, so repair runs from the post-CTS hook instead.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export CLKGATE_SDC            = $(FLOW_DIR)/clkgate.sdc
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100

# ---- run ----------------------------------------------------------------
export NUM_CORES       = 2
export OR_SEED         = 7
