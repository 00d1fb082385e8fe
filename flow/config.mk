# plumram_bist_ctrl through OpenROAD-flow-scripts on ihp-sg13g2 (make -C $FLOW_HOME DESIGN_CONFIG=<this file>)
# Only the controller (VDDT) is routed here. The test mux and isolation (rtl/plumram_testmux.sv)
# are 38 kit cells on the always-on rail, written cell by cell: they sit in the pins' path to the
# core and on the other side of the VDDT boundary, where the flow's hold buffers and resizing
# would add always-on leakage and move the pin contract; flow/run.sh times them alone
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# Design
export DESIGN_NAME     = plumram_bist_ctrl
export DESIGN_NICKNAME = plumram_bist_ctrl
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(abspath $(FLOW_DIR)/../rtl/plumram_bist_ctrl.sv)
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# area over speed: 10 ns is slack (the controller's leakage is off with VDDT in SLEEP and awake)
export ABC_AREA        = 1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Corners: the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, repaired at both
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold repaired to 50 ps over the 5% derate, against the router's and extraction's shifts
export HOLD_SLACK_MARGIN = 0.05

# Clock tree: Liberty's fanout limit of 8 binds the leaves, and the root needs a buffer distance
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing: tracks on the cells' grid (0.48 x, 0.42 y; the platform's miss it) and a layer
# adjustment of 0.3 in place of the platform's FastRoute script
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Fill: filler cells only; a decap_4 leaks 0.33 nA at typical (Liberty), as much as a flop
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# No port buffers: each port meets one isolation gate or a short net to the core's Q
export DONT_BUFFER_PORTS = 1
