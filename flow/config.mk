# pll_ctrl on ASAP7, stock flow
FLOW_SOURCE_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(abspath $(FLOW_SOURCE_DIR)/..)

export PLATFORM = asap7
export DESIGN_NAME = pll_ctrl
export VERILOG_FILES = $(PROJECT_DIR)/rtl/pll_ctrl.sv
export SDC_FILE = $(FLOW_SOURCE_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC maps for fb_clk, the faster clock, and builds the counters' incrementers itself, because
# the kit's adder map chains ten half adders and leaves fb_count 105 ps short at the slow corner
export ABC_CLOCK_PERIOD_IN_PS = 500
export ADDER_MAP_FILE =

# synthesis at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# repair margins, because our STA of the routed design adds a 5 % derate that the repair does not see
export SETUP_SLACK_MARGIN = 60
export HOLD_SLACK_MARGIN = 25

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
