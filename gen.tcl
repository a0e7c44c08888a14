# ----------------------------------------------------------------------------
# gen.tcl  loads the dcvs generator into Magic
# ----------------------------------------------------------------------------

set dcvs_home [file join [file dirname [file normalize [info script]]] tcl dcvs]
foreach part {template grid device route readback sizing topology cell} {
    source [file join $dcvs_home $part.tcl]
}
unset part
