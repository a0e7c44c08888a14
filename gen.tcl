# ----------------------------------------------------------------------------
# gen.tcl  loads the dcvs generator into Magic
# ----------------------------------------------------------------------------

set dcvs_root [file dirname [file normalize [info script]]]
foreach part {template grid device route readback sizing topology place cell library} {
    source [file join $dcvs_root tcl dcvs $part.tcl]
}
source [file join $dcvs_root cells library.tcl]
unset part
