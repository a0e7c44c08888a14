# ----------------------------------------------------------------------------
# place.tcl  column positions of the free build from the design rules
# ----------------------------------------------------------------------------
# The free build keeps the symbolic plan of a cell and places its columns
# from left to right, each at the least x that every spacing rule allows
# against the columns already placed. A feature is the part of a shape that
# sits on one column: {column layer group ylo yhi left right}, with left and
# right its reach from the column's x. Features of one group (a diffusion
# strip) never constrain each other.

namespace eval dcvs::place {
    # spacing between two features of a pair of layers (sky130A rules)
    variable spacing {
        ndiff,ndiff   0.27
        pdiff,pdiff   0.27
        poly,poly     0.21
        ndiff,poly    0.075
        pdiff,poly    0.075
        dcut,poly     0.055
        pcut,ndiff    0.19
        pcut,pdiff    0.235
        dcut,dcut     0.17
        dcut,pcut     0.17
        pcut,pcut     0.17
        li,li         0.17
        mcon,mcon     0.19
        m1,m1         0.14
    }
    # distance from the cell edge: half of the spacing to a neighbour's shape
    variable edge {
        ndiff 0.135 pdiff 0.135 poly 0.105 dcut 0.085 pcut 0.085
        li 0.085 mcon 0.095 m1 0.07
    }
    # gate pitch at a node between devices of unequal width, besides the two
    # half gates: poly.7's 0.25 um past the wider gate and poly.4's 0.075 um
    # to the narrower one
    variable step_space 0.325
}

proc dcvs::place::rule {a b} {
    variable spacing
    foreach key [list $a,$b $b,$a] {
        if {[dict exists $spacing $key]} { return [dict get $spacing $key] }
    }
    return ""
}

# ============================================================================
# Features of a plan
# ============================================================================

# Features of a path of width w through points {column level ...}; a
# horizontal run on one of the tall levels takes contact_half along y.
proc dcvs::place::path_features {layer group points half {tall {}} {contact_half 0}} {
    set features {}
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] c1 l1 c2 l2
        set y1 [dcvs::level $l1]
        set y2 [dcvs::level $l2]
        if {$c1 == $c2} {
            lappend features [list $c1 $layer $group [expr {min($y1, $y2) - $half}] [expr {max($y1, $y2) + $half}] $half $half]
        } else {
            set vh $half
            foreach level $tall {
                if {abs($y1 - $level) < 1e-9} { set vh $contact_half }
            }
            foreach c [list $c1 $c2] {
                lappend features [list $c $layer $group [expr {$y1 - $vh}] [expr {$y1 + $vh}] $half $half]
            }
        }
    }
    return $features
}

