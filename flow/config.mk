# Khomet controller on the kit's stock OpenROAD flow
export DESIGN_NAME = khomet_ctrl
export DESIGN_NICKNAME = khomet_ctrl
export PLATFORM = ihp-sg13g2

# design files
export KHOMET_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export KHOMET_ROOT := $(abspath $(KHOMET_FLOW)/..)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(KHOMET_ROOT)/rtl/khomet_clock_gate.sv $(KHOMET_ROOT)/rtl/khomet_gamma_table.sv \
  $(KHOMET_ROOT)/rtl/khomet_ctrl.sv
export VERILOG_DEFINES = -D KHOMET_SG13G2_ICG
export SDC_FILE = $(KHOMET_FLOW)/khomet_ctrl.sdc

# The flow unsets SDC_FILE before the tree is built, so the post-tree step reads this copy of the path.
export KHOMET_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(KHOMET_FLOW)/make_tracks.tcl

# The flow's timing repair after the tree runs in POST_CTS_TCL instead, once the SDC has been read
# again to count its port budgets from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KHOMET_FLOW)/post_cts.tcl

# The kit's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# CTS sizes the tree's buffers by the core's side. The gamma table more than doubled the core, which
# took them from buf_4 and buf_8 to buf_8 and buf_16 and doubled the tree's power, so their load
# limits are derated by 0.02 instead of 0.01. The smaller pair still meets every slew and load
# limit at the slow corner. CTS_ARGS replaces the flow's own arguments, so it repeats them.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -sink_buffer_max_cap_derate 0.02

# routing
export FASTROUTE_TCL = $(KHOMET_FLOW)/fastroute.tcl

# The fillers leave out the platform's decap cells and go in ahead of detailed routing, which
# signoff's notes on closing a stock flow (ihp-sg13g2) found clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(KHOMET_FLOW)/fill.tcl
