# kabrbl_ctrl flow settings

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = kabrbl_ctrl
export PLATFORM = ihp-sg13g2

# Read the RTL with slang, as the project's own synthesis does
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/kabrbl_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/kabrbl_ctrl.sdc
export KABRBL_SDC = $(SDC_FILE)

# Time and repair both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Keep every clock buffer within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put the tracks on the cells' grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill with filler cells alone, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Build the tree without non-default rules, since repair_timing after it stops on ODB-0445
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) -apply_ndr none

# Read the constraints again after global routing, whose reference SDC drops the waveform
export POST_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/restore_clock.tcl
