# ----------------------------------------------------------------------------
# gen.tcl  loads the dcvs generator into Magic
# ----------------------------------------------------------------------------

set dcvs_root [file dirname [file normalize [info script]]]
foreach part {template grid device route readback sizing topology place cell library pitchstats} {
    source [file join $dcvs_root tcl dcvs $part.tcl]
}
if {[file exists [file join $dcvs_root tcl dcvs grid_auto.tcl]]} {
    source [file join $dcvs_root tcl dcvs grid_auto.tcl]
}
source [file join $dcvs_root cells library.tcl]
unset part
