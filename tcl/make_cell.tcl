# ----------------------------------------------------------------------------
# make_cell.tcl  batch build of one library cell
# ----------------------------------------------------------------------------
# Environment: DCVS_CELL (name), DCVS_OUT (folder), DCVS_FREE (1 for -grid off).

source [file join [file dirname [file normalize [info script]]] .. gen.tcl]

set free [expr {[info exists ::env(DCVS_FREE)] && $::env(DCVS_FREE) eq "1"}]
if {[catch {dcvs::library_cell $::env(DCVS_CELL) $::env(DCVS_OUT) $free} message]} {
    puts stderr "make_cell: $message"
    exit 1
}
puts "make_cell: built $message in $::env(DCVS_OUT)"
quit -noprompt
