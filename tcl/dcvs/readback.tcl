# ----------------------------------------------------------------------------
# readback.tcl  GDS read-back of cuts, device sizes and gate nets
# ----------------------------------------------------------------------------

namespace eval dcvs::gds {}

# ============================================================================
# Stream reader
# ============================================================================

# Rectangles of a flat GDS file as a dict "layer/datatype" -> {x1 y1 x2 y2 ...}
# in um. Any boundary that is not an axis-aligned rectangle is an error.
proc dcvs::gds::read_rects {path} {
    return [lindex [read_stream $path] 0]
}

# Rectangles as read_rects returns them, and the text labels as a list of
# {layer/texttype name x y}
proc dcvs::gds::read_stream {path} {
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
    set labels {}
    set in_boundary 0
    set in_text 0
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
            12 {
                set in_text 1
                set text_xy {}
                set text ""
            }
            13 {
                binary scan $data "@${body_at}S" layer
            }
            14 - 22 {
                binary scan $data "@${body_at}S" datatype
            }
            16 {
                if {$in_boundary} {
                    set count [expr {$body_len / 4}]
                    binary scan $data "@${body_at}I${count}" coords
                    dict lappend rects "$layer/$datatype" {*}[rect_of $coords $dbu_um $path]
                } elseif {$in_text} {
                    if {$body_len != 8} {
                        error "dcvs: $path holds a text label with [expr {$body_len / 8}] points at byte $pos"
                    }
                    binary scan $data "@${body_at}I2" text_xy
                }
            }
            25 {
                if {$in_text} {
                    binary scan $data "@${body_at}a${body_len}" text
                    set text [string trimright $text "\0"]
                }
            }
            17 {
                if {$in_text} {
                    if {[llength $text_xy] != 2 || $text eq ""} {
                        error "dcvs: $path holds a text label without a position or a string before byte $pos"
                    }
                    lassign $text_xy tx ty
                    lappend labels [list "$layer/$datatype" $text [expr {$tx * $dbu_um}] [expr {$ty * $dbu_um}]]
                }
                set in_boundary 0
                set in_text 0
            }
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
    return [list $rects $labels]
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

# Drawn channel width and length of every device against its record
proc dcvs::gds::size_findings {rects devices} {
    set findings {}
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

# ============================================================================
# Connectivity
# ============================================================================

namespace eval dcvs::gds {
    #   conductor  GDS key
    variable conductors {
        poly       66/20
        li1        67/20
        met1       68/20
    }

    #   cut     GDS key  joins
    variable vias {
        licon   66/44    {poly li1}
        mcon    67/44    {li1 met1}
    }

    #   label key  conductor
    variable label_layers {
        67/5       li1
        68/5       met1
    }
}

proc dcvs::gds::root {parents_name shape} {
    upvar 1 $parents_name parents
    set top $shape
    while {$parents($top) ne $top} { set top $parents($top) }
    while {$parents($shape) ne $top} {
        set next $parents($shape)
        set parents($shape) $top
        set shape $next
    }
    return $top
}

proc dcvs::gds::unite {parents_name first second} {
    upvar 1 $parents_name parents
    set a [root parents $first]
    set b [root parents $second]
    if {$a ne $b} { set parents($a) $b }
}

# Components of poly, li1 and met1 as a dict of shape (conductor.index, in
# the order of the stream) -> component. Shapes of one layer join where they
# overlap or share an edge, a corner alone joins nothing, and a cut joins
# every shape of its two layers that it overlaps. Diffusion joins nothing,
# because it runs on under the gates.
proc dcvs::gds::components {rects} {
    variable conductors
    variable vias
    set eps 1e-6
    array set parents {}

    # shapes of one layer, swept along x
    foreach {name key} $conductors {
        set boxes {}
        set index 0
        foreach {x1 y1 x2 y2} [dict_get $rects $key] {
            set parents($name.$index) $name.$index
            lappend boxes [list $x1 $y1 $x2 $y2 $name.$index]
            incr index
        }
        set boxes [lsort -real -index 0 $boxes]
        set count [llength $boxes]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $boxes $i] ax1 ay1 ax2 ay2 a
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $boxes $j] bx1 by1 bx2 by2 b
                if {$bx1 > $ax2 + $eps} break
                set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
                set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
                if {$dx > -$eps && $dy > -$eps && max($dx, $dy) > $eps} {
                    unite parents $a $b
                }
            }
        }
    }

    # cuts between layers
    foreach {cut key layers} $vias {
        foreach {x1 y1 x2 y2} [dict_get $rects $key] {
            set joined {}
            foreach name $layers {
                set index 0
                foreach {sx1 sy1 sx2 sy2} [dict_get $rects [dict get $conductors $name]] {
                    if {min($x2, $sx2) - max($x1, $sx1) > $eps && min($y2, $sy2) - max($y1, $sy1) > $eps} {
                        lappend joined $name.$index
                    }
                    incr index
                }
            }
            foreach shape [lrange $joined 1 end] {
                unite parents [lindex $joined 0] $shape
            }
        }
    }

    set result [dict create]
    foreach shape [array names parents] {
        dict set result $shape [root parents $shape]
    }
    return $result
}

# Shape of a conductor that holds the point, or "" where none does
proc dcvs::gds::shape_at {rects name x y} {
    variable conductors
    set index 0
    foreach {x1 y1 x2 y2} [dict_get $rects [dict get $conductors $name]] {
        if {$x > $x1 - 1e-6 && $x < $x2 + 1e-6 && $y > $y1 - 1e-6 && $y < $y2 + 1e-6} {
            return $name.$index
        }
        incr index
    }
    return ""
}

