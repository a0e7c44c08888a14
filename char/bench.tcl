# ----------------------------------------------------------------------------
# bench.tcl  time of the characterisation sessions at both corners
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]

namespace eval bench {
    # sensitising events of the first release, every drive
    variable release_events 162
}

# The logic cells in order, again and again, until their events reach count
proc bench::entries {count} {
    set entries {}
    set events 0
    while {$events < $count} {
        foreach name $char::logic_cells {
            lappend entries $name
            incr events [llength [char::unique_events $name]]
            if {$events >= $count} break
        }
    }
    return $entries
}

# The tt and ss sessions of entries side by side; one line a corner
proc bench::run {label entries} {
    set decks {}
    set tags [dict create]
    foreach corner {tt ss} {
        set folder [file join [char::build] char-bench $label $corner]
        dict set tags $corner [char::prepare $corner $folder $entries]
        lappend decks [file join $folder char.sp]
    }
    char::ngspice_all $decks
    foreach corner {tt ss} {
        set run [char::collect [file join [char::build] char-bench $label $corner] [dict get $tags $corner]]
        puts [format "%-8s %-3s %5d %7d %6d %10d %8.1f" $label $corner [llength $entries] \
            [dict get $run events] [dict get $run transients] [dict get $run points] [dict get $run seconds]]
    }
}

puts "set      corner cells  events  trans     points  seconds"
if {[catch {
    bench::run library $char::logic_cells
    bench::run release [bench::entries $bench::release_events]
} message]} {
    puts stderr $message
    exit 1
}
