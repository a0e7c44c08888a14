# ----------------------------------------------------------------------------
# route.tcl  rails, gate contacts, li1 and met1 wiring, pins
# ----------------------------------------------------------------------------

namespace eval dcvs {}

# ============================================================================
# Rails, wells, implants
# ============================================================================

proc dcvs::draw_frame {width} {
    variable row_height
    variable rail_width
    set half [expr {$rail_width / 2.0}]

    # rails on li1 and met1
    foreach y [list 0.0 $row_height] {
        paint_um locali 0 [expr {$y - $half}] $width [expr {$y + $half}]
        paint_um metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
        for {set x $dcvs::rail_offset} {$x < $width} {set x [expr {$x + $dcvs::rail_pitch}]} {
            cut_um mcon $x $y
        }
    }
}

proc dcvs::draw_wells {width {tap_rows {}}} {
    variable row_height
    variable ynw
    paint_um nwell 0 $ynw $width [expr {$row_height + $dcvs::nwell_over}]
    paint_um pwell 0 0 $width $ynw

    # Implant bands run the full cell width and stop at the cell edge, so a
    # flipped row never overlaps them. The tap cell puts a stripe of the other
    # implant across its width around each tie, which keeps every band edge
    # horizontal and never meets a neighbour's band at a corner.
    set nsdm_band [list 0 $ynw]
    set psdm_band [list $ynw $row_height]
    set nsdm {}
    set psdm {}
    set half [expr {$dcvs::cut / 2.0 + 0.12 + 0.125}]
    foreach {kind y} $tap_rows {
        set lo [expr {$y - $half}]
        set hi [expr {$y + $half}]
        if {$kind eq "p"} {
            set nsdm_band [list 0 $lo $hi $ynw]
            lappend psdm 0 $lo $width $hi
        } else {
            set psdm_band [list $ynw $lo $hi $row_height]
            lappend nsdm 0 $lo $width $hi
        }
    }
    foreach {lo hi} $nsdm_band { lappend nsdm 0 $lo $width $hi }
    foreach {lo hi} $psdm_band { lappend psdm 0 $lo $width $hi }
    variable hints [list \
        MASKHINTS_NSDM [hint_rects $nsdm] \
        MASKHINTS_PSDM [hint_rects $psdm] \
        MASKHINTS_STDCELL [hint_rects [list 0 0 $width $row_height]] \
        FIXED_BBOX [hint_rects [list 0 0 $width $row_height]]]
}

# The hints are set once, after the last paint, on the cell while it still
# has its short name (see dcvs::cell).
proc dcvs::set_hints {} {
    variable hints
    foreach {name value} $hints {
        property $name $value
    }
}

# Mask hint rectangles in internal units, in order of rising y
proc dcvs::hint_rects {rects} {
    set boxes {}
    foreach {x1 y1 x2 y2} $rects {
        lappend boxes [list [internal $x1] [internal $y1] [internal $x2] [internal $y2]]
    }
    return [join [lsort -integer -index 1 $boxes]]
}

