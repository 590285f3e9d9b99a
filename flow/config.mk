# Control logic on ASAP7

export PLATFORM    = asap7
export DESIGN_NAME = pll_ctrl

# Read the RTL from its file list
project_root := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export VERILOG_FILES := $(addprefix $(project_root)/,$(shell sed -e 's@//.*@@' -e 's/\#.*//' $(project_root)/rtl/files.f))
export SDC_FILE := $(project_root)/flow/constraints.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesize at the slow library corner
# ABC is given the div period, because the flow would otherwise take the first period in the SDC,
# which is that of ref_clk.
export CORNER = WC
export ABC_CLOCK_PERIOD_IN_PS = 870

# Repair at both library corners
# A margin of 20 ps is kept on setup and hold, because repair works on estimated parasitics and the
# routed design is timed on extracted ones.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN = 20

# Size the core
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
