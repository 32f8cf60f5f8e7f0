FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design and platform
export DESIGN_NAME = wake_ctrl
export DESIGN_NICKNAME = wake_ctrl
export PLATFORM = sky130hd

# slang, as in synthesis
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/wake_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# timing corners and margins
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# a few flops need no more than the smallest die that takes the power straps
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.3
