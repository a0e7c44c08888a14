# ----------------------------------------------------------------------------
# readback.tcl  GDS read-back of cut positions and device widths
# ----------------------------------------------------------------------------

namespace eval dcvs::gds {}

# ============================================================================
# Stream reader
# ============================================================================

# Rectangles of a flat GDS file as a dict "layer/datatype" -> {x1 y1 x2 y2 ...}
# in um. Any boundary that is not an axis-aligned rectangle is an error.
proc dcvs::gds::read_rects {path} {
    if {![file readable $path]} {
        error "dcvs: GDS file $path cannot be read"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set rects [dict create]
    set pos 0
    set size [string length $data]
    set ended 0
    if {$size < 4 || [binary scan $data "@2cu" first_type] != 1 || $first_type != 0} {
        error "dcvs: $path is not a GDS stream (no HEADER record)"
    }
    set dbu_um 0.001
    set in_boundary 0
    set layer ""
    set datatype ""
    while {$pos + 4 <= $size} {
        binary scan $data "@${pos}Sucu" length rectype
        if {$length < 4 || $pos + $length > $size} {
            error "dcvs: GDS file $path has a record of length $length at byte $pos of $size"
        }
        set body_at [expr {$pos + 4}]
        set body_len [expr {$length - 4}]
        switch -- $rectype {
            3 {
                # UNITS: user units per dbu, metres per dbu (8-byte reals)
                binary scan $data "@${body_at}a8a8" first second
                set dbu_um [expr {[real8 $second] * 1e6}]
            }
            8 { set in_boundary 1 }
            13 {
                binary scan $data "@${body_at}S" layer
            }
            14 {
                binary scan $data "@${body_at}S" datatype
            }
            16 {
                if {$in_boundary} {
                    set count [expr {$body_len / 4}]
                    binary scan $data "@${body_at}I${count}" coords
                    dict lappend rects "$layer/$datatype" {*}[rect_of $coords $dbu_um $path]
                }
            }
            17 { set in_boundary 0 }
            4 {
                set ended 1
                break
            }
        }
        set pos [expr {$pos + $length}]
    }
    if {!$ended} {
        error "dcvs: GDS file $path ends at byte $size without ENDLIB"
    }
    return $rects
}

# GDS 8-byte excess-64 real
proc dcvs::gds::real8 {bytes} {
    binary scan $bytes cu1cu7 first rest
    set sign [expr {($first & 0x80) ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    set mantissa 0.0
    set scale 1.0
    foreach byte $rest {
        set scale [expr {$scale / 256.0}]
        set mantissa [expr {$mantissa + $byte * $scale}]
    }
    return [expr {$sign * $mantissa * pow(16.0, $exponent)}]
}

proc dcvs::gds::rect_of {coords dbu_um path} {
    if {[llength $coords] != 10} {
        error "dcvs: $path holds a boundary with [expr {[llength $coords] / 2}] points; only rectangles are read back"
    }
    # closed, and every edge parallel to an axis
    if {[lindex $coords 0] != [lindex $coords 8] || [lindex $coords 1] != [lindex $coords 9]} {
        error "dcvs: $path holds a boundary that is not closed"
    }
    foreach {x1 y1} [lrange $coords 0 7] {x2 y2} [lrange $coords 2 9] {
        set dx [expr {$x2 - $x1}]
        set dy [expr {$y2 - $y1}]
        if {($dx == 0) == ($dy == 0)} {
            error "dcvs: $path holds a boundary that is not an axis-aligned rectangle"
        }
    }
    set xs {}
    set ys {}
    foreach {x y} [lrange $coords 0 7] {
        lappend xs $x
        lappend ys $y
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    if {[llength $xs] != 2 || [llength $ys] != 2} {
        error "dcvs: $path holds a boundary that is not an axis-aligned rectangle"
    }
    return [list [expr {[lindex $xs 0] * $dbu_um}] [expr {[lindex $ys 0] * $dbu_um}] \
                 [expr {[lindex $xs 1] * $dbu_um}] [expr {[lindex $ys 1] * $dbu_um}]]
}

# ============================================================================
# Checks
# ============================================================================

# Union length of intervals {lo hi ...}
proc dcvs::gds::merge_intervals {intervals} {
    set pairs {}
    foreach {lo hi} $intervals { lappend pairs [list $lo $hi] }
    set pairs [lsort -real -index 0 $pairs]
    set merged {}
    foreach pair $pairs {
        lassign $pair lo hi
        if {[llength $merged] > 0 && $lo <= [lindex $merged end 1] + 1e-9} {
            lset merged end 1 [expr {max([lindex $merged end 1], $hi)}]
        } else {
            lappend merged [list $lo $hi]
        }
    }
    return $merged
}

# y intervals of a layer's rectangles that the vertical line at x crosses
proc dcvs::gds::cross_y {rects x} {
    set intervals {}
    foreach {x1 y1 x2 y2} $rects {
        if {$x1 < $x - 1e-9 && $x2 > $x + 1e-9} {
            lappend intervals $y1 $y2
        }
    }
    return [merge_intervals $intervals]
}

proc dcvs::gds::overlap {a b} {
    set result {}
    foreach pa $a {
        foreach pb $b {
            set lo [expr {max([lindex $pa 0], [lindex $pb 0])}]
            set hi [expr {min([lindex $pa 1], [lindex $pb 1])}]
            if {$hi > $lo + 1e-9} { lappend result [list $lo $hi] }
        }
    }
    return $result
}

# Channel width of the device whose gate crosses x inside {lo hi}.
proc dcvs::gds::gate_width {rects x lo hi} {
    set diff [cross_y [dict_get $rects 65/20] $x]
    set poly [cross_y [dict_get $rects 66/20] $x]
    set width 0.0
    foreach piece [overlap $diff $poly] {
        lassign $piece a b
        if {$b > $lo - 1e-6 && $a < $hi + 1e-6} {
            set width [expr {$width + $b - $a}]
        }
    }
    return $width
}

# Channel length of the device whose gate crosses x at the height y: the
# poly run along y that holds x
proc dcvs::gds::gate_length {rects x y} {
    set intervals {}
    foreach {x1 y1 x2 y2} [dict_get $rects 66/20] {
        if {$y1 < $y - 1e-9 && $y2 > $y + 1e-9} { lappend intervals $x1 $x2 }
    }
    foreach run [merge_intervals $intervals] {
        lassign $run a b
        if {$a < $x + 1e-9 && $b > $x - 1e-9} { return [expr {$b - $a}] }
    }
    return 0.0
}

proc dcvs::gds::dict_get {rects key} {
    if {[dict exists $rects $key]} { return [dict get $rects $key] }
    return {}
}

# Findings of one layer's cuts against the grid: off-grid centres and cuts on
# nearest-neighbour points. Returns a list of messages.
proc dcvs::gds::grid_findings {rects key label} {
    set findings {}
    set seen [dict create]
    set tol $dcvs::grid::tol
    foreach {x1 y1 x2 y2} [dict_get $rects $key] {
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        lassign [dcvs::grid::offset $x $y] column row dx dy
        if {abs($dx) > $tol + 1e-9 || abs($dy) > $tol + 1e-9} {
            lappend findings [format "%s at (%.3f, %.3f) is %.3f Px, %.3f Py off grid point (%d, %d)" \
                $label $x $y $dx $dy $column $row]
        }
        dict set seen "$column $row" [list $x $y]
    }
    dict for {point where} $seen {
        lassign $point column row
        foreach {dc dr} {1 0 0 1} {
            set other "[expr {$column + $dc}] [expr {$row + $dr}]"
            if {[dict exists $seen $other]} {
                lappend findings [format "%s at (%.3f, %.3f) and (%.3f, %.3f) sit on neighbouring grid points" \
                    $label {*}$where {*}[dict get $seen $other]]
            }
        }
    }
    return $findings
}

# Every device of the cell as built: {name kind gate_col gate left right w lo hi l shift}
proc dcvs::gds::check_cell {path devices gridded} {
    set rects [read_rects $path]
    set findings {}
    if {$gridded} {
        lappend findings {*}[grid_findings $rects 66/44 licon]
        lappend findings {*}[grid_findings $rects 67/44 mcon]
    }
    foreach device $devices {
        lassign $device name kind column gate left right w lo hi l shift
        set x [dcvs::grid::x $column]
        if {$shift ne ""} { set x [expr {$x + $shift}] }
        set measured [gate_width $rects $x $lo $hi]
        if {abs($measured - $w) > 0.0025} {
            lappend findings [format "device %s: drawn width %.3f um, requested %.3f um" $name $measured $w]
        }
        if {$l eq ""} continue
        set measured [gate_length $rects $x [expr {($lo + $hi) / 2.0}]]
        if {abs($measured - $l) > 0.0025} {
            lappend findings [format "device %s: drawn length %.3f um, requested %.3f um" $name $measured $l]
        }
    }
    return $findings
}
