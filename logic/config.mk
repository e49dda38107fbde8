# ---------------------------------------------------------------------------
# config.mk : stock flow settings for the trim register
# ---------------------------------------------------------------------------

LOGIC_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME   = ishrms_trim
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(LOGIC_DIR)/ishrms_trim.sv
export SDC_FILE      = $(LOGIC_DIR)/ishrms_trim.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs
export TRIM_SDC_FILE = $(LOGIC_DIR)/ishrms_trim.sdc

# ---------------------------------------------------------------- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ---------------------------------------------------------------- floorplan
# The core is kept wide enough for one strap pair of the stock grid on
# TopMetal1 and TopMetal2 (13.6 um offset and 40 um of straps), which a
# utilization-sized core of six registers misses.
# Its corners sit on the 0.48 um site and 3.78 um row grid.
export DIE_AREA    = 0 0 96 98
export CORE_AREA   = 17.76 18.9 77.76 79.38
export MAKE_TRACKS = $(LOGIC_DIR)/tracks.tcl

# ---------------------------------------------------------------- clock tree and repair
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LOGIC_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.2

# ---------------------------------------------------------------- routing
export FASTROUTE_TCL        = $(LOGIC_DIR)/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(LOGIC_DIR)/fill.tcl
export OR_SEED              = 1

# ---------------------------------------------------------------- reports
export POST_FINAL_REPORT_TCL = $(LOGIC_DIR)/corner_slack.tcl
