# ----------------------------------------------------------------------------
# library.tcl  dcvs::library, every cell of cells/library.tcl
# ----------------------------------------------------------------------------

namespace eval dcvs {
    variable library {}
}

# One cell of the library, gridded or free, into OUT.
proc dcvs::library_cell {name out {free 0}} {
    variable library
    if {![dict exists $library $name]} {
        error "dcvs: $name is not in cells/library.tcl"
    }
    set call [dict get $library $name]
    set options [lrange $call 1 end]
    if {$free} {
        dict set options -grid off
    }
    dict set options -out $out
    set made [dcvs::cell [lindex $call 0] {*}$options]
    if {$made ne $name} {
        error "dcvs: cells/library.tcl names $name but the call draws $made"
    }
    return $made
}

# Every cell, gridded into OUT and free into OUT/free.
proc dcvs::library {args} {
    variable library
    set options [dict create -out build -free 1]
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "dcvs: unknown option '$name' (known: [join [dict keys $options] {, }])"
        }
        dict set options $name $value
    }
    set out [dict get $options -out]
    set made {}
    foreach name [dict keys $library] {
        lappend made [library_cell $name $out]
        if {[dict get $options -free]} {
            library_cell $name [file join $out free] 1
        }
    }
    return $made
}
