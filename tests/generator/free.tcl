# ----------------------------------------------------------------------------
# free.tcl  free builds placed by the design rules
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. harness.tcl]
set scratch [harness::start free]
dcvs::grid::set_grid 0.24 0.37 0.05
namespace eval dcvs { variable levels }
set dcvs::levels [dcvs::row_levels]

# Builds a free cell with its columns as placed, or one column moved, and
# returns {columns width devices}
proc build_free {type {moved ""} {shift 0.0} {drive 1}} {
    # drives 2 and 4 under names of their own: a cell written to GDS is
    # never deleted and drawn again (see the note at their cases)
    harness::fresh_cell [expr {$drive == 1 ? "free_$type" : "free${drive}_$type"}]
    dcvs::grid::set_grid 0.24 0.37 0.05
    set dcvs::levels [dcvs::row_levels]
    lassign [dcvs::place::columns $type $drive] columns width
    if {$moved ne ""} {
        dict set columns $moved [expr {[dict get $columns $moved] + $shift}]
    }
    # draw_plan places the columns itself, so the moved ones are handed in
    # through the placement it calls
    set ::test_columns [list $columns $width]
    set made [dcvs::draw_plan $type $drive 0]
    return [list $columns $width [lindex $made 1]]
}

# the placement is wrapped so that a test can move one column
rename dcvs::place::columns dcvs::place::columns_as_placed
proc dcvs::place::columns {type drive} {
    if {[info exists ::test_columns] && $::test_columns ne ""} {
        set result $::test_columns
        set ::test_columns ""
        return $result
    }
    return [columns_as_placed $type $drive]
}

# Magic's findings in the cell as {rule box} strings. A lone cell shows
# findings that its neighbours in a row mend (the nwell edge at its sides),
# so a test compares against the findings of the cell as placed.
proc drc_findings {} {
    select top cell
    drc check
    drc catchup
    set found {}
    foreach {why boxes} [drc listall why] {
        foreach box $boxes { lappend found "$why $box" }
    }
    return [lsort -unique $found]
}

# ============================================================================
# Gate pitch equals the rule sums
# ============================================================================

# Over a contacted node: licon.11 on both sides of a licon, plus the gate
# length, 2 * 0.055 + 0.15 + 0.17 = 0.43 um. Between two gate pads in one
# row: the pad width and poly.2, 0.27 + 0.21 = 0.48 um. The tree gates of
# dcvs_xor2_1 past column 5 reach their pads over poly buses.
set contacted [expr {2 * 0.055 + 0.15 + 0.17}]
set padded [expr {0.27 + 0.21}]
lassign [dcvs::place::columns_as_placed xor2 1] columns width
set tree {3 5 7 9 11 13}
foreach a [lrange $tree 0 end-1] b [lrange $tree 1 end] {
    set distance [expr {[dict get $columns $b] - [dict get $columns $a]}]
    set want [expr {$a < 5 ? $padded : $contacted}]
    harness::report [expr {abs($distance - $want) < 1e-6}] \
        "dcvs_xor2_1 free gates $a and $b are [format %.2f $want] um apart" [format "%.3f um" $distance]
}
lassign [dcvs::place::columns_as_placed and2 1] columns width
foreach a {3 5 7 9 11 13 15} {
    set b [expr {$a + 2}]
    set distance [expr {[dict get $columns $b] - [dict get $columns $a]}]
    harness::report [expr {abs($distance - $padded) < 1e-6}] \
        "dcvs_and2_1 free pads $a and $b are 0.48 um apart" [format "%.3f um" $distance]
}

# ============================================================================
# Every column is held by a rule
# ============================================================================

lassign [build_free and2] columns width devices
set placed [drc_findings]
harness::note "dcvs_and2_1 free as placed: [llength $placed] lone-cell findings of Magic's DRC"
foreach column [lsort -integer [dict keys $columns]] {
    build_free and2 $column -0.005
    set new {}
    foreach finding [drc_findings] {
        if {$finding ni $placed} { lappend new $finding }
    }
    if {[llength $new] > 0} {
        harness::report 1 "dcvs_and2_1 column $column moved 0.005 um left breaks a rule" [lindex $new 0]
    } else {
        harness::miss "dcvs_and2_1 column $column moved 0.005 um left breaks no rule, so the placement left slack there"
    }
}

# ============================================================================
# Cut rows off the grid
# ============================================================================

foreach type {and2 xor2 ao21 s2d conb} {
    lassign [build_free $type] columns width devices
    set path [file join $scratch free_$type.gds]
    gds write $path
    set rects [dcvs::gds::read_rects $path]
    set total 0
    set on_rows 0
    foreach {x1 y1 x2 y2} [dcvs::gds::dict_get $rects 66/44] {
        set y [expr {($y1 + $y2) / 2.0}]
        set ratio [expr {$y / 0.37}]
        incr total
        if {abs($ratio - round($ratio)) < 1e-6} { incr on_rows }
    }
    if {$total > 0 && $on_rows == $total} {
        harness::miss "dcvs_${type}_1 free: every one of its $total licons sits on a multiple of 0.37 um"
    } else {
        harness::report [expr {$total > 0}] "dcvs_${type}_1 free licons leave the 0.37 um rows" "$on_rows of $total on a row"
    }
}

# ============================================================================
# Nodes of several cuts beside a path of their net
# ============================================================================

# The output node of dcvs_xor2_2 holds two cuts in the free build, and its
# pin path leaves it along the cut row for the next column. Without the
# fill between them, li1 of one net stood 0.01 um apart there (li.3).
# When these cases drew into free_xor2 and free_and2 again, after the cut
# row cases had written them to GDS, Magic stopped with a segmentation
# fault once in a two-core CI run (commit a996ea0), and not in seven runs
# here; the cases now draw into cells of their own.
foreach type {xor2 and2} {
    build_free $type "" 0.0 2
    set li [lsearch -all -inline [drc_findings] "*Local interconnect*"]
    harness::report [expr {[llength $li] == 0}] "dcvs_${type}_2 free has no li1 finding of Magic's DRC" \
        [lindex $li 0]
}

set ::test_columns ""
harness::finish
quit -noprompt
