FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = addro_search
export DESIGN_NICKNAME = addro_search
export PLATFORM = ihp-sg13g2

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_SOURCES)/../rtl/addro_search.sv
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc

# The platform reads the first period in the SDC, which is REFCLK's, so ABC is given DIV8's.
export ABC_CLOCK_PERIOD_IN_PS = 2500

# FLOORPLAN
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export MAKE_TRACKS = $(FLOW_SOURCES)/tracks.tcl

# PINS
# The core ring ties every Metal1 rail to TopMetal1 at the left and right edges through stacked vias on Metal2 to
# Metal5, and a pin between them leaves the detailed router a spacing conflict with the supply that it repairs
# only after minutes of rework. The pins are kept to the top and bottom edges, clear of the corners, where the
# ring uses TopMetal2 alone.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:* -corner_avoidance 20

# CORNERS AND REPAIR
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# CLOCK TREE
# Liberty limits every driver to a fanout of 8, the tree's leaves and root included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Only the gated clocks get a tree. REFCLK and DIV8 reach the clock gates and the synchronisers that stay clocked
# straight from their pins, because a buffer there would switch at every edge while the search is idle. CTS_ARGS
# replaces the flow's own arguments, so those are repeated.
# The gated REFCLK tree is shorter than the buffer distance, so its branching points get buffers of their own.
# Without them its root drives all 16 leaf buffers.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -branching_point_buffers_distance 20 -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -clk_nets {refclk_gated div8_gated}

# ROUTING
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

# Fill comes after detailed routing, which never sees it, so decap cells with their own Metal1 are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
