export DESIGN_NAME = tsense_ctrl
export DESIGN_NICKNAME = tsense_ctrl
export PLATFORM = ihp-sg13g2

TSENSE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TSENSE_ROOT := $(abspath $(TSENSE_FLOW)/..)

export VERILOG_FILES = $(TSENSE_ROOT)/rtl/tsense_ctrl.sv
export SDC_FILE = $(TSENSE_FLOW)/tsense_ctrl.sdc
export TSENSE_SDC = $(TSENSE_FLOW)/tsense_ctrl.sdc

# SYNTHESIS
# 50 MHz leaves room, so the adders keep Yosys's own carry chains (synth's
# internal ABC runs, and the operations arguments replace the platform's
# Kogge-Stone map) and cells are mapped for area. The RTL has no multiply
# operator for -booth to act on. This took the control from 22,700 to
# 16,900 um2 at synthesis, and every added cell also switches.
export SYNTH_HDL_FRONTEND = slang
# The clock gates become the kit's integrated gate (platform's cells_clkgate.v)
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export SYNTH_ARGS =
export SYNTH_OPERATIONS_ARGS = -booth
export ABC_AREA = 1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(TSENSE_FLOW)/make_tracks.tcl

# CORNERS
# Repair at the slow corner for setup and the fast one for hold
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too. Trees are built only where
# a gated clock fans out past that: the state clock (named after the first
# gate that it feeds) and the three capture clocks. clk drives two gates, and
# the counting clock six sinks, straight from their gates, because a tree
# there would switch every cycle while the control waits for stop. The trees
# use the smallest buffer, without the delay buffers that would balance the
# gates against the flops and without dummy loads. The flow's own repair
# after the tree is replaced by post_cts.tcl, which reads the SDC again with
# the clock propagated.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
    -distance_between_buffers 100 -buf_list {sg13g2_buf_1} -root_buf sg13g2_buf_1 \
    -no_insertion_delay -dont_use_dummy_load \
    -clk_nets {capture_gate.clk capture_clk square_clk temp_clk}
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TSENSE_FLOW)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(TSENSE_FLOW)/fastroute.tcl
export OR_SEED = 1

# Decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
