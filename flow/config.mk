# ============================================================================
# config.mk  ORFS design configuration of the trim FSM
# ============================================================================

BLURO_FLOW := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
BLURO_ROOT := $(realpath $(BLURO_FLOW)/..)

export DESIGN_NAME        = bluro_trim
export DESIGN_NICKNAME    = bluro_trim
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(BLURO_ROOT)/rtl/bluro_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(BLURO_FLOW)/constraint.sdc

# ----------------------------------------------------------------------------
# Library corners
# ----------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The power ring reaches 16.5 um beyond the core, so the core is held 20 um
# inside the die. A 100 um core was 84% full and slow to route, and this
# one is about half full.
export DIE_AREA           = 0 0 170 170
export CORE_AREA          = 20 20 150 150
export PLACE_DENSITY      = 0.60

# The platform's own tracks miss the cells' grid.
export MAKE_TRACKS        = $(BLURO_FLOW)/tracks.tcl
export FASTROUTE_TCL      = $(BLURO_FLOW)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock nets too. With 100 um between
# buffers the root drove all 16 leaf buffers, and 50 um adds a level.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 50

# ----------------------------------------------------------------------------
# Fill and routing
# ----------------------------------------------------------------------------
# Decap cells are left out of the fill, and the fill is placed ahead of
# detailed routing so that the router's own check covers it.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(BLURO_FLOW)/fill.tcl
export OR_SEED              = 1

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
# The stock metrics give only the worst slack over both corners.
export POST_FINAL_REPORT_TCL = $(BLURO_FLOW)/corners.tcl
