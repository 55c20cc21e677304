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

# Build clock trees only on the three gated nets with more than 8 sinks, the fanout
# limit of the kit's Liberty, which switch a few times per conversion. The root and the
# gates that switch every cycle drive their 2 to 5 sinks directly. Buffering them, with
# the delay buffers that balance latency across cascaded gates, cost more power than
# the flip-flops themselves.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                  -distance_between_buffers 100 -buf_list sg13g2_buf_1 -root_buf sg13g2_buf_1 \
                  -dont_use_dummy_load -clk_nets "control_clock cycle_high_clock ones_high_clock"

# Decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The platform's tracks miss the cells' grid, which slows both routers
export MAKE_TRACKS   = $(SEATHERM_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SEATHERM_FLOW)/fastroute.tcl
