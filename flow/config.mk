# sar_cal through the stock OpenROAD flow (ihp-sg13g2)
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sar_cal
export DESIGN_NICKNAME = sar_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sar_cal.sdc

# both corners repaired in one run; the library pair of the platform
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the platform's power ring wants a core of 100 um or more
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.35
export USE_FILL = 1
