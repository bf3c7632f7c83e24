# ----------------------------------------------------------------------------
# config.mk                  ORFS configuration of the sequencer
# ----------------------------------------------------------------------------

CONFIG_DIR  := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(CONFIG_DIR)/../..)

# design
export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE           = $(CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
# At a placement density of 0.60 the detailed router spent 20 iterations on
# one stubborn violation, which 0.50 avoids.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# Tracks on the cells' 0.48 by 0.42 um grid, because the platform's own tracks
# miss it and slow the router down.
export MAKE_TRACKS   = $(CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CONFIG_DIR)/fastroute.tcl

# clock tree
# The Liberty fanout limit of 8 applies to the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair
# Hold is repaired to 0.1 ns, a margin for the 5% derate that the flow itself
# does not apply.
export HOLD_SLACK_MARGIN = 0.1

# Fill uses no decap cells, because decap cells placed after routing are not
# clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
