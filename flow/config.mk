# reudsm_decim: flow configuration (ORFS, ihp-sg13g2, 25 MHz)
# Run by flow/run.sh: make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<build folder>.
DECIM_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = reudsm_decim
export DESIGN_NICKNAME = reudsm_decim
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(DECIM_FLOW)/../rtl/reudsm_decim.sv)
export SDC_FILE           = $(DECIM_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# 185 flip-flops and about 2,300 cells after repair: a small core at low utilisation (about 42 % after repair).
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# The flow repairs both corners (signoff help closing), with some hold margin over the 5 % derate of the timing run.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 holds on the clock tree too: clusters of 8 at most, root buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells (signoff help closing).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Area-oriented mapping: 40 ns leaves ample room for the integrators' three adds.
export ABC_AREA = 1

# Tracks on the cells' grid and 30 % of each routing layer held back in global routing (signoff help closing). With
# these and ABC_AREA, global and detailed routing took 88 s here, against 309 s with the platform's tracks and
# speed-oriented mapping.
export MAKE_TRACKS   = $(DECIM_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(DECIM_FLOW)/fastroute.tcl
