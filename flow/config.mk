# OpenROAD-flow-scripts configuration of cal_ctrl on ihp-sg13g2

CAL_CTRL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CAL_CTRL_ROOT)/rtl/cal_ctrl.sv
export SDC_FILE = $(CAL_CTRL_ROOT)/flow/cal_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# both sign-off corners repaired in one run
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The power ring needs a core of about 100 um. The 45-cycle fine steps made the
# step decode about 20 % larger, and global placement then needed more than
# a 110 um core (101 % with the pin-density allowance).
export DIE_AREA = 0 0 180 180
export CORE_AREA = 25 25 155 155
export PLACE_DENSITY = 0.5

# The stock tracks miss the cell grid, which slows the router badly.
export MAKE_TRACKS = $(CAL_CTRL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(CAL_CTRL_ROOT)/flow/fastroute.tcl

# Liberty limits fanout to 8, clock tree included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b, so the rows are filled with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
