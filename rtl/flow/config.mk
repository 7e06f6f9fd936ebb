# ============================================================================
# config.mk : stock flow settings for the calibration logic
# ============================================================================

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
LIBERTY_DIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = isasigma_cal
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(FLOW_CONFIG_DIR)/../isasigma_cal.sv
export SDC_FILE        = $(FLOW_CONFIG_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
# slow and fast sit at the supply and temperature of the channel's ss_cold
# and ff_hot. fast_cold is the hold-worst Liberty corner of the kit, which no
# analog corner reaches.

export CORNERS             = slow fast fast_cold
export SLOW_LIB_FILES      = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES      = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export FAST_COLD_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN   = 0.1
export SETUP_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# Tie cells are padded at every legalisation to keep npc.2 clean.
export PRE_GLOBAL_PLACE_TCL            = $(FLOW_CONFIG_DIR)/padding.tcl
export PRE_DETAIL_PLACE_TCL            = $(FLOW_CONFIG_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_CONFIG_DIR)/padding.tcl
export PRE_CTS_TCL                     = $(FLOW_CONFIG_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL            = $(FLOW_CONFIG_DIR)/padding.tcl
