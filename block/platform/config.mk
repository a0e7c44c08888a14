# ----------------------------------------------------------------------------
# config.mk  flow platform of the dcvs row
# ----------------------------------------------------------------------------
# The technology LEF is the kit's sky130_fd_sc_hd one, which defines nwell
# and pwell, and the KLayout technology is sky130hd's, whose LEF/DEF map
# writes the router's vias on the kit's layers (sky130hs's put them on
# numbered layers of their own). RC settings come from sky130hs. All are
# read from $(PDK_ROOT) and $(FLOW_HOME) at run time.

export PROCESS = 130

export TECH_LEF        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
export SC_LEF          = $(DCVS_ROOT)/lef/dcvs_site.lef
export ADDITIONAL_LEFS = $(wildcard $(DCVS_ROOT)/lef/dcvs_*_?.lef)
export LIB_FILES       = $(DCVS_ROOT)/lib/oscascodegrid__tt_025C_1v80.lib
export GDS_FILES       = $(wildcard $(DCVS_ROOT)/build/gds/dcvs_*_?.gds)

export DONT_USE_CELLS  =
export FILL_CELLS      = dcvs_fill_1 dcvs_fill_2 dcvs_fill_4

export TIEHI_CELL_AND_PORT = dcvs_conb_1 HI
export TIELO_CELL_AND_PORT = dcvs_conb_1 LO
export SKIP_REPAIR_TIE_FANOUT = 1

export PLACE_SITE    = dcvs
export IO_PLACER_H  ?= met3
export IO_PLACER_V  ?= met2

export PDN_TCL       = $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = dcvs_tap_1
export TAPCELL_TCL   = $(PLATFORM_DIR)/tapcell.tcl

export MIN_ROUTING_LAYER     = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER     = met5

export SKY130HS          = $(FLOW_HOME)/platforms/sky130hs
export KLAYOUT_TECH_FILE = $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt
export SET_RC_TCL        = $(SKY130HS)/setRC.tcl
export RCX_RULES         = $(SKY130HS)/rcx_patterns.rules
export FASTROUTE_TCL     = $(SKY130HS)/fastroute.tcl

export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER     ?= met1
