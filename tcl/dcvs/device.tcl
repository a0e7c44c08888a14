# ----------------------------------------------------------------------------
# device.tcl  gencell devices with their cuts on grid points
# ----------------------------------------------------------------------------

namespace eval dcvs {
    variable staging 100.0
    # set by dcvs::cell for a build with -grid off
    variable free 0
}

# ============================================================================
# Paint helpers
# ============================================================================

proc dcvs::internal {um} {
    return [expr {int(round($um * 200.0))}]
}

proc dcvs::snap5 {um} {
    return [expr {round($um / 0.005) * 0.005}]
}

proc dcvs::box_um {x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc dcvs::paint_um {type x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $type
}

proc dcvs::erase_um {type x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    erase $type
}

# square cut of one contact type centred on a point
proc dcvs::cut_um {type x y} {
    set half [expr {$dcvs::cut / 2.0}]
    paint_um $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ============================================================================
# Diffusion extent
# ============================================================================

# Vertical extent {bottom top} of a strip of width w, holding the cut row
# with the directional enclosure, inside the limits of the row template.
proc dcvs::diff_extent {kind w cut_y name {bottom ""}} {
    variable cut
    if {$kind eq "n"} {
        set lo_min $dcvs::ndiff_bottom_min
        set hi_max $dcvs::ndiff_top_max
        set wmin $dcvs::nfet_wmin
    } else {
        set lo_min $dcvs::pdiff_bottom_min
        set hi_max $dcvs::pdiff_top_max
        set wmin $dcvs::pfet_wmin
    }
    if {![string is double -strict $w] || $w < $wmin - 1e-9} {
        error "dcvs: device $name: width $w um is under the minimum $wmin um"
    }
    if {![dcvs::grid::on_5nm $w]} {
        error "dcvs: device $name: width $w um is off the 0.005 um grid"
    }
    set need [expr {$cut / 2.0 + 0.06}]
    if {$bottom ne ""} {
        set lo $bottom
    } else {
        set lo [snap5 [expr {$cut_y - $w / 2.0}]]
    }
    set hi [expr {$lo + $w}]
    if {$bottom eq "" && $hi > $hi_max + 1e-9} {
        set hi $hi_max
        set lo [expr {$hi - $w}]
    }
    if {$bottom eq "" && $lo < $lo_min - 1e-9} {
        set lo $lo_min
        set hi [expr {$lo + $w}]
    }
    if {$lo < $lo_min - 1e-9 || $hi > $hi_max + 1e-9 ||
        $lo > $cut_y - $need + 1e-9 || $hi < $cut_y + $need - 1e-9} {
        error "dcvs: device $name: width $w um cannot be drawn around the cut row at y = $cut_y um on this grid"
    }
    return [list [snap5 $lo] [snap5 $hi]]
}

# The free build puts the first cut of a node as close to the rail as the
# li1 spacing to the rail allows, rather than on a grid row.
proc dcvs::free_cut_row {kind} {
    set clear [expr {$dcvs::rail_width / 2.0 + $dcvs::li_width + $dcvs::cut / 2.0 + $dcvs::li_end}]
    return [expr {$kind eq "n" ? $clear : $dcvs::row_height - $clear}]
}

# Extent {bottom top} of a device in the free build, around the free cut
# row or, under a strip with a fixed bottom, around its lowest cut
proc dcvs::free_extent {kind w {bottom ""}} {
    set row [free_cut_row $kind]
    set need [expr {$dcvs::cut / 2.0 + $dcvs::licon_diff_end}]
    if {$bottom ne ""} { set row [expr {max($row, $bottom + $need)}] }
    return [diff_extent $kind $w $row "$kind device" $bottom]
}

# Cut rows of a free node whose narrowest diffusion spans lo to hi: the
# free cut row, clamped into the diffusion, and a second cut at the contact
# pitch further in where it fits with the directional enclosure of licon.5c.
proc dcvs::free_cuts {kind lo hi} {
    set need [expr {$dcvs::cut / 2.0 + $dcvs::licon_diff_end}]
    set pitch [expr {2 * $dcvs::cut}]
    set first [expr {min(max([free_cut_row $kind], $lo + $need), $hi - $need)}]
    set cuts [list [snap5 $first]]
    set second [expr {$kind eq "n" ? $first + $pitch : $first - $pitch}]
    if {$second >= $lo + $need - 1e-9 && $second <= $hi - $need + 1e-9} {
        lappend cuts [snap5 $second]
    }
    return $cuts
}

# ============================================================================
# Fingers
# ============================================================================

# A device wider than the row template holds is split into equal fingers
# that share their drain: returns {sequence finger_width} for the strip.
proc dcvs::device_sequence {kind w source gate drain name} {
    if {$kind eq "n"} {
        set widest [expr {$dcvs::ndiff_top_max - $dcvs::ndiff_bottom_min}]
    } else {
        set widest [expr {$dcvs::pdiff_top_max - $dcvs::pdiff_bottom_min}]
    }
    if {![string is double -strict $w] || $w <= 0} {
        error "dcvs: device $name: width '$w' is not a positive number"
    }
    set fingers [expr {int(ceil($w / $widest - 1e-9))}]
    set finger [expr {$w / $fingers}]
    if {![dcvs::grid::on_5nm $finger]} {
        error "dcvs: device $name: width $w um splits into $fingers fingers of $finger um, off the 0.005 um grid"
    }
    set sequence [list $source]
    for {set k 0} {$k < $fingers} {incr k} {
        lappend sequence $gate [expr {$k % 2 == 0 ? $drain : $source}]
    }
    return [list $sequence [expr {round($finger / 0.005) * 0.005}]]
}

# ============================================================================
# Gates beside a width step
# ============================================================================

# A width step needs poly.7's 0.25 um of the wider diffusion past its gate
# and poly.4's 0.075 um from there to the narrower gate, 0.325 um between the
# two gates in all. Two gates one column pair apart leave that only when both
# are 0.15 um long, so the longer gate at a step moves away from it by the
# shortfall, which licon.11 allows toward the cut on its other side (0.01 um
# for L = 0.18 um on the default grid). Returns the x shift of every device.
proc dcvs::gate_shifts {col0 widths lengths} {
    set count [llength $widths]
    set shifts [lrepeat $count 0.0]
    set need [expr {$dcvs::diff_past_gate + $dcvs::poly_diff_space}]
    for {set k 1} {$k < $count} {incr k} {
        set before [expr {$k - 1}]
        if {abs([lindex $widths $k] - [lindex $widths $before]) < 1e-9} continue
        set gate [expr {$col0 + 2 * $k + 1}]
        set gap [expr {[dcvs::grid::x $gate] - [dcvs::grid::x [expr {$gate - 2}]]
                       - ([lindex $lengths $before] + [lindex $lengths $k]) / 2.0}]
        set short [expr {ceil(($need - $gap) / 0.005 - 1e-6) * 0.005}]
        if {$short <= 0} continue

        # the longer gate moves first, each away from the step
        set order [list $before -1 $k 1]
        if {[lindex $lengths $k] > [lindex $lengths $before]} { set order [list $k 1 $before -1] }
        foreach {device side} $order {
            if {[lindex $shifts $device] != 0} continue
            set column [expr {$col0 + 2 * $device + 1}]
            set node [expr {$column + $side}]
            set room [expr {abs([dcvs::grid::x $column] - [dcvs::grid::x $node]) - [lindex $lengths $device] / 2.0
                            - $dcvs::cut / 2.0 - $dcvs::licon_gate}]
            # a step on the other side too keeps its own 0.325 um
            set other [expr {$device + $side}]
            if {$other >= 0 && $other < $count && abs([lindex $widths $other] - [lindex $widths $device]) > 1e-9} {
                set far [expr {$node + $side}]
                set room [expr {min($room, abs([dcvs::grid::x $column] - [dcvs::grid::x $far])
                                    - ([lindex $lengths $device] + [lindex $lengths $other]) / 2.0 - $need)}]
            }
            if {$room >= $short - 1e-9} {
                lset shifts $device [expr {$side * $short}]
                break
            }
        }
    }
    return $shifts
}

# ============================================================================
# Strip of series devices
# ============================================================================

# One diffusion strip: nets alternate node, gate, node, ... starting at the
# node column col0. Gates sit on the odd offsets. widths holds one width for
# every device, or a single width for all. Every device is made by the kit's
# gencell (single finger, no gate contact), then its cuts, li1 and met1 are
# erased; draw_strip_nodes puts the diffusion cuts back on grid points.
# lengths likewise holds the channel length of every device, or one for all,
# and defaults to the minimum. A gate beside a width step may sit off its
# column (see dcvs::gate_shifts).
# Returns a list of device records {name kind gate_col net_gate net_left net_right w lo hi l shift}.
proc dcvs::draw_strip_devices {kind col0 widths sequence cut_y prefix {bottom ""} {lengths ""}} {
    if {[llength $sequence] % 2 != 1 || [llength $sequence] < 3} {
        error "dcvs: strip $prefix needs node gate node ... , got '$sequence'"
    }
    set count [expr {([llength $sequence] - 1) / 2}]
    if {[llength $widths] == 1} {
        set widths [lrepeat $count [lindex $widths 0]]
    }
    if {[llength $widths] != $count} {
        error "dcvs: strip $prefix has $count devices but [llength $widths] widths"
    }
    if {$lengths eq ""} { set lengths $dcvs::gate_length }
    if {[llength $lengths] == 1} {
        set lengths [lrepeat $count [lindex $lengths 0]]
    }
    if {[llength $lengths] != $count} {
        error "dcvs: strip $prefix has $count devices but [llength $lengths] lengths"
    }
    if {$kind eq "n"} {
        set generator sky130::sky130_fd_pr__nfet_01v8
        set extra {wmin 0.36}
    } else {
        set generator sky130::sky130_fd_pr__pfet_01v8
        set extra {}
    }
    set shifts [gate_shifts $col0 $widths $lengths]
    set devices {}
    for {set k 0} {$k < $count} {incr k} {
        set w [lindex $widths $k]
        set l [lindex $lengths $k]
        set shift [lindex $shifts $k]
        if {$dcvs::free} {
            lassign [free_extent $kind $w $bottom] lo hi
        } else {
            lassign [diff_extent $kind $w $cut_y ${prefix}$k $bottom] lo hi
        }
        set cy [expr {($lo + $hi) / 2.0}]
        set gate_col [expr {$col0 + 2 * $k + 1}]
        set gx [expr {[dcvs::grid::x $gate_col] + $shift}]
        set params [dict merge [${generator}_defaults] \
            [list w $w l $l nf 1 m 1 topc 0 botc 0 guard 0 \
                 full_metal 0 diffcov 20] $extra]
        set params [${generator}_check $params]
        if {abs([dict get $params w] - $w) > 1e-6} {
            error "dcvs: device ${prefix}$k: gencell changed width $w to [dict get $params w]"
        }
        if {abs([dict get $params l] - $l) > 1e-6} {
            error "dcvs: device ${prefix}$k: gencell changed length $l to [dict get $params l]"
        }
        # The gencell always draws at the origin: draw there, then move the
        # device out to the staging area far to the right. It moves north first,
        # because a selection that passes over earlier paint takes part of it along.
        box values 0 0 0 0
        ${generator}_draw $params
        box_um -2.0 -2.5 2.0 2.5
        select area
        if {$cy >= 0} { move n [internal $cy] } else { move s [internal [expr {-$cy}]] }
        move e [internal [expr {$gx + $dcvs::staging}]]
        select clear
        lappend devices [list ${prefix}$k $kind $gate_col \
            [lindex $sequence [expr {2 * $k + 1}]] \
            [lindex $sequence [expr {2 * $k}]] \
            [lindex $sequence [expr {2 * $k + 2}]] $w $lo $hi $l $shift]
    }
    return $devices
}

# Devices come back from the staging area once all are drawn.
proc dcvs::unstage_devices {} {
    variable staging
    box_um [expr {$staging - 1.0}] -3.0 [expr {$staging + 60.0}] 6.0
    select area
    move w [internal $staging]
    select clear
}

# Diffusion of the node regions and their cuts, after the gencell cuts are gone.
# extents holds {lo hi} of every device of the strip, left to right,
# lengths the channel length of each (the minimum where it is not given) and
# shifts the offset of each gate from its column (none where not given). Where
# two devices of unequal width share a node, the narrower diffusion runs
# across the node and the wider one stops poly.7's 0.25 um past its own
# gate, which leaves poly.4's 0.075 um to the end cap of the narrower gate.
# Returns {column net cut_x cut_ys} for every node.
proc dcvs::draw_strip_nodes {kind col0 sequence extents cut_y {free 0} {lengths ""} {shifts ""}} {
    variable cut
    set diff [expr {$kind eq "n" ? "ndiffusion" : "pdiffusion"}]
    set contact [expr {$kind eq "n" ? "ndcontact" : "pdcontact"}]
    set last [expr {[llength $sequence] - 1}]
    if {[llength $extents] != $last / 2} {
        error "dcvs: strip at column $col0 has [expr {$last / 2}] devices but [llength $extents] extents"
    }
    if {$lengths eq ""} { set lengths [lrepeat [expr {$last / 2}] $dcvs::gate_length] }
    if {$shifts eq ""} { set shifts [lrepeat [expr {$last / 2}] 0.0] }
    set nodes {}
    for {set k 0} {$k <= $last} {incr k 2} {
        set col [expr {$col0 + $k}]
        set x [dcvs::grid::x $col]
        set left  [expr {$k == 0 ? $x - $cut / 2.0 - $dcvs::licon_diff
                         : [dcvs::grid::x [expr {$col - 1}]] + [lindex $shifts [expr {$k / 2 - 1}]]
                           + [lindex $lengths [expr {$k / 2 - 1}]] / 2.0}]
        set right [expr {$k == $last ? $x + $cut / 2.0 + $dcvs::licon_diff
                         : [dcvs::grid::x [expr {$col + 1}]] + [lindex $shifts [expr {$k / 2}]]
                           - [lindex $lengths [expr {$k / 2}]] / 2.0}]
        set pieces {}
        if {$k > 0} { lappend pieces [list [lindex $extents [expr {$k / 2 - 1}]] $left] }
        if {$k < $last} { lappend pieces [list [lindex $extents [expr {$k / 2}]] $right] }
        if {[llength $pieces] == 1 || [lindex $pieces 0 0] eq [lindex $pieces 1 0]} {
            lassign [lindex $pieces 0 0] lo hi
            # a free end node can sit closer to its gate than the gencell's
            # own source or drain reaches, so that overhang goes
            if {$k == 0} { erase_um $diff [expr {$left - 0.1}] $lo $left $hi }
            if {$k == $last} { erase_um $diff $right $lo [expr {$right + 0.1}] $hi }
            paint_um $diff $left $lo $right $hi
        } else {
            lassign [lindex $pieces 0 0] lo1 hi1
            lassign [lindex $pieces 1 0] lo2 hi2
            if {$hi1 - $lo1 < $hi2 - $lo2} {
                set narrow [list $lo1 $hi1]
                set wide [list $lo2 $hi2]
                set wide_edge $right
                set toward -1
            } else {
                set narrow [list $lo2 $hi2]
                set wide [list $lo1 $hi1]
                set wide_edge $left
                set toward 1
            }
            lassign $narrow nlo nhi
            lassign $wide wlo whi
            if {$nlo < $wlo - 1e-9 || $nhi > $whi + 1e-9} {
                error "dcvs: strip at column $col0: node $col joins diffusions that do not nest ($narrow and $wide)"
            }
            set jog [expr {$wide_edge + $toward * $dcvs::diff_past_gate}]
            if {abs($jog - $wide_edge) > abs($right - $left) - $dcvs::poly_diff_space + 1e-9} {
                error "dcvs: strip at column $col0: node $col is too short for a width step"
            }
            # the gencell's own source and drain of the wider device reach
            # past the step, so the node is cleared before it is drawn
            erase_um $diff $left $wlo $right $whi
            paint_um $diff $left $nlo $right $nhi
            paint_um $diff [expr {min($wide_edge, $jog)}] $wlo [expr {max($wide_edge, $jog)}] $whi
        }
        # a free node takes its cuts in the middle of its narrowest diffusion
        set cuts [list $cut_y]
        if {$free} {
            set narrow {}
            foreach piece $pieces {
                lassign [lindex $piece 0] lo hi
                if {$narrow eq "" || $hi - $lo < [lindex $narrow 1] - [lindex $narrow 0]} { set narrow [list $lo $hi] }
            }
            set cuts [free_cuts $kind {*}$narrow]
        }
        foreach cy $cuts {
            cut_um $contact $x $cy
        }
        lappend nodes [list $col [lindex $sequence $k] $x $cuts]
    }
    return $nodes
}