# Well ties of the tap cell: a ptap tied to VGND and an ntap tied to VPWR,
# each a single cut with the tap enclosure of licon.7 along y.
proc dcvs::draw_tap {kind x y} {
    set half [expr {$dcvs::cut / 2.0}]
    set side [expr {$half + $dcvs::licon_diff}]
    set end [expr {$half + 0.12}]
    if {$kind eq "p"} {
        paint_um psubstratepdiff [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
        cut_um psubstratepcontact $x $y
        li_contact $x $y
        paint_um locali [expr {$x - $half}] 0 [expr {$x + $half}] $y
    } else {
        paint_um nsubstratendiff [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
        cut_um nsubstratencontact $x $y
        li_contact $x $y
        paint_um locali [expr {$x - $half}] $y [expr {$x + $half}] $dcvs::row_height
    }
}

# ============================================================================
# Gate contacts
# ============================================================================

# Poly line of one gate column from its devices to a pad with a licon on the
# pad row. ranges: list of {bottom top length shift} of the gate poly drawn
# by the gencell; the line to each device is as wide as its gate and follows
# its offset from the column.
proc dcvs::draw_gate_column {col pad_y ranges} {
    variable cut
    set x [dcvs::grid::x $col]
    set pad_w [expr {$cut / 2.0 + $dcvs::licon_poly}]
    set pad_h [expr {$cut / 2.0 + $dcvs::licon_poly_end}]
    set pad_lo [expr {$pad_y - $pad_h}]
    set pad_hi [expr {$pad_y + $pad_h}]
    paint_um poly [expr {$x - $pad_w}] $pad_lo [expr {$x + $pad_w}] $pad_hi
    foreach range $ranges {
        lassign $range lo hi length shift
        if {$length eq ""} { set length $dcvs::gate_length }
        if {$shift eq ""} { set shift 0.0 }
        set gx [expr {$x + $shift}]
        set half_gate [expr {$length / 2.0}]
        if {$hi < $pad_lo} {
            paint_um poly [expr {$gx - $half_gate}] $hi [expr {$gx + $half_gate}] $pad_lo
        } elseif {$lo > $pad_hi} {
            paint_um poly [expr {$gx - $half_gate}] $pad_hi [expr {$gx + $half_gate}] $lo
        }
    }
    cut_um polycont $x $pad_y
    li_contact $x $pad_y
}

# ============================================================================
# li1 and met1
# ============================================================================

# li1 around a licon, extended along y on both sides (li.5)
proc dcvs::li_contact {x y} {
    set half [expr {$dcvs::cut / 2.0}]
    set ext [expr {$half + $dcvs::li_end}]
    paint_um locali [expr {$x - $half}] [expr {$y - $ext}] [expr {$x + $half}] [expr {$y + $ext}]
}

# met1 around an mcon, extended along the given axis (m1.5)
proc dcvs::m1_contact {x y {axis y}} {
    set half [expr {$dcvs::cut / 2.0}]
    set side [expr {$half + $dcvs::mcon_m1}]
    set ext [expr {$half + $dcvs::mcon_m1_end}]
    cut_um mcon $x $y
    if {$axis eq "y"} {
        paint_um metal1 [expr {$x - $side}] [expr {$y - $ext}] [expr {$x + $side}] [expr {$y + $ext}]
    } else {
        paint_um metal1 [expr {$x - $ext}] [expr {$y - $side}] [expr {$x + $ext}] [expr {$y + $side}]
    }
}

# Manhattan path of boxes through points {x y ...} in um.
# A horizontal segment on one of the levels in "tall" takes the full height
# of the landing around a cut there (contact_half either side of the level),
# so that it leaves no notch beside the cut.
proc dcvs::path_um {type width points {tall {}} {contact_half ""}} {
    set half [expr {$width / 2.0}]
    if {$contact_half eq ""} {
        set contact_half [expr {$dcvs::cut / 2.0 + $dcvs::li_end}]
    }
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x1 y1 x2 y2
        if {abs($x1 - $x2) > 1e-9 && abs($y1 - $y2) > 1e-9} {
            error "dcvs: path segment ($x1,$y1)-($x2,$y2) is not Manhattan"
        }
        set vertical_half $half
        if {abs($y1 - $y2) < 1e-9} {
            foreach level $tall {
                if {abs($y1 - $level) < 1e-9} { set vertical_half $contact_half }
            }
        }
        paint_um $type [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $vertical_half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $vertical_half}]
    }
}

# ============================================================================
# Labels and ports
# ============================================================================

# A port label over one rectangle. Magic writes the LEF pin as the label box,
# so every rectangle of a pin net gets its own label with the same index.
proc dcvs::port_label {name index layer x1 y1 x2 y2 class use} {
    box_um $x1 $y1 $x2 $y2
    label $name FreeSans 0.1 0 0 0 c $layer
    port $name make $index
    port $name class $class
    port $name use $use
    if {$use eq "power" || $use eq "ground"} {
        port $name shape abutment
    }
}
