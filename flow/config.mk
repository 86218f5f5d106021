# ------------------------------------------------------------------------
# config.mk   OpenROAD flow settings for forvel_ctl
# ------------------------------------------------------------------------

FORVEL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FORVEL_ROOT := $(abspath $(FORVEL_FLOW)/..)

# ---------------------------------------------------------------- design
export DESIGN_NAME            = forvel_ctl
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(FORVEL_ROOT)/rtl/forvel_ctl.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(FORVEL_FLOW)/constraint.sdc

# The flow drops SDC_FILE after synthesis, so the hooks read this name.
export FORVEL_SDC             = $(SDC_FILE)

# ---------------------------------------------------------------- corners
# Hold is repaired with 0.1 ns to spare, since the flow repairs on estimated
# wires and sign-off times the extracted ones.
export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.1

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION       = 35
export PLACE_DENSITY          = 0.60
export MAKE_TRACKS            = $(FORVEL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL          = $(FORVEL_FLOW)/fastroute.tcl

# ---------------------------------------------------------------- clock tree
# Liberty allows a fanout of 8, on clock nets as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# The stock repair after the tree is skipped. The hook repairs instead, once
# the SDC has been read again with the tree built and the clocks propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FORVEL_FLOW)/post_cts.tcl

# ---------------------------------------------------------------- route
# Plain fill only, because the kit's decap cells can break the Metal1 spacing
# rule M1.b. It is placed ahead of detailed routing, so the router sees it.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL   = $(FORVEL_FLOW)/fill.tcl
