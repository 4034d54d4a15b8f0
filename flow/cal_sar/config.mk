CAL_SAR_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CAL_SAR_ROOT := $(abspath $(CAL_SAR_HOME)/../..)
CAL_SAR_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = cal_sar
export PLATFORM    = ihp-sg13g2

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(CAL_SAR_ROOT)/rtl/cal_sar.sv
export SDC_FILE      = $(CAL_SAR_HOME)/constraint.sdc

# CORNERS
# The kit's own Liberty, at both ends and for synthesis, replaces the platform's older copy.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CAL_SAR_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(CAL_SAR_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(CAL_SAR_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(CAL_SAR_HOME)/make_tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# TIMING REPAIR
# Repair after the tree runs in the post-CTS hook, once the SDC has been read again against
# the built tree. SDC_FILE is unset by then, so its path goes under a name of our own.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CAL_SAR_HOME)/post_cts.tcl
export CAL_SAR_SDC            = $(SDC_FILE)

# ROUTING
export FASTROUTE_TCL = $(CAL_SAR_HOME)/fastroute.tcl

# The reference SDC written after global routing drops the clock's waveform, which this
# hook records before the step and restores after it.
export PRE_GLOBAL_ROUTE_TCL  = $(CAL_SAR_HOME)/clock_waveform.tcl
export POST_GLOBAL_ROUTE_TCL = $(CAL_SAR_HOME)/clock_waveform.tcl

# FILL
# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
