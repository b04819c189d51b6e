ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = colamp_seq
export DESIGN_NICKNAME = colamp_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ROOT)/rtl/colamp_seq.sv
export SDC_FILE = $(ROOT)/flow/constraint.sdc

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# Core edges sit on the site width (0.48 um) and on whole rows (3.78 um), so the tracks below line up with the cells.
export DIE_AREA = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.4

# The platform's tracks miss the cell grid and slow the router down.
export MAKE_TRACKS = $(WORK_HOME)/tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# CLOCK TREE
# Liberty caps fanout at 8, and the tree is held to it as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Decap cells break rule M1.b, so only plain fillers go in.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
