# ------------------------------------------------------------------------------
# config.mk         ORFS design configuration of tx_logic
# ------------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM               = asap7
export DESIGN_NAME            = tx_logic
export DESIGN_NICKNAME        = tx_logic
export VERILOG_FILES          = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(FLOW_DIR)/tx_logic.sdc

# The kit's full-adder map builds ripple adders, which put the checker's error
# counter at about 2.9 ns at the slow corner. Yosys's own lookahead adders
# leave it within the word clock.
export ADDER_MAP_FILE         =

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Synthesis maps at the slow corner, and every later step times slow and fast.
# The SLVT register views serve only the swaps after the clock tree.
SLVT_SEQ_SLOW                 = $(PLATFORM_DIR)/lib/NLDM/asap7sc7p5t_SEQ_SLVT_SS_nldm_220123.lib
SLVT_SEQ_FAST                 = $(PLATFORM_DIR)/lib/NLDM/asap7sc7p5t_SEQ_SLVT_FF_nldm_220123.lib

export CORNER                 = WC
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(WC_NLDM_LIB_FILES) $(SLVT_SEQ_SLOW)
export FAST_LIB_FILES         = $(BC_NLDM_LIB_FILES) $(SLVT_SEQ_FAST)
export ADDITIONAL_LEFS        = $(PLATFORM_DIR)/lef/asap7sc7p5t_28_SL_1x_220121a.lef
export ADDITIONAL_GDS         = $(PLATFORM_DIR)/gds/asap7sc7p5t_28_SL_220121a.gds

# The platform sets this list after the design, so only an override keeps
# SLVT out of synthesis and every repair.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* *_ASAP7_75t_SL

# The filler placer needs SLVT fillers beside the SLVT registers.
export FILL_CELLS             = $(addsuffix R,$(FILL_CELLS_T)) $(addsuffix SL,$(FILL_CELLS_T))

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION       = 35
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 2
export PLACE_DENSITY          = 0.45
export PDN_TCL                = $(FLOW_DIR)/pdn.tcl

# ------------------------------------------------------------------------------
# Clock tree and timing repair
# ------------------------------------------------------------------------------
# The tree is repaired by the flow's own hook, which swaps the loopback and
# d8 registers and reads the constraints back first.
export HOLD_SLACK_MARGIN      = 10
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL            = $(FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
export MIN_ROUTING_LAYER      = M2
export MAX_ROUTING_LAYER      = M5
export MIN_CLK_ROUTING_LAYER  = M4
