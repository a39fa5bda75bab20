FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = livbessel_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/livbessel_seq.sv
export VERILOG_DEFINES = -DSYNTHESIS
export SDC_FILE = $(FLOW_DIR)/livbessel_seq.sdc

# CORNERS
# Repair runs against both extremes, as the bench judges them.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The stock grid needs about 29 um of core for its met4 and met5 straps (PDN-0185).
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 44.88
export PLACE_DENSITY = 0.3

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
