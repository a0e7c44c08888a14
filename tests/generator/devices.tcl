# ----------------------------------------------------------------------------
# devices.tcl  single strip gate widths and cut positions
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]

set scratch [harness::start devices]

# ============================================================================
# Settings
# ============================================================================

set px         0.24
set py         0.37
set tolerance  0.05
set widths     {0.36 0.42 0.65 1.0}
set width_slop 0.001
set column     2
set frame      2.4

# ============================================================================
# Geometry
# ============================================================================

# Merged y intervals of the rectangles that the vertical line at x crosses
proc crossing {rects x} {
    set pieces {}
    foreach {x1 y1 x2 y2} $rects {
        if {$x1 < $x - 1e-9 && $x2 > $x + 1e-9} {
            lappend pieces [list $y1 $y2]
        }
    }
    set merged {}
    foreach piece [lsort -real -index 0 $pieces] {
        lassign $piece lo hi
        if {[llength $merged] > 0 && $lo <= [lindex $merged end 1] + 1e-9} {
            lset merged end 1 [expr {max([lindex $merged end 1], $hi)}]
        } else {
            lappend merged $piece
        }
    }
    return $merged
}

proc common_length {first second} {
    set length 0.0
    foreach a $first {
        foreach b $second {
            set lo [expr {max([lindex $a 0], [lindex $b 0])}]
            set hi [expr {min([lindex $a 1], [lindex $b 1])}]
            if {$hi > $lo} { set length [expr {$length + $hi - $lo}] }
        }
    }
    return $length
}

# Read-back findings of a bare strip: its cut grid, widths and lengths. A
# bare strip has no gate pads or pins, so its gate nets are left to the
# readback suite.
proc strip_findings {path devices} {
    set rects [dcvs::gds::read_rects $path]
    return [concat [dcvs::gds::grid_findings $rects 66/44 licon] [dcvs::gds::grid_findings $rects 67/44 mcon] \
        [dcvs::gds::size_findings $rects $devices]]
}

proc layer {rects key} {
    if {[dict exists $rects $key]} { return [dict get $rects $key] }
    return {}
}

# ============================================================================
# One strip
# ============================================================================

# Draws {a g b} the way draw_plan does and returns the GDS path, or raises
# the generator's error.
proc draw_strip {kind w prefix {single 0}} {
    global column frame scratch px py tolerance
    set name strip_[string map {. _} $prefix]
    harness::fresh_cell $name
    dcvs::grid::set_grid $px $py $tolerance

    set dcvs::levels [dcvs::row_levels]
    set cut_y [dict get $dcvs::levels [expr {$kind eq "n" ? "ncut" : "pcut"}]]

    if {$single} {
        set sequence {a g b}
        set finger $w
    } else {
        lassign [dcvs::device_sequence $kind $w a g b $prefix] sequence finger
    }
    set made [dcvs::draw_strip_devices $kind $column $finger $sequence $cut_y $prefix]
    dcvs::unstage_devices

    box values 0 [dcvs::internal -1.0] [dcvs::internal $frame] \
        [dcvs::internal [expr {$dcvs::row_height + 1.0}]]
    foreach type_name {ndcontact pdcontact polycont mcon locali metal1} {
        erase $type_name
    }

    dcvs::draw_strip_nodes $kind $column $sequence [lmap device $made { lrange $device 7 8 }] $cut_y

    set path [file join $scratch $name.gds]
    gds write $path
    return [list $path [llength $made]]
}

# ============================================================================
# Widths and cuts
# ============================================================================

foreach kind {n p} {
    foreach w $widths {
        set label "$kind W=$w"
        set prefix [string toupper $kind]W$w.
        set failed [catch {draw_strip $kind $w $prefix} result]

        # pfets under the template minimum
        if {$kind eq "p" && $w < $dcvs::pfet_wmin - 1e-9} {
            if {!$failed} {
                harness::report 0 "$label refused under pfet_wmin $dcvs::pfet_wmin" "drawn to $result"
            } elseif {![string match "dcvs:*minimum*" $result] || ![harness::names $result $w]} {
                harness::report 0 "$label refused under pfet_wmin $dcvs::pfet_wmin" $result
            } else {
                harness::note "$label is refused by the generator: $result"
                harness::report 1 "$label refused under pfet_wmin $dcvs::pfet_wmin"
            }
            continue
        }

        if {$failed} {
            harness::report 0 "$label gate width" $result
            harness::report 0 "$label licons on grid" $result
            continue
        }
        lassign $result path fingers
        set rects [dcvs::gds::read_rects $path]

        # gate width along each finger's centre line
        set drawn 0.0
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set gate_x [expr {($column + 1 + 2 * $finger) * $px}]
            set drawn [expr {$drawn + [common_length [crossing [layer $rects 66/20] $gate_x] \
                                                     [crossing [layer $rects 65/20] $gate_x]]}]
        }
        set detail [format "drawn %.4f um in %d finger(s)" $drawn $fingers]
        harness::report [expr {abs($drawn - $w) <= $width_slop}] "$label gate width" $detail

        # licon centres against the lattice
        set off {}
        set count 0
        foreach {x1 y1 x2 y2} [layer $rects 66/44] {
            incr count
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {($y1 + $y2) / 2.0}]
            set dx [expr {$x - round($x / $px) * $px}]
            set dy [expr {$y - round($y / $py) * $py}]
            if {abs($dx) > $tolerance * $px + 1e-9 || abs($dy) > $tolerance * $py + 1e-9} {
                lappend off [format "(%.3f, %.3f)" $x $y]
            }
        }
        if {$count != $fingers + 1} {
            harness::report 0 "$label licons on grid" "$count licons, $fingers finger(s) have [expr {$fingers + 1}]"
        } elseif {[llength $off] > 0} {
            harness::report 0 "$label licons on grid" "off grid at [join $off {, }]"
        } else {
            harness::report 1 "$label licons on grid" "$count licons"
        }
    }
}

