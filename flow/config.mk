# seatherm controller, OpenROAD flow

export DESIGN_NAME     = seatherm_ctrl
export DESIGN_NICKNAME = seatherm_ctrl
export PLATFORM        = ihp-sg13g2

SEATHERM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(SEATHERM_FLOW)/../rtl/seatherm_ctrl.sv
export SDC_FILE           = $(SEATHERM_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Use the kit's Liberty, the views that the reset test and the power report read
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# Repair at both corners, with some margin on hold
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The platform's tracks miss the cells' grid, which slows both routers
export MAKE_TRACKS   = $(SEATHERM_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SEATHERM_FLOW)/fastroute.tcl
