# ----------------------------------------------------------------------------
# access.tcl  input pads and output pins on the pin columns
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. harness.tcl]
set scratch [harness::start access]
set build [file join $harness::root build]
if {[info exists ::env(DCVS_BUILD)]} { set build $::env(DCVS_BUILD) }

# The router lands an mcon with met1 of 0.23 um by 0.29 um on an input pin
# at row 4, so no met1 of the cell may come within m1.2 of that landing.
set landing_x [expr {$dcvs::cut / 2.0 + $dcvs::mcon_m1}]
set landing_y [expr {$dcvs::cut / 2.0 + $dcvs::mcon_m1_end}]
set m1_space  0.14
set tracks    {0.74 1.11 1.48 1.85 2.22 2.59}

# PIN name -> {direction {x1 y1 x2 y2} ...} from a LEF file
proc lef_pins {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pins [dict create]
    foreach {whole name body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1\n} $text] {
        regexp {DIRECTION (\S+)} $body -> direction
        set rects {}
        foreach {match x1 y1 x2 y2} [regexp -all -inline {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)} $body] {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
        dict set pins $name [list $direction $rects]
    }
    return $pins
}

proc on_pin_column {x} {
    set k [expr {($x - $dcvs::pin_offset) / $dcvs::pin_pitch}]
    return [expr {abs($k - round($k)) < 1e-6}]
}

foreach cell {dcvs_and2_1 dcvs_xor2_1 dcvs_ao21_1 dcvs_s2d_1 dcvs_conb_1} {
    set lef [file join $build lef $cell.lef]
    set gds [file join $build gds $cell.gds]
    if {![file readable $lef] || ![file readable $gds]} {
        harness::report 0 "$cell read" "no $lef or $gds; build the library first"
        continue
    }
    set pins [lef_pins $lef]
    set metal [dcvs::gds::dict_get [dcvs::gds::read_rects $gds] 68/20]
    dict for {name info} $pins {
        lassign $info direction rects
        if {$direction eq "INPUT"} {
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                set x [expr {($x1 + $x2) / 2.0}]
                set y [expr {($y1 + $y2) / 2.0}]
                set column [on_pin_column $x]
                harness::report $column "$cell $name pad at x = [format %.3f $x] on a pin column"
                set wx1 [expr {$x - $landing_x - $m1_space}]
                set wx2 [expr {$x + $landing_x + $m1_space}]
                set wy1 [expr {$y - $landing_y - $m1_space}]
                set wy2 [expr {$y + $landing_y + $m1_space}]
                set blocking {}
                foreach {mx1 my1 mx2 my2} $metal {
                    if {$mx1 < $wx2 - 1e-6 && $mx2 > $wx1 + 1e-6 && $my1 < $wy2 - 1e-6 && $my2 > $wy1 + 1e-6} {
                        lappend blocking [format "(%.3f %.3f %.3f %.3f)" $mx1 $my1 $mx2 $my2]
                    }
                }
                harness::report [expr {[llength $blocking] == 0}] "$cell $name has a free met1 landing on row 4" \
                    [join $blocking " "]
            }
        } elseif {$direction eq "OUTPUT"} {
            # tracks crossed by the pin's shapes along each pin column it covers
            set best 0
            set where ""
            set columns {}
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                set first [expr {int(ceil(($x1 - $dcvs::pin_offset) / $dcvs::pin_pitch - 1e-6))}]
                for {set k $first} {$dcvs::pin_offset + $k * $dcvs::pin_pitch <= $x2 + 1e-6} {incr k} {
                    lappend columns [expr {$dcvs::pin_offset + $k * $dcvs::pin_pitch}]
                }
            }
            foreach x [lsort -unique -real $columns] {
                set intervals {}
                foreach rect $rects {
                    lassign $rect x1 y1 x2 y2
                    if {$x1 <= $x - $dcvs::li_width / 2.0 + 1e-6 && $x2 >= $x + $dcvs::li_width / 2.0 - 1e-6} {
                        lappend intervals $y1 $y2
                    }
                }
                foreach piece [dcvs::gds::merge_intervals $intervals] {
                    lassign $piece lo hi
                    set spanned 0
                    foreach track $tracks {
                        if {$lo <= $track - $dcvs::m1_width / 2.0 && $hi >= $track + $dcvs::m1_width / 2.0} { incr spanned }
                    }
                    if {$spanned > $best} {
                        set best $spanned
                        set where [format "x = %.3f" $x]
                    }
                }
            }
            harness::report [expr {$best >= 2}] "$cell $name spans two met1 tracks on a pin column" "$best tracks at $where"
        }
    }
}

harness::finish
quit -noprompt
