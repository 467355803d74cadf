FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = wake_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/wake_seq.sv
export SDC_FILE = $(FLOW_DIR)/wake_seq.sdc

# synthesis options
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# timing corners
# the flow repairs each corner only with both loaded.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# die and core
# the power grid's TopMetal1 stripes need a core about 54 um wide, and its
# ring sits in the 20 um between core and die edge. the core's corners lie on
# the 0.48 um site and the 3.78 um row.
export DIE_AREA = 0 0 100 104
export CORE_AREA = 20.16 22.68 80.16 83.16

# clock tree
# the Liberty fanout limit of 8 holds on the tree too. CTS_ARGS replaces the
# stock arguments whole, so they are repeated here. no dummy loads are
# inserted, since the final report's worst-path image stops on the unrouted
# output of one and the flow never ends.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
	-sink_clustering_size $(CTS_CLUSTER_SIZE) -dont_use_dummy_load

# timing repair
export HOLD_SLACK_MARGIN = 0.1

# routing options
# flow/run.py passes MAKE_TRACKS, tracks on the cells' grid.
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3
export OR_SEED = 1

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