# Every feature of a cell type's plan at a drive, with the free build's
# device extents and cut rows.
proc dcvs::place::features {type drive} {
    variable step_space
    set plan [dcvs::plan $type $drive]
    set features {}
    set gates [dict create]
    set index 0
    foreach strip [dict get $plan strips] {
        lassign $strip kind col0 roles sequence bottom
        set widths [lmap role $roles { dcvs::width $type $drive $role }]
        set lengths [lmap role $roles { dcvs::length $type $drive $role }]
        set count [expr {([llength $sequence] - 1) / 2}]
        if {[llength $widths] == 1} { set widths [lrepeat $count [lindex $widths 0]] }
        if {[llength $lengths] == 1} { set lengths [lrepeat $count [lindex $lengths 0]] }
        set extents [lmap w $widths { dcvs::free_extent $kind $w $bottom }]
        set group $kind$index
        set diff ${kind}diff
        for {set k 0} {$k < $count} {incr k} {
            lassign [lindex $extents $k] lo hi
            set column [expr {$col0 + 2 * $k + 1}]
            set half [expr {[lindex $lengths $k] / 2.0}]
            lappend features [list $column poly $group [expr {$lo - $dcvs::poly_end}] [expr {$hi + $dcvs::poly_end}] $half $half]
            lappend features [list $column $diff $group $lo $hi $half $half]
            dict lappend gates $column [list $kind $lo $hi [lindex $sequence [expr {2 * $k + 1}]] $group $half]
            if {$k > 0 && abs([lindex $widths $k] - [lindex $widths [expr {$k - 1}]]) > 1e-9} {
                set pitch [expr {$half + $step_space + [lindex $lengths [expr {$k - 1}]] / 2.0}]
                lappend features [list step $column $group $pitch]
            }
        }
        set last [expr {[llength $sequence] - 1}]
        for {set k 0} {$k <= $last} {incr k 2} {
            set column [expr {$col0 + $k}]
            set around {}
            if {$k > 0} { lappend around [lindex $extents [expr {$k / 2 - 1}]] }
            if {$k < $last} { lappend around [lindex $extents [expr {$k / 2}]] }
            set narrow [lindex [lsort -real -index 0 [lmap e $around { list [expr {[lindex $e 1] - [lindex $e 0]}] {*}$e }]] 0]
            lassign $narrow size lo hi
            set reach [expr {$dcvs::cut / 2.0 + $dcvs::licon_diff}]
            set left [expr {$k == 0 ? $reach : 0.075}]
            set right [expr {$k == $last ? $reach : 0.075}]
            lappend features [list $column $diff $group $lo $hi $left $right]
            set cuts [dcvs::free_cuts $kind $lo $hi]
            set cut_lo [expr {[tcl::mathfunc::min {*}$cuts] - $dcvs::cut / 2.0}]
            set cut_hi [expr {[tcl::mathfunc::max {*}$cuts] + $dcvs::cut / 2.0}]
            lappend features [list $column dcut $column $cut_lo $cut_hi 0.085 0.085]
            set level [dict get $dcvs::levels [expr {$kind eq "n" ? "ncut" : "pcut"}]]
            set li_lo [expr {min($cut_lo, $level - $dcvs::cut / 2.0) - $dcvs::li_end}]
            set li_hi [expr {max($cut_hi, $level + $dcvs::cut / 2.0) + $dcvs::li_end}]
            switch -- [lindex $sequence $k] {
                VGND { set li_lo 0.0 }
                VPWR { set li_hi $dcvs::row_height }
            }
            # li of one net is one shape wherever the plan joins it
            lappend features [list $column li li:[lindex $sequence $k] $li_lo $li_hi 0.085 0.085]
        }
        incr index
    }

    # gate pads, with the poly between pad and gates
    set pad_nets [dcvs::plan_pads $plan]
    set pads [dict keys $pad_nets]
    foreach column $pads {
        set pad_y [dcvs::level [dcvs::pad_level $plan $column]]
        set pad_lo [expr {$pad_y - $dcvs::cut / 2.0 - $dcvs::licon_poly_end}]
        set pad_hi [expr {$pad_y + $dcvs::cut / 2.0 + $dcvs::licon_poly_end}]
        set lo $pad_lo
        set hi $pad_hi
        set half [expr {$dcvs::gate_length / 2.0}]
        if {[dict exists $gates $column]} {
            foreach gate [dict get $gates $column] {
                lassign $gate kind glo ghi - - gate_half
                if {$kind eq "n"} { set lo [expr {min($lo, $ghi + $dcvs::poly_end)}] }
                if {$kind eq "p"} { set hi [expr {max($hi, $glo - $dcvs::poly_end)}] }
                set half [expr {max($half, $gate_half)}]
            }
        }
        set reach [expr {$dcvs::cut / 2.0 + $dcvs::licon_poly}]
        lappend features [list $column poly pad$column $lo $hi $half $half]
        lappend features [list $column poly pad$column $pad_lo $pad_hi $reach $reach]
        lappend features [list $column pcut pad$column [expr {$pad_y - $dcvs::cut / 2.0}] [expr {$pad_y + $dcvs::cut / 2.0}] 0.085 0.085]
        lappend features [list $column li li:[dict get $pad_nets $column] $pad_lo $pad_hi 0.085 0.085]
    }

    # wiring
    set tall_li [list [dict get $dcvs::levels ncut] [dict get $dcvs::levels pcut]]
    set tall_m1 [list [dict get $dcvs::levels pad] [dict get $dcvs::levels pcut]]
    # a bus that rises from a gate is that gate's own poly
    if {[dict exists $plan poly]} {
        foreach {net points} [dict get $plan poly] {
            foreach feature [path_features poly poly:$net $points 0.075] {
                set column [lindex $feature 0]
                if {[dict exists $gates $column]} {
                    foreach gate [dict get $gates $column] {
                        if {[lindex $gate 3] eq $net} { lset feature 2 [lindex $gate 4] }
                    }
                }
                lappend features $feature
            }
        }
    }
    foreach {net points} [dict get $plan li] {
        lappend features {*}[path_features li li:$net $points 0.085 $tall_li [expr {$dcvs::cut / 2.0 + $dcvs::li_end}]]
    }
    foreach {net points} [dict get $plan m1] {
        lappend features {*}[path_features m1 m1:$net $points 0.07 $tall_m1 [expr {$dcvs::cut / 2.0 + $dcvs::mcon_m1_end}]]
    }
    # an mcon's met1 pad belongs to the met1 path through its point
    set owners [dict create]
    foreach {net points} [dict get $plan m1] {
        foreach {column level} $points { dict set owners $column,[dcvs::level $level] m1:$net }
    }
    foreach {column name} [dict get $plan mcon] {
        set y [dcvs::level $name]
        set owner mcon$column.$name
        if {[dict exists $owners $column,$y]} { set owner [dict get $owners $column,$y] }
        lappend features [list $column mcon mcon$column.$name [expr {$y - 0.085}] [expr {$y + 0.085}] 0.085 0.085]
        lappend features [list $column m1 $owner [expr {$y - 0.145}] [expr {$y + 0.145}] 0.115 0.115]
    }
    return $features
}

