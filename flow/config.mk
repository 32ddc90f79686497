# ----------------------------------------------------------------------
# config.mk                ORFS configuration of the control logic
# ----------------------------------------------------------------------

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
CELL_LIB    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = equalizer_control
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_DIR)/logic/equalizer_control.sv
export SDC_FILE           = $(FLOW_DIR)/equalizer_control.sdc
export SYNTH_HDL_FRONTEND = slang

# The gate netlist of logic/Makefile, which maps for area, is placed as
# it is. The flow's own synthesis maps for speed, with more cells to leak.
export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/build/logic/equalizer_control_gates.v

# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

# The kit's own views, which are newer than the platform's copies. The
# platform marks sg13g2_lgcp_1 dont_use, which stops the tools adding one
# and leaves the logic's own clock gate in place.
export LIB_FILES      = $(CELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(CELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------
# Floorplan, placement and routing
# ----------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Decap cells placed as fill after detailed routing are not clean.
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2

# A site of space beside each cell eases the crowded Via1 pads on Metal2,
# where the detailed router meets most of its violations.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The platform's own routing script fixes the layer adjustment at 0.05,
# so it is left out and the flow's default script takes 0.3.
export MAKE_TRACKS              = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# ----------------------------------------------------------------------
# Power-down leakage
# ----------------------------------------------------------------------

# Every cell leaks in power-down, about 6 nA a buffer and 20 nA a
# flip-flop at fast and 85 C, against 10 uA for the whole macro. Ports
# drive the logic directly, with their 20 fF load, and the clock tree is
# built of sg13g2_buf_2 without dummy loads.
export DONT_BUFFER_PORTS = 1

# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                  -sink_clustering_size 8 -sink_clustering_max_diameter 60 \
                  -distance_between_buffers 100 -buf_list {sg13g2_buf_2}

export HOLD_SLACK_MARGIN = 0.02

# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
