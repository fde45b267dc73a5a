export DESIGN_NAME = ourif_ctrl
export DESIGN_NICKNAME = ourif_ctrl
export PLATFORM = ihp-sg13g2
export OURIF_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES = $(OURIF_ROOT)/rtl/ourif_ctrl.sv $(OURIF_ROOT)/flow/ourif_clock_gate.v
export SDC_FILE = $(OURIF_ROOT)/flow/ourif_ctrl.sdc
export OURIF_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70
export PRE_FLOORPLAN_TCL = $(OURIF_ROOT)/flow/keep_clock_gates.tcl
export PRE_CTS_TCL = $(OURIF_ROOT)/flow/release_clock_gates.tcl
export MAKE_TRACKS = $(OURIF_ROOT)/flow/tracks.tcl

# An output buffer costs 0.07 ns of the select margin at the fast corner, so
# only the inputs get port buffers and the last gate of each select is sized
# for its load.
export BUFFER_PORTS_ARGS = -inputs

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree builder balances the free clock against the gated ones with delay
# buffers, which put 0.27 ns more on every select at the slow corner. They are
# left out, and the hold repair after the tree pads the few paths that cross.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -delay_buffer_derate 0 -no_insertion_delay \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(OURIF_ROOT)/flow/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(OURIF_ROOT)/flow/fastroute.tcl
