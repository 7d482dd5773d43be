export PLATFORM = asap7
export DESIGN_NAME = fwdclk_logic
export DESIGN_NICKNAME = fwdclk_logic

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)../rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)fwdclk_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# map for the fastest clock, FP at 2 GHz, since its counter is the longest path
export ABC_CLOCK_PERIOD_IN_PS = 500

# synthesis maps at the slow corner, repair and timing see both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# hold is repaired with room for the fast corner's parasitics after routing
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

export SKIP_LAST_GASP = 1
