# sinc3 through the kit's stock OpenROAD-flow-scripts (flow/run.sh sets PROJECT_ROOT)
export DESIGN_NAME = sinc3
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sinc3.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/sinc3.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65

# slow and fast Liberty in one session, so that repair sees both
export CORNERS = slow fast

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# tracks on the cells' grid and a coarser global route, written by flow/run.sh
export MAKE_TRACKS   = $(PROJECT_ROOT)/build/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/build/flow/fastroute.tcl

# fillers only: decap cells are a known trap of this platform
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
