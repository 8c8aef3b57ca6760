export PLATFORM        = asap7
export DESIGN_NAME     = diglane_ctrl
export DESIGN_NICKNAME = diglane_ctrl

DIGLANE_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
DIGLANE_ROOT := $(patsubst %/,%,$(dir $(DIGLANE_FLOW)))

# SOURCES
export VERILOG_FILES      = $(sort $(wildcard $(DIGLANE_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DIGLANE_FLOW)/diglane_ctrl.sdc

# The platform's adder map builds fdiv_counter's increment as a ripple of half adders, 110 ps too slow for fdiv
# at the slow corner. Without it, ABC builds the carry for speed.
export ADDER_MAP_FILE =

# The stock script clears SDC_FILE before the tree is built, so the post-CTS step reads the constraints by this name.
export DIGLANE_SDC = $(DIGLANE_FLOW)/diglane_ctrl.sdc

# CORNERS
# Synthesis maps to the slow library; placement and routing repair both corners.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 1
export PLACE_DENSITY    = 0.60

# TIMING REPAIR
# Margins in ps, so that the bench's 5% derate on the routed design still leaves both slacks positive.
export SETUP_SLACK_MARGIN     = 20
export HOLD_SLACK_MARGIN      = 15
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DIGLANE_FLOW)/post_cts.tcl
export TNS_END_PERCENT        = 100

# RUN
export NUM_CORES = 1
