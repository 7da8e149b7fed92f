export DESIGN_NAME     = ldo_controller
export DESIGN_NICKNAME = ldo_controller
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PAILDO_ROOT)/rtl/ldo_controller.sv
export SDC_FILE           = $(PAILDO_ROOT)/flow/ldo_controller.sdc
export PAILDO_SDC         = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# FLOORPLAN
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.65

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS   = $(PAILDO_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PAILDO_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# pre_cts.tcl keeps every clock net out of the tree builder and the clk_n inverter whole, because
# no clock net drives more than eight loads. The arguments below only matter for a net put back.
# The kit's Liberty limits fanout to 8, on clock nets too, so leaf clusters hold 8 sinks at most.
export CTS_ARGS               = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                                -distance_between_buffers 100 -delay_buffer_derate 0 -no_insertion_delay
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL            = $(PAILDO_ROOT)/flow/pre_cts.tcl
export POST_CTS_TCL           = $(PAILDO_ROOT)/flow/post_cts.tcl

# FILL
# Plain fillers only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
