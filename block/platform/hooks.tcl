# ----------------------------------------------------------------------------
# hooks.tcl  the written netlist kept as it is through the flow
# ----------------------------------------------------------------------------
# The library has no buffer yet, so the repair steps and clock tree
# synthesis, which would stop on its absence, are replaced by steps that do
# nothing. block/check_routed.sh holds the routed instances to the written
# netlist. Cells are not marked dont_touch, because that kept the global
# connection of pdn.tcl off their supply pins.

proc repair_design_helper {args} { puts "hooks: repair_design skipped; the library has no buffer" }
proc repair_timing_helper {args} { puts "hooks: repair_timing skipped; the library has no buffer" }
proc repair_clock_inverters {args} { puts "hooks: repair_clock_inverters skipped; the block has no clock" }
proc clock_tree_synthesis {args} { puts "hooks: clock_tree_synthesis skipped; the block has no clock" }
proc remove_buffers {args} { puts "hooks: remove_buffers skipped; the netlist is kept as written" }
