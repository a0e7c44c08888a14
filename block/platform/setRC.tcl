# ----------------------------------------------------------------------------
# setRC.tcl  layer RC of sky130hs, read from the flow at run time
# ----------------------------------------------------------------------------

source $::env(FLOW_HOME)/platforms/sky130hs/setRC.tcl
