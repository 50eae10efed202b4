# ORFS settings for the trim SAR on ihp-sg13g2

SAR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SAR_ROOT := $(abspath $(SAR_FLOW)/..)

export DESIGN_NAME = sar
export DESIGN_NICKNAME = sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SAR_ROOT)/rtl/sar.sv
export SDC_FILE = $(SAR_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# Both Liberty corners in every repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core's lower left corner lies on the 0.48 um site in x and on the 3.78 um row in y
# (a multiple of the 0.42 um track pitch), so the pins meet the tracks of tracks.tcl. The
# power ring takes about 17 um outside the core, and 20 um are left for it.
export DIE_AREA = 0 0 107.52 109.62
export CORE_AREA = 20.16 22.68 87.36 86.94
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(SAR_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SAR_FLOW)/fastroute.tcl

# Clock tree
# Liberty allows a fanout of 8, and that holds for the clock buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree
# The stock repair after CTS is skipped and redone in post_cts.tcl, once the SDC has been
# read again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAR_FLOW)/post_cts.tcl
export SAR_SDC = $(SAR_FLOW)/constraint.sdc

# Fill
# Decap cells break rule M1.b, so only plain fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Run
export OR_SEED = 1
export NUM_CORES ?= 3
