# ----------------------------------------------------------------------------
# access.tcl  input pads and output pins on the pin columns
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. harness.tcl]
source [file join $harness::root tests access.tcl]
set scratch [harness::start access]
set build [file join $harness::root build]
if {[info exists ::env(DCVS_BUILD)]} { set build $::env(DCVS_BUILD) }
set cases [file join $harness::root tests cases access]
set row4 [dcvs::grid::y 4]

# ============================================================================
# Known cases
# ============================================================================

set pins [access::lef_pins [file join $cases outputs.lef]]
set columns [access::input_columns [lindex [dict get $pins A] 1] $row4]
harness::report [expr {$columns eq {0.72}}] "case pad A found on its pin column" $columns
set columns [access::input_columns [lindex [dict get $pins OFF] 1] $row4]
harness::report [expr {$columns eq {}}] "case pad OFF, between columns, found on none" $columns

lassign [access::output_tracks [lindex [dict get $pins ONE] 1]] count x
harness::report [expr {$count == 1}] "case output ONE spans one track" "$count at $x"
foreach name {SHORT_FIRST LONG_FIRST} {
    lassign [access::output_tracks [lindex [dict get $pins $name] 1]] count x
    harness::report [expr {$count == 6 && abs($x - 2.64) < 1e-6}] "case output $name takes its longer column" "$count at $x"
}

set landing [list 0.60 1.60 0.90 1.70]
set found [access::blocking $landing 0.72 $row4]
harness::report [expr {[llength $found] == 1}] "met1 0.075 um above a landing blocks it" $found
set clear [list 0.60 1.766 0.90 1.90]
set found [access::blocking $clear 0.72 $row4]
harness::report [expr {[llength $found] == 0}] "met1 0.141 um above a landing leaves it free" $found

foreach {name text pattern} {
    absent.lef  ""                                  "cannot read"
    nopin.lef   "MACRO nopin\nEND nopin\n"          "holds no PIN"
    nodir.lef   "MACRO nodir\n  PIN A\n    PORT\n      LAYER li1 ;\n        RECT 0 0 1 1 ;\n    END\n  END A\n" "no DIRECTION"
} {
    set path [file join $scratch $name]
    if {$text ne ""} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    if {![catch {access::lef_pins $path} message]} {
        harness::report 0 "$name refused" "read without error"
    } else {
        harness::report [string match "*$pattern*" $message] "$name refused" $message
    }
}

# ============================================================================
# Library
# ============================================================================

# every cell of cells/library.tcl; the tap and fillers have no signal pin
foreach cell [dict keys $dcvs::library] {
    set lef [file join $build lef $cell.lef]
    set gds [file join $build gds $cell.gds]
    if {![file readable $lef] || ![file readable $gds]} {
        harness::report 0 "$cell read" "no $lef or $gds; build the library first"
        continue
    }
    set pins [access::lef_pins $lef]
    set metal [dcvs::gds::dict_get [dcvs::gds::read_rects $gds] 68/20]
    dict for {name info} $pins {
        lassign $info direction rects
        if {$direction eq "INPUT"} {
            set columns [access::input_columns $rects $row4]
            harness::report [expr {[llength $columns] > 0}] "$cell $name pad covers a pin column on row 4" \
                [join [lmap x $columns { format %.3f $x }] " "]
            foreach x $columns {
                set found [access::blocking $metal $x $row4]
                harness::report [expr {[llength $found] == 0}] \
                    "$cell $name has a free met1 landing at ([format %.3f $x], [format %.3f $row4])" $found
            }
        } elseif {$direction eq "OUTPUT"} {
            lassign [access::output_tracks $rects] count x
            harness::report [expr {$count >= 2}] "$cell $name spans two met1 tracks on a pin column" \
                "$count tracks at x = $x"
        }
    }
}

harness::finish
quit -noprompt
