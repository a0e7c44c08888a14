# ----------------------------------------------------------------------------
# harness.tcl  result lines and scratch folders for generator tests
# ----------------------------------------------------------------------------

namespace eval harness {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable suite   ""
    variable count   0
    variable scratch ""
}

source [file join $harness::root gen.tcl]

# ============================================================================
# Suite
# ============================================================================

proc harness::start {name} {
    variable suite
    variable scratch
    set suite $name
    set base /tmp
    if {[info exists ::env(DCVS_TEST_SCRATCH)]} {
        set base $::env(DCVS_TEST_SCRATCH)
    }
    set scratch [file join $base $name.[pid]]
    file delete -force $scratch
    file mkdir $scratch
    return $scratch
}

# One line per case. The runner reads these lines and the closing DONE line,
# so they go out unbuffered ahead of Magic's own output.
proc harness::report {ok what {detail ""}} {
    variable suite
    variable count
    incr count
    set line "[expr {$ok ? "PASS" : "FAIL"}] $suite: $what"
    if {$detail ne ""} {
        append line " ($detail)"
    }
    puts stdout $line
    flush stdout
}

# A case that fails but is a listed miss: printed and counted, and failing
# nothing
proc harness::miss {what} {
    variable suite
    variable count
    incr count
    puts stdout "MISS $suite: $what"
    flush stdout
}

proc harness::note {text} {
    variable suite
    puts stdout "NOTE $suite: $text"
    flush stdout
}

proc harness::finish {} {
    variable suite
    variable count
    variable scratch
    file delete -force $scratch
    puts stdout "DONE $suite $count"
    flush stdout
}

# ============================================================================
# Helpers
# ============================================================================

# A folder that may not exist yet, handed out empty
proc harness::folder {name} {
    variable scratch
    set path [file join $scratch $name]
    file delete -force $path
    return $path
}

# Every entry under a folder, hidden ones included
proc harness::entries {path} {
    if {![file isdirectory $path]} {
        return {}
    }
    set found {}
    foreach entry [glob -nocomplain -directory $path * .*] {
        if {[file tail $entry] in {. ..}} continue
        lappend found $entry
        lappend found {*}[entries $entry]
    }
    return $found
}

# True when value appears in text as a whole token, not inside a longer one
proc harness::names {text value} {
    set quoted [regsub -all {[][{}()*+?.\\^$|]} $value {\\&}]
    return [regexp -- "(^|\[^A-Za-z0-9_.-\])${quoted}(\[^A-Za-z0-9_.\]|\$)" $text]
}

# ============================================================================
# Layouts
# ============================================================================

# A fresh, empty scratch cell in the edit window
proc harness::fresh_cell {name} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    cellname create $name
    load $name
    snap internal
}
