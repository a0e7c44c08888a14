# ----------------------------------------------------------------------------
# make_study.tcl  batch run of the contact pitch study
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. gen.tcl]

set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd gds]
if {[catch {dcvs::pitchstats [file join $dcvs_root build free gds] $kit} message]} {
    puts stderr "make_study: $message"
    exit 1
}
puts $message
quit -noprompt