# Centres {x y ...} of the licons over diffusion
proc dcvs::gds::diffusion_cuts {rects} {
    set cuts {}
    foreach {x1 y1 x2 y2} [dict_get $rects 66/44] {
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        foreach {dx1 dy1 dx2 dy2} [dict_get $rects 65/20] {
            if {$x > $dx1 && $x < $dx2 && $y > $dy1 && $y < $dy2} {
                lappend cuts $x $y
                break
            }
        }
    }
    return $cuts
}

proc dcvs::gds::listing {places} {
    return [join [lsort -dictionary -unique $places] {, }]
}

# Findings of the drawn gate connections against the device records. The
# terminals of a net are its node cuts, whose nets the strips give, and its
# port labels. The poly of every gate must reach a terminal of its own gate
# net and none of another, the gates of one net must be joined, and gates
# of two nets must not be. Terminals of two nets in one component are a
# short. A node net split in two is left to LVS.
proc dcvs::gds::connection_findings {rects labels devices} {
    variable label_layers
    set findings {}
    set parts [components $rects]
    set diffusion [diffusion_cuts $rects]
    set half [expr {$dcvs::cut / 2.0}]

    # node cuts of every device: component -> net -> places
    set terminals [dict create]
    foreach device $devices {
        lassign $device name kind column gate left right w lo hi
        foreach node [list [expr {$column - 1}] [expr {$column + 1}]] net [list $left $right] {
            set x [dcvs::grid::x $node]
            set found 0
            foreach {cx cy} $diffusion {
                if {abs($cx - $x) > $half || $cy < $lo - 1e-6 || $cy > $hi + 1e-6} continue
                set found 1
                set shape [shape_at $rects li1 $cx $cy]
                if {$shape eq ""} {
                    lappend findings [format "device %s: node cut at (%.3f, %.3f) has no li1 over it" $name $cx $cy]
                    continue
                }
                dict update terminals [dict get $parts $shape] entry {
                    dict lappend entry $net "$kind node at column $node"
                }
            }
            if {!$found} {
                lappend findings "device $name: no diffusion cut on its $net node at column $node"
            }
        }
    }

    # port labels
    foreach label $labels {
        lassign $label key net x y
        if {![dict exists $label_layers $key]} continue
        set layer [dict get $label_layers $key]
        set shape [shape_at $rects $layer $x $y]
        if {$shape eq ""} {
            lappend findings [format "pin %s at (%.3f, %.3f) lies on no %s" $net $x $y $layer]
            continue
        }
        dict update terminals [dict get $parts $shape] entry {
            dict lappend entry $net "pin $net"
        }
    }

    # gates against the terminals they reach
    set gate_nets [dict create]
    set net_parts [dict create]
    foreach device $devices {
        lassign $device name kind column gate left right w lo hi l shift
        set x [dcvs::grid::x $column]
        if {$shift ne ""} { set x [expr {$x + $shift}] }
        set shape [shape_at $rects poly $x [expr {($lo + $hi) / 2.0}]]
        if {$shape eq ""} {
            lappend findings [format "device %s at column %d: no poly at its gate (x = %.3f um)" $name $column $x]
            continue
        }
        set part [dict get $parts $shape]
        dict update gate_nets $part entry { dict lappend entry $gate $name }
        dict update net_parts $gate entry { dict lappend entry $part $name }

        set reached {}
        if {[dict exists $terminals $part]} { set reached [dict get $terminals $part] }
        set others {}
        dict for {net places} [dict remove $reached $gate] {
            lappend others "$net ([listing $places])"
        }
        if {[llength $others] > 0} {
            lappend findings "device $name at column $column: gate net $gate in the plan, but its poly joins [join $others {, }]"
        } elseif {![dict exists $reached $gate]} {
            lappend findings "device $name at column $column: its poly reaches no node or pin of its gate net $gate"
        }
    }

    # gates of one net together, of two nets apart
    dict for {net found} $net_parts {
        if {[dict size $found] < 2} continue
        set groups {}
        dict for {part names} $found { lappend groups "{[listing $names]}" }
        lappend findings "gates of $net are not joined: [join $groups { apart from }]"
    }
    dict for {part nets} $gate_nets {
        if {[dict size $nets] < 2} continue
        set groups {}
        dict for {net names} $nets { lappend groups "$net ([listing $names])" }
        lappend findings "gates of [join [lsort [dict keys $nets]] { and }] are joined: [join $groups {, }]"
    }

    # shorts between terminals
    dict for {part nets} $terminals {
        if {[dict size $nets] < 2} continue
        set groups {}
        dict for {net places} $nets { lappend groups "$net ([listing $places])" }
        lappend findings "nets [join [lsort [dict keys $nets]] { and }] are joined: [join $groups {, }]"
    }
    return $findings
}

# ============================================================================
# Cell
# ============================================================================

# Every device of the cell as built: {name kind gate_col gate left right w lo hi l shift}
proc dcvs::gds::check_cell {path devices gridded} {
    lassign [read_stream $path] rects labels
    set findings {}
    if {$gridded} {
        lappend findings {*}[grid_findings $rects 66/44 licon]
        lappend findings {*}[grid_findings $rects 67/44 mcon]
    }
    lappend findings {*}[size_findings $rects $devices]
    lappend findings {*}[connection_findings $rects $labels $devices]
    return $findings
}