# ============================================================================
# Width that misses the cut row
# ============================================================================

set prefix NW1.2.
if {![catch {draw_strip n 1.2 $prefix 1} result]} {
    harness::report 0 "n W=1.2 refused around the cut row" "drawn to $result"
} elseif {![string match "dcvs:*cut row*" $result] || ![harness::names $result ${prefix}0]} {
    harness::report 0 "n W=1.2 refused around the cut row" "message does not name ${prefix}0: $result"
} else {
    harness::report 1 "n W=1.2 refused around the cut row"
}

# ============================================================================
# Width whose fingers miss the 5 nm grid
# ============================================================================

set prefix NW1.945.
if {![catch {draw_strip n 1.945 $prefix} result]} {
    harness::report 0 "n W=1.945 refused for off-grid fingers" "drawn to $result"
} elseif {![string match "dcvs:*fingers*off the 0.005 um grid*" $result] || ![harness::names $result $prefix]} {
    harness::report 0 "n W=1.945 refused for off-grid fingers" $result
} else {
    harness::report 1 "n W=1.945 refused for off-grid fingers"
}

# ============================================================================
# Strip of unequal widths
# ============================================================================

set name strip_mixed
harness::fresh_cell $name
dcvs::grid::set_grid $px $py $tolerance
set dcvs::levels [dcvs::row_levels]
set cut_y [dict get $dcvs::levels ncut]
set sequence {a g1 b g2 c}
set made [dcvs::draw_strip_devices n $column {0.42 0.84} $sequence $cut_y NM.]
dcvs::unstage_devices
box values 0 [dcvs::internal -1.0] [dcvs::internal $frame] [dcvs::internal [expr {$dcvs::row_height + 1.0}]]
foreach type_name {ndcontact pdcontact polycont mcon locali metal1} { erase $type_name }
dcvs::draw_strip_nodes n $column $sequence [lmap device $made { lrange $device 7 8 }] $cut_y
set path [file join $scratch $name.gds]
gds write $path
set findings [strip_findings $path $made]
harness::report [expr {[llength $findings] == 0}] "n strip of 0.42 um and 0.84 um drawn at both widths" [join $findings "; "]

# the step in the shared node sits 0.25 um past the wider gate
set rects [dcvs::gds::read_rects $path]
set wide_lo [lindex $made 1 7]
set gate_edge [expr {[dcvs::grid::x [expr {$column + 3}]] - $dcvs::gate_length / 2.0}]
set probe_y [expr {$wide_lo + 0.01}]
set lefts {}
foreach {x1 y1 x2 y2} [dcvs::gds::dict_get $rects 65/20] {
    if {$y1 < $probe_y && $y2 > $probe_y && $x2 > $gate_edge - 1e-6} { lappend lefts $x1 }
}
set step [expr {[tcl::mathfunc::min {*}$lefts]}]
harness::report [expr {abs($gate_edge - $step - $dcvs::diff_past_gate) < 1e-6}] \
    "width step 0.25 um from the wider gate" [format "%.3f um" [expr {$gate_edge - $step}]]

if {![catch {dcvs::draw_strip_nodes n $column $sequence {{0.50 0.90} {0.60 1.10}} $cut_y} message]} {
    harness::report 0 "diffusions that do not nest refused" "drawn"
} else {
    harness::report [string match "*do not nest*" $message] "diffusions that do not nest refused" $message
}

# ============================================================================
# Channel lengths
# ============================================================================