# ============================================================================
# Placement
# ============================================================================

# Least distance between the columns of two features, or "" when they do
# not constrain each other. Two features that touch on the default grid are
# one shape and keep touching when the columns close in.
proc dcvs::place::distance {f g} {
    lassign $f cf lf gf ylo_f yhi_f left_f right_f
    lassign $g cg lg gg ylo_g yhi_g left_g right_g
    if {$gf eq $gg} { return "" }
    set space [rule $lf $lg]
    if {$space eq ""} { return "" }
    set gap_y [expr {max($ylo_g - $yhi_f, $ylo_f - $yhi_g)}]
    if {$gap_y >= $space - 1e-9} { return "" }
    if {$lf eq $lg && $gap_y < 1e-9} {
        set gridded [expr {($cg - $cf) * 0.24 - $right_f - $left_g}]
        if {$gridded <= 1e-9} { return "" }
    }
    return [expr {$right_f + $space + $left_g}]
}

# Column -> x in um, and the cell width in um rounded up to whole sites
proc dcvs::place::columns {type drive} {
    variable edge
    set all [features $type $drive]
    set features {}
    set steps [dict create]
    foreach feature $all {
        if {[lindex $feature 0] eq "step"} {
            dict set steps [lindex $feature 1] [lindex $feature 3]
        } else {
            lappend features $feature
        }
    }
    set by_column [dict create]
    foreach feature $features {
        dict lappend by_column [lindex $feature 0] $feature
    }
    set order [lsort -integer [dict keys $by_column]]
    set x [dict create]
    foreach column $order {
        set least 0.0
        foreach g [dict get $by_column $column] {
            set least [expr {max($least, [lindex $g 5] + [dict get $edge [lindex $g 1]])}]
        }
        dict for {placed at} $x {
            foreach f [dict get $by_column $placed] {
                foreach g [dict get $by_column $column] {
                    set d [distance $f $g]
                    if {$d ne ""} { set least [expr {max($least, $at + $d)}] }
                }
            }
        }
        if {[dict exists $steps $column] && [dict exists $x [expr {$column - 2}]]} {
            set least [expr {max($least, [dict get $x [expr {$column - 2}]] + [dict get $steps $column])}]
        }
        dict set x $column [expr {ceil($least / 0.005 - 1e-6) * 0.005}]
    }
    set width 0.0
    foreach column $order {
        foreach g [dict get $by_column $column] {
            set width [expr {max($width, [dict get $x $column] + [lindex $g 6] + [dict get $edge [lindex $g 1]])}]
        }
    }
    set sites [expr {int(ceil($width / $dcvs::site_width - 1e-6))}]
    return [list $x [expr {$sites * $dcvs::site_width}]]
}
