# ----------------------------------------------------------------------------
# access.tcl  pin columns, router landings and output tracks of a cell
# ----------------------------------------------------------------------------

namespace eval access {
    # The router lands an mcon with met1 of 0.23 um by 0.29 um on an input
    # pin at row 4, so no met1 of the cell may come within m1.2 of it.
    variable landing_x [expr {$dcvs::cut / 2.0 + $dcvs::mcon_m1}]
    variable landing_y [expr {$dcvs::cut / 2.0 + $dcvs::mcon_m1_end}]
    variable m1_space  0.14
    variable tracks    {0.74 1.11 1.48 1.85 2.22 2.59}
}

# PIN name -> {direction {{x1 y1 x2 y2} ...}} of a LEF file
proc access::lef_pins {path} {
    if {![file readable $path]} { error "access: cannot read $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pins [dict create]
    foreach {whole name body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1\n} $text] {
        if {![regexp {DIRECTION (\S+)} $body -> direction]} {
            error "access: PIN $name of $path has no DIRECTION"
        }
        set rects {}
        foreach {match x1 y1 x2 y2} [regexp -all -inline {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)} $body] {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
        if {[llength $rects] == 0} { error "access: PIN $name of $path has no RECT" }
        dict set pins $name [list $direction $rects]
    }
    if {[dict size $pins] == 0} { error "access: $path holds no PIN" }
    return $pins
}

# Pin columns (x in um) fully crossed by a rectangle
proc access::columns {rect} {
    lassign $rect x1 y1 x2 y2
    set half [expr {$dcvs::cut / 2.0}]
    set found {}
    set first [expr {int(ceil(($x1 - $dcvs::pin_offset) / $dcvs::pin_pitch - 1e-6))}]
    for {set k $first} {$dcvs::pin_offset + $k * $dcvs::pin_pitch <= $x2 + 1e-6} {incr k} {
        set x [expr {$dcvs::pin_offset + $k * $dcvs::pin_pitch}]
        if {$x1 <= $x - $half + 1e-6 && $x2 >= $x + $half - 1e-6} { lappend found $x }
    }
    return $found
}

# Pin columns on which an input's shapes hold a landing at y
proc access::input_columns {rects y} {
    set found {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$y1 > $y - $dcvs::cut / 2.0 + 1e-6 || $y2 < $y + $dcvs::cut / 2.0 - 1e-6} continue
        lappend found {*}[columns $rect]
    }
    return [lsort -unique -real $found]
}

# met1 rectangles {x1 y1 x2 y2 ...} within m1.2 of a landing at (x, y)
proc access::blocking {metal x y} {
    variable landing_x
    variable landing_y
    variable m1_space
    set wx1 [expr {$x - $landing_x - $m1_space}]
    set wx2 [expr {$x + $landing_x + $m1_space}]
    set wy1 [expr {$y - $landing_y - $m1_space}]
    set wy2 [expr {$y + $landing_y + $m1_space}]
    set found {}
    foreach {mx1 my1 mx2 my2} $metal {
        if {$mx1 < $wx2 - 1e-6 && $mx2 > $wx1 + 1e-6 && $my1 < $wy2 - 1e-6 && $my2 > $wy1 + 1e-6} {
            lappend found [list $mx1 $my1 $mx2 $my2]
        }
    }
    return $found
}

# Most met1 tracks that one pin column of an output crosses: {tracks x}
proc access::output_tracks {rects} {
    variable tracks
    set best 0
    set where ""
    set all {}
    foreach rect $rects { lappend all {*}[columns $rect] }
    foreach x [lsort -unique -real $all] {
        set intervals {}
        foreach rect $rects {
            if {$x in [columns $rect]} {
                lappend intervals [lindex $rect 1] [lindex $rect 3]
            }
        }
        foreach piece [dcvs::gds::merge_intervals $intervals] {
            lassign $piece lo hi
            set spanned 0
            foreach track $tracks {
                if {$lo <= $track - $dcvs::m1_width / 2.0 + 1e-6 && $hi >= $track + $dcvs::m1_width / 2.0 - 1e-6} {
                    incr spanned
                }
            }
            if {$spanned > $best} {
                set best $spanned
                set where $x
            }
        }
    }
    return [list $best $where]
}