# a strip of two pfets at 0.15 um and 0.19 um, the longest that keeps the
# contacted pitch within 2 Px, drawn and read back at both lengths
set name strip_long
harness::fresh_cell $name
dcvs::grid::set_grid $px $py $tolerance
set dcvs::levels [dcvs::row_levels]
set cut_y [dict get $dcvs::levels pcut]
set sequence {a g1 b g2 c}
set made [dcvs::draw_strip_devices p $column 0.42 $sequence $cut_y PL. "" {0.15 0.19}]
dcvs::unstage_devices
box values 0 [dcvs::internal -1.0] [dcvs::internal $frame] [dcvs::internal [expr {$dcvs::row_height + 1.0}]]
foreach type_name {ndcontact pdcontact polycont mcon locali metal1} { erase $type_name }
dcvs::draw_strip_nodes p $column $sequence [lmap device $made { lrange $device 7 8 }] $cut_y 0 {0.15 0.19}
set path [file join $scratch $name.gds]
gds write $path
set findings [strip_findings $path $made]
set rects [dcvs::gds::read_rects $path]
set drawn [lmap device $made {
    format %.3f [dcvs::gds::gate_length $rects [dcvs::grid::x [lindex $device 2]] [expr {([lindex $device 7] + [lindex $device 8]) / 2.0}]]
}]
harness::report [expr {[llength $findings] == 0 && $drawn eq {0.150 0.190}}] "p strip of L = 0.15 um and 0.19 um drawn and read back" \
    "lengths $drawn [join $findings {; }]"

# the read-back check finds a device drawn shorter than asked
lset made 1 9 0.18
set findings [strip_findings $path $made]
harness::report [expr {[llength $findings] == 1 && [string match "*PL.1*drawn length 0.190*requested 0.180*" [lindex $findings 0]]}] \
    "read-back finds a length of 0.19 um where 0.18 um was asked" [join $findings "; "]

# lengths of a role past the longest, under the minimum and off the 5 nm grid
foreach {l case} {0.195 "past 0.19 um" 0.145 "under 0.15 um" 0.1725 "off the 5 nm grid"} {
    set dcvs::lengths [dict create xor2 [dict create 1 [dict create inv_p $l]]]
    if {[catch {dcvs::length xor2 1 inv_p} message]} {
        harness::report [harness::names $message $l] "length $l um of a role refused, $case" $message
    } else {
        harness::report 0 "length $l um of a role refused, $case" "taken as $message"
    }
}
set dcvs::lengths [dict create xor2 [dict create 1 [dict create inv_p 0.19]]]
harness::report [expr {[dcvs::length xor2 1 inv_p] == 0.19 && [dcvs::length xor2 1 inv_n] == $dcvs::gate_length}] \
    "a role without a length takes the minimum, one with a length its own"

# ============================================================================
# Core factor
# ============================================================================

# Finger widths of the and2 core plan (two tree fingers a device, one load
# finger) against a hand calculation: 0.84 x 1.5 / 2 = 0.63, 0.55 x 1.5 / 2 =
# 0.4125 to 0.41, 0.55 x 1.5 = 0.825 to 0.83, and named roles as named.
set saved_sizing $dcvs::sizing
dict set dcvs::sizing and2 2 {core 1.5 inv_n 0.65 inv_p 0.95}
set widths [lmap role {tree_t tree_f load inv_n inv_p} { dcvs::width and2 2 $role }]
harness::report [expr {$widths eq {0.63 0.41 0.83 0.65 0.95}}] "core factor 1.5 gives the and2 fingers of a hand calculation" $widths
dict set dcvs::sizing and2 2 {core 1.5 load 1.25 inv_n 0.65 inv_p 0.95}
harness::report [expr {[dcvs::width and2 2 load] == 1.25}] "a role that a core entry names keeps its own width"
foreach {core case} {0.95 "under 1" two "not a number"} {
    dict set dcvs::sizing and2 2 [list core $core inv_n 0.65 inv_p 0.95]
    if {[catch {dcvs::width and2 2 tree_t} message]} {
        harness::report [harness::names $message $core] "core factor $core refused, $case" $message
    } else {
        harness::report 0 "core factor $core refused, $case" "taken as $message"
    }
}
dict set dcvs::sizing and2 2 {inv_n 0.65 inv_p 0.95}
harness::report [catch {dcvs::width and2 2 tree_t}] "a role missing from an entry without a core factor refused"
set dcvs::sizing $saved_sizing

# a core plan whose fingers are no whole multiple of drive 1's devices
set saved_plan [dict get $dcvs::topology and2]
set strips [dict get $saved_plan core strips]
dict set dcvs::topology and2 core strips [lreplace $strips 1 1 {n 16 {tree_f tree_f tree_f tree_t inv_n} {VGND A_N x A_N VGND B_N x B_N VGND x Q_N}}]
if {[catch {dcvs::core_fingers and2 tree_f} message]} {
    harness::report [string match "*3 devices of role tree_f against 2*" $message] "three tree_f fingers against two refused" $message
} else {
    harness::report 0 "three tree_f fingers against two refused" "taken as $message"
}
dict set dcvs::topology and2 $saved_plan

