export DESIGN_NAME = dll_ctrl
export PLATFORM = ihp-sg13g2

# the rtl list comes from the project's Makefile, passed in by scripts/flow.py
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(dir $(DESIGN_CONFIG))dll_ctrl.sdc

# the kit's own Liberty, slow and fast repaired together
export CORNERS = slow fast
export KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.3

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# a free site on each side of every cell, so that pin access has no abutting pairs to check
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, so the router spends less time on off-grid pins
export MAKE_TRACKS = $(dir $(DESIGN_CONFIG))make_tracks.tcl
export FASTROUTE_TCL = $(dir $(DESIGN_CONFIG))fastroute.tcl

# fillers without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# runtime
export ABC_AREA = 1
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP = 1
export MAX_REPAIR_TIMING_ITER = 50
export PRE_FLOORPLAN_TCL = $(dir $(DESIGN_CONFIG))repair_limit.tcl
export PRE_CTS_TCL = $(dir $(DESIGN_CONFIG))repair_limit.tcl
export PRE_GLOBAL_ROUTE_TCL = $(dir $(DESIGN_CONFIG))repair_limit.tcl

# metrics at the final report only, no power grid analysis
export SKIP_REPORT_METRICS = 1
export PRE_FINAL_REPORT_TCL = $(dir $(DESIGN_CONFIG))final_metrics.tcl
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
