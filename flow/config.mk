# twill_cfg on the stock ORFS flow, ihp-sg13g2
export DESIGN_NAME = twill_cfg
export PLATFORM = ihp-sg13g2

TWILL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(TWILL_FLOW)/../rtl/twill_cfg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TWILL_FLOW)/twill_cfg.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# both Liberty corners in every repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows), so we lay our own.
export MAKE_TRACKS = $(TWILL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TWILL_FLOW)/fastroute.tcl

# Clock tree: the Liberty fanout limit of 8 holds on clock nets too. CSN also reaches the SCLK registers'
# enables as data, and CTS follows it through those gates as if they gated a clock. With the 15-bit word it
# then balanced them against the load flops with 102 delay buffers in the data path (-9.6 ns of setup slack),
# so we skip that balancing. CTS_ARGS replaces the stock arguments whole.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
    -sink_clustering_size 8 -no_insertion_delay

# timing repair after the tree runs in post_cts.tcl, with the SDC read again and clocks propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TWILL_FLOW)/post_cts.tcl
export TWILL_SDC = $(SDC_FILE)

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
