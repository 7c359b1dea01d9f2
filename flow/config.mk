export DESIGN_NAME = opal_logic
export PLATFORM = ihp-sg13g2

export PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# synthesis
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/opal_logic.sdc
# abc maps for fb's period, the shortest of the three clocks
export ABC_CLOCK_PERIOD_IN_PS = 2759

# the kit's own Liberty at both corners, and the slow one for synthesis
export LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
# the platform's own tracks miss the cells' pin grid
export MAKE_TRACKS = $(PROJECT_DIR)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# the kit's fanout limit of 8 holds on clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The clocks that run in standby (clk_ref into the divider, clk_logic up to the clock gates and the
# synchronisers) set the logic's standby power, so the tree takes small buffers and no dummy loads.
# post_cts.tcl removes the buffers that stay on those clocks in standby.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
	-sink_clustering_size 8 -dont_use_dummy_load \
	-buf_list {sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4} -root_buf sg13g2_buf_4

# timing repair after the tree runs in post_cts.tcl, with the port delays taken from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
export OPAL_SDC = $(SDC_FILE)
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# fill without the kit's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