# ============================================================================
# Longer gate beside a width step
# ============================================================================

# an end device at L = 0.18 um beside a wider one at 0.15 um moves 0.01 um
# toward its end node, which leaves the step its 0.325 um and licon.11 its
# 0.055 um
set name strip_step_long
harness::fresh_cell $name
dcvs::grid::set_grid $px $py $tolerance
set dcvs::levels [dcvs::row_levels]
set cut_y [dict get $dcvs::levels pcut]
set sequence {a g1 b g2 c}
set made [dcvs::draw_strip_devices p $column {0.42 0.55} $sequence $cut_y PS. "" {0.18 0.15}]
dcvs::unstage_devices
box values 0 [dcvs::internal -1.0] [dcvs::internal $frame] [dcvs::internal [expr {$dcvs::row_height + 1.0}]]
foreach type_name {ndcontact pdcontact polycont mcon locali metal1} { erase $type_name }
dcvs::draw_strip_nodes p $column $sequence [lmap device $made { lrange $device 7 8 }] $cut_y 0 \
    {0.18 0.15} [lmap device $made { lindex $device 10 }]
set path [file join $scratch $name.gds]
gds write $path
set findings [strip_findings $path $made]
set shifts [lmap device $made { format %.3f [lindex $device 10] }]
harness::report [expr {[llength $findings] == 0 && $shifts eq {-0.010 0.000}}] \
    "p strip of 0.42 um at L = 0.18 um and 0.55 um drawn with the longer gate moved off the step" \
    "shifts $shifts [join $findings {; }]"

set rects [dcvs::gds::read_rects $path]
set long_right [expr {[dcvs::grid::x [expr {$column + 1}]] - 0.01 + 0.09}]
set wide_left [expr {[dcvs::grid::x [expr {$column + 3}]] - 0.075}]
set cut_right [expr {[dcvs::grid::x $column] + $dcvs::cut / 2.0}]
set runs [lmap {x1 y1 x2 y2} [dcvs::gds::dict_get $rects 66/20] {
    if {$y1 > $cut_y || $y2 < $cut_y} continue
    format "%.3f %.3f" $x1 $x2
}]
set step_ok [expr {$wide_left - $long_right >= $dcvs::diff_past_gate + $dcvs::poly_diff_space - 1e-6}]
set cut_ok [expr {$long_right - 0.18 - $cut_right >= $dcvs::licon_gate - 1e-6}]
harness::report [expr {$step_ok && $cut_ok && [lsearch $runs [format "%.3f %.3f" [expr {$long_right - 0.18}] $long_right]] >= 0}] \
    "moved gate keeps 0.325 um to the wider gate and 0.055 um to its cut" $runs

# at L = 0.19 um the end node has no room left, so the wider gate moves
set name strip_step_longest
harness::fresh_cell $name
set made [dcvs::draw_strip_devices p $column {0.42 0.55} $sequence $cut_y PT. "" {0.19 0.15}]
dcvs::unstage_devices
box values 0 [dcvs::internal -1.0] [dcvs::internal $frame] [dcvs::internal [expr {$dcvs::row_height + 1.0}]]
foreach type_name {ndcontact pdcontact polycont mcon locali metal1} { erase $type_name }
dcvs::draw_strip_nodes p $column $sequence [lmap device $made { lrange $device 7 8 }] $cut_y 0 \
    {0.19 0.15} [lmap device $made { lindex $device 10 }]
set path [file join $scratch $name.gds]
gds write $path
set findings [strip_findings $path $made]
set shifts [lmap device $made { format %.3f [lindex $device 10] }]
harness::report [expr {[llength $findings] == 0 && $shifts eq {0.000 0.015}}] \
    "beside a gate of 0.19 um the wider gate moves 0.015 um toward its end node" "shifts $shifts [join $findings {; }]"

# a wide device between two steps beside gates of 0.19 um has nowhere to go
set sequence {a g1 b g2 c g3 d}
set shifts [dcvs::gate_shifts $column {0.42 0.55 0.42} {0.19 0.15 0.19}]
set extents {{2.38 2.80} {2.315 2.865} {2.38 2.80}}
if {![catch {dcvs::draw_strip_nodes p $column $sequence $extents $cut_y 0 {0.19 0.15 0.19} $shifts} message]} {
    harness::report 0 "steps on both sides of a wide gate beside gates of 0.19 um refused" "drawn with shifts $shifts"
} else {
    harness::report [string match "*too short for a width step*" $message] \
        "steps on both sides of a wide gate beside gates of 0.19 um refused" $message
}

harness::finish
quit -noprompt
