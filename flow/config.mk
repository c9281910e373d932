export DESIGN_NAME = ldo_test_ctrl
export DESIGN_NICKNAME = ldo_test_ctrl
export PLATFORM = sky130hd

export PROJECT_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ldo_test_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit has no view at 1.62 V, 1.98 V or 125 C. The slow corner takes the 1.60 V view, just below
# the VIN floor, and the fast corner the kit's fastest view at 1.95 V, 30 mV short of the VIN ceiling.
# On the routed logic the -40 C views left less setup slack at the slow corner and less hold slack
# at the fast corner than the 100 C views at the same voltages.
export KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 1

# FLOORPLAN
# A 60 um core leaves room for two met4 straps of the stock grid.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.3
