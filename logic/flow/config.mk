# ORFS configuration of the AMALF trim controller (platform ihp-sg13g2), read by logic/flow/run.
FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))

export DESIGN_NAME     = amalf_ctrl
export DESIGN_NICKNAME = amalf_ctrl
export PLATFORM        = ihp-sg13g2

# synthesis: the RTL as the analog benches co-simulate it, default parameters
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(FLOW_DIR)../amalf_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)amalf_ctrl.sdc
# the SDC again after the clock tree (SDC_FILE is unset by then)
export AMALF_SDC          = $(FLOW_DIR)amalf_ctrl.sdc

# both stock corners in one session: the flow repairs setup at slow and hold at fast
export CORNERS = slow fast

# floorplan: about 150 cells; the core ring needs the platform's 17.5 um margin
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# the cells' grid: 0.48 um in x, 0.42 um in y (the platform's tracks miss it)
export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair once the tree is built, from the SDC re-read (post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.0

# fillers only: no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# routed slack of each corner, from the final SPEF (slack.tcl)
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)slack.tcl
