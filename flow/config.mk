FLOW_FOLDER := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = tonebiquad_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_FOLDER)/../rtl/tonebiquad_ctrl.sv)
export SDC_FILE = $(abspath $(FLOW_FOLDER)/constraint.sdc)
export SYNTH_HDL_FRONTEND = slang

# the Liberty nearest each end of the VCCD range
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# extraction for the final timing, slow with max RC, fast with min RC
RC_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane
export SLOW_RC_RULES = $(RC_RULES)/rules.openrcx.sky130A.max.calibre
export FAST_RC_RULES = $(RC_RULES)/rules.openrcx.sky130A.min.calibre

# core wide enough for one met4 and one met5 strap of the stock grid
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 7

# conb_1 beside some cells breaks npc.2, so pad it before each legalisation
export PRE_GLOBAL_PLACE_TCL = $(abspath $(FLOW_FOLDER)/padding.tcl)
export PRE_DETAIL_PLACE_TCL = $(abspath $(FLOW_FOLDER)/padding.tcl)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(abspath $(FLOW_FOLDER)/padding.tcl)
export PRE_CTS_TCL = $(abspath $(FLOW_FOLDER)/padding.tcl)
export PRE_GLOBAL_ROUTE_TCL = $(abspath $(FLOW_FOLDER)/padding.tcl)
