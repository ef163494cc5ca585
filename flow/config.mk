export DESIGN_NAME     = trim_reg
export DESIGN_NICKNAME = trim_reg
export PLATFORM        = ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/trim_reg.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/trim_reg.sdc
export SYNTH_HDL_FRONTEND = slang

# Two threads leave the other cores to the simulations beside the flow.
export NUM_CORES = 2

# FLOORPLAN
# A fixed core leaves room for the TopMetal2 straps of the stock power grid,
# which a utilisation target on ten flops would not.
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 20 20 140 140

# CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
