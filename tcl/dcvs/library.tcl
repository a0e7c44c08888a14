# ----------------------------------------------------------------------------
# library.tcl  dcvs::library, every cell of cells/library.tcl
# ----------------------------------------------------------------------------

namespace eval dcvs {
    variable library {}
}

# One cell of the library, gridded into OUT or free into OUT/free.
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

# Corners that the characteriser knows, from char/char.tcl itself
proc dcvs::char_corners {} {
    set child [interp create]
    try {
        $child eval [list source [file join $::dcvs_root char char.tcl]]
        return [$child eval {dict keys $char::corners}]
    } finally {
        interp delete $child
    }
}

# Cells of the library at the drives asked for; cells without inputs (tie,
# tap, fillers) have no drive to choose and are always built.
proc dcvs::library_cells {drives} {
    variable library
    set cells {}
    dict for {name call} $library {
        set type [lindex $call 0]
        set inputs [lmap {port class} [dict get [plan $type] ports] {
            expr {$class eq "input" ? $port : [continue]}
        }]
        set options [lrange $call 1 end]
        set drive [expr {[dict exists $options -drive] ? [dict get $options -drive] : 1}]
        if {[llength $inputs] == 0 || $drive in $drives} {
            lappend cells $name
        }
    }
    return $cells
}

# dcvs::library -drives {1 2 4} -corners {tt ss} builds every cell of those
# drives, gridded into OUT and free into OUT/free, extracts it and writes
# Liberty at those corners, by the same make steps as the library build.
# Returns the cells built.
proc dcvs::library {args} {
    set options [dict create -drives $dcvs::drives -corners {tt ss} -out build -free 1]
    if {[llength $args] % 2 != 0} {
        error "dcvs: option '[lindex $args end]' has no value"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "dcvs: unknown option '$name' (known: [join [dict keys $options] {, }])"
        }
        dict set options $name $value
    }
    set drives [dict get $options -drives]
    set corners [dict get $options -corners]
    if {[llength $drives] == 0} { error "dcvs: -drives names no drive" }
    foreach drive $drives {
        if {$drive ni $dcvs::drives} {
            error "dcvs: drive '$drive' is not one of $dcvs::drives"
        }
    }
    set known [char_corners]
    if {[llength $corners] == 0} { error "dcvs: -corners names no corner" }
    foreach corner $corners {
        if {$corner ni $known} {
            error "dcvs: corner '$corner' is not one of $known"
        }
    }
    set free [dict get $options -free]
    if {![string is boolean -strict $free]} {
        error "dcvs: -free '$free' is neither 1 nor 0"
    }

    set cells [library_cells $drives]
    set targets [list cells lib]
    if {$free} { lappend targets free }
    set out [file normalize [dict get $options -out]]
    exec make -C $::dcvs_root -j[exec nproc] BUILD=$out CELLS=$cells CORNERS=$corners {*}$targets \
        >@ stdout 2>@ stderr
    return $cells
}
