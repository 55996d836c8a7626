export DESIGN_NAME     = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(JACTAP_ROOT)/rtl/cal_ctrl.sv
export SDC_FILE      = $(JACTAP_ROOT)/flow/cal_ctrl.sdc
export JACTAP_SDC    = $(JACTAP_ROOT)/flow/cal_ctrl.sdc

# both corners from the PDK's own Liberty
export STDCELL_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES       = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 500000

# floorplan and placement
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# the clock tree obeys the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, with port delays taken from the built tree
export HOLD_SLACK_MARGIN      = 0.15
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(JACTAP_ROOT)/flow/post_cts.tcl

# tracks on the cell grid, and lighter congestion derating
export MAKE_TRACKS   = $(JACTAP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(JACTAP_ROOT)/flow/fastroute.tcl

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
