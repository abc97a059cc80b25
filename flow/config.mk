export DESIGN_NAME = readout
export DESIGN_NICKNAME = betrim_readout
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BETRIM_ROOT)/rtl/readout.sv $(BETRIM_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(BETRIM_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# IHP TRAPS
# The Liberty fanout limit of 8 binds the clock tree too, so leaves stay at 8 sinks and the root
# gets buffers. The platform's tracks miss the cells' grid, and decaps in the fill break DRC.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS = $(BETRIM_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(BETRIM_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
