export DESIGN_NAME     = audiodac_logic
export DESIGN_NICKNAME = audiodac_logic
export PLATFORM        = ihp-sg13g2

export DESIGN_DIR    := $(realpath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES  = $(sort $(wildcard $(realpath $(DESIGN_DIR)/..)/rtl/*.sv))
export SDC_FILE       = $(DESIGN_DIR)/constraint.sdc

# the modulator's typed functions need the SystemVerilog frontend
export SYNTH_HDL_FRONTEND = slang

# slow and fast libraries, each timed and repaired in one session
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# synthesis for area
# The datapath has over 100 ns of slack at 6.144 MHz, and the volume multiplier
# more than doubled the cell count, so abc maps for area.
export ABC_AREA = 1

# floorplan
# The detailed router took 1110 CPU seconds at 40 % utilisation and 0.60
# density with the multiplier and the default mapping, and 360 with the area
# mapping at these settings.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.40

# the platform's tracks miss the cell grid
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# hold repair margin
export HOLD_SLACK_MARGIN = 0.1

# fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# corner slacks and output paths of the finished design
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_report.tcl
