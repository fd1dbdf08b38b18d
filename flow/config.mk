# davtrng_logic on the stock sky130hd flow

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = davtrng_logic
export DESIGN_NICKNAME = davtrng_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../rtl/davtrng_ctrl.sv \
                       $(FLOW_DESIGN_DIR)/../rtl/davtrng_health.sv \
                       $(FLOW_DESIGN_DIR)/../rtl/davtrng_xor.sv \
                       $(FLOW_DESIGN_DIR)/../rtl/davtrng_logic.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time the two slow corners and the fast one of the review, in every repair step
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95
export SS_N40C_1V60_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export SS_100C_1V60_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FF_N40C_1V95_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

export OR_SEED = 7
