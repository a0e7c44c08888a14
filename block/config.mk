# ----------------------------------------------------------------------------
# config.mk  the adder block through the flow
# ----------------------------------------------------------------------------

export DESIGN_NAME     = adder4
export DESIGN_NICKNAME = adder4
export PLATFORM        = dcvs
export PLATFORM_DIR    = $(DCVS_ROOT)/block/platform

export SYNTH_NETLIST_FILES = $(DCVS_ROOT)/build/block/adder4.v
export SDC_FILE            = $(DCVS_ROOT)/block/adder4.sdc

# the core origin on a multiple of 0.48 um in x and of the row height in y
export DIE_AREA  = 0 0 67.2 49.95
export CORE_AREA = 4.8 3.33 62.4 46.62

export GPL_TIMING_DRIVEN   = 0
export GPL_ROUTABILITY_DRIVEN = 1
export PLACE_DENSITY       = 0.45
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_LAST_GASP      = 1
export REMOVE_ABC_BUFFERS  = 1
export DONT_BUFFER_PORTS   = 1
export SKIP_REPORT_METRICS = 1

export PRE_FLOORPLAN_TCL        = $(PLATFORM_DIR)/hooks.tcl
export PRE_GLOBAL_PLACE_TCL     = $(PLATFORM_DIR)/hooks.tcl
export PRE_RESIZE_TCL           = $(PLATFORM_DIR)/hooks.tcl
export PRE_DETAIL_PLACE_TCL     = $(PLATFORM_DIR)/hooks.tcl
export PRE_CTS_TCL              = $(PLATFORM_DIR)/hooks.tcl
export PRE_GLOBAL_ROUTE_TCL     = $(PLATFORM_DIR)/hooks.tcl
export PRE_DETAIL_ROUTE_TCL     = $(PLATFORM_DIR)/hooks.tcl
