# ----------------------------------------------------------------------------
# liberty_balance.tcl  skew and rise/fall read from the Liberty tables
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] libparse.tcl]

namespace eval liberty_balance {
    # input transition of the balance bench's standard point (ns), and its
    # load per unit of drive (pF)
    variable slew 0.06
    variable unit_load 0.005
}

# ============================================================================
# Tables
# ============================================================================

# Delay tables of one cell: a list of arcs, each a dict of pin, related,
# when, slews, loads, rise and fall (rows by slew, columns by load)
proc liberty_balance::arcs {path cell} {
    set library [libparse::library $path]
    set templates [libparse::templates $library]
    set found [libparse::find $library group cell]
    set groups [lsearch -all -inline -exact -index 2 $found $cell]
    if {[llength $groups] != 1} { error "$path holds no cell $cell" }
    set arcs {}
    foreach pin [libparse::find [lindex $groups 0 3] group pin] {
        foreach timing [libparse::find [lindex $pin 3] group timing] {
            set body [lindex $timing 3]
            set arc [dict create pin [lindex $pin 2 0] related [libparse::simple $body related_pin] \
                when [libparse::simple $body when]]
            set what "$cell/[dict get $arc pin] from [dict get $arc related] in $path"
            foreach kind {cell_rise cell_fall} key {rise fall} {
                set tables [libparse::find $body group $kind]
                if {[llength $tables] != 1} { error "$what has [llength $tables] $kind tables" }
                lassign [table [lindex $tables 0] $templates $what] slews loads values
                if {[dict exists $arc slews] && ([dict get $arc slews] ne $slews || [dict get $arc loads] ne $loads)} {
                    error "$what has cell_rise and cell_fall on different indices"
                }
                dict set arc slews $slews
                dict set arc loads $loads
                dict set arc $key $values
            }
            lappend arcs $arc
        }
    }
    if {[llength $arcs] == 0} { error "cell $cell in $path has no timing arc" }
    return $arcs
}

# {slews loads rows} of one table, input transition on index_1 and load on
# index_2 as the writer puts them
proc liberty_balance::table {table templates what} {
    set template [lindex $table 2 0]
    if {![dict exists $templates $template]} { error "$what uses template '$template', which is not defined" }
    set spec [dict get $templates $template]
    if {[dict get $spec variable_1] ne "input_net_transition" || [dict get $spec variable_2] ne "total_output_net_capacitance"} {
        error "$what: template '$template' is not indexed by input transition and then load"
    }
    set body [lindex $table 3]
    set indices {}
    foreach axis {1 2} {
        set values [libparse::index $body index_$axis]
        if {$values eq ""} { set values [dict get $spec index_$axis] }
        if {[llength $values] < 2} { error "$what has fewer than two points on index_$axis" }
        lappend indices $values
    }
    lassign $indices slews loads
    set values [libparse::find $body complex values]
    if {[llength $values] != 1} { error "$what has no values" }
    set rows {}
    foreach row [lindex $values 0 2] {
        set numbers [split [string map {" " ""} $row] ,]
        foreach number $numbers {
            if {![string is double -strict $number]} { error "$what holds '$number' among its values" }
        }
        if {[llength $numbers] != [llength $loads]} { error "$what has a row of [llength $numbers] values for [llength $loads] loads" }
        lappend rows $numbers
    }
    if {[llength $rows] != [llength $slews]} { error "$what has [llength $rows] rows for [llength $slews] slews" }
    return [list $slews $loads $rows]
}

# Position of x on a sorted index: {lower upper fraction}, refusing a point
# outside the index
proc liberty_balance::bracket {index x what} {
    set last [expr {[llength $index] - 1}]
    if {$x < [lindex $index 0] * (1 - 1e-9) || $x > [lindex $index end] * (1 + 1e-9)} {
        error "$what [format %g $x] lies outside the table, [lindex $index 0] to [lindex $index end]"
    }
    for {set i 0} {$i < $last} {incr i} {
        if {$x <= [lindex $index [expr {$i + 1}]]} break
    }
    if {$i == $last} { set i [expr {$last - 1}] }
    set low [lindex $index $i]
    set high [lindex $index [expr {$i + 1}]]
    set fraction [expr {min(1.0, max(0.0, ($x - $low) / double($high - $low)))}]
    return [list $i [expr {$i + 1}] $fraction]
}

# Bilinear value of a table of an arc (rise or fall) at slew and load
proc liberty_balance::lookup {arc kind slew load} {
    set rows [dict get $arc $kind]
    lassign [bracket [dict get $arc slews] $slew "input transition"] r0 r1 s
    lassign [bracket [dict get $arc loads] $load load] c0 c1 t
    set a [expr {(1 - $t) * [lindex $rows $r0 $c0] + $t * [lindex $rows $r0 $c1]}]
    set b [expr {(1 - $t) * [lindex $rows $r1 $c0] + $t * [lindex $rows $r1 $c1]}]
    return [expr {(1 - $s) * $a + $s * $b}]
}

# ============================================================================
# Figures
# ============================================================================

proc liberty_balance::mismatch {a b} {
    return [expr {abs($a - $b) / (($a + $b) / 2.0) * 100.0}]
}

# Worst skew and rise/fall in percent over the arcs at one slew and load:
# {skew risefall}. An input event moves Q and Q_N at once, so the arcs of
# one related pin and condition pair Q rising with Q_N falling and Q falling
# with Q_N rising. A cell with one output has no skew ("").
proc liberty_balance::figures {arcs slew load} {
    set risefall 0.0
    set outputs [lsort -unique [lmap arc $arcs { dict get $arc pin }]]
    set by_event [dict create]
    foreach arc $arcs {
        set rise [lookup $arc rise $slew $load]
        set fall [lookup $arc fall $slew $load]
        set risefall [expr {max($risefall, [mismatch $rise $fall])}]
        dict set by_event [list [dict get $arc related] [dict get $arc when]] [dict get $arc pin] [list $rise $fall]
    }
    if {[llength $outputs] != 2} { return [list "" $risefall] }
    lassign $outputs first second
    set skew 0.0
    dict for {key pair} $by_event {
        if {![dict exists $pair $first] || ![dict exists $pair $second]} {
            error "arc from [lindex $key 0] ([lindex $key 1]) reaches one output only"
        }
        lassign [dict get $pair $first] rise_one fall_one
        lassign [dict get $pair $second] rise_two fall_two
        set skew [expr {max($skew, [mismatch $rise_one $fall_two], [mismatch $fall_one $rise_two])}]
    }
    return [list $skew $risefall]
}

# Loads in pF at which a drive is reported: the low end of its tables, the
# standard point and the high end
proc liberty_balance::points {arcs drive} {
    variable unit_load
    set loads [lsort -real -unique [concat {*}[lmap arc $arcs { dict get $arc loads }]]]
    return [list [lindex $loads 0] [expr {$unit_load * $drive}] [lindex $loads end]]
}

# The slew in ns at which the figures are read, and how: the standard
# point's where every table has it as an index, else interpolated
proc liberty_balance::slew_used {arcs} {
    variable slew
    foreach arc $arcs {
        if {[lsearch -real [dict get $arc slews] $slew] < 0} { return [list $slew interpolated] }
    }
    return [list $slew index]
}

# ============================================================================
# Datasheet
# ============================================================================

# Lines of a datasheet (reStructuredText) for one cell from the Liberty
# files of the corners ({corner path ...}): skew and rise/fall at both ends
# of the load range and at the standard point
proc liberty_balance::section {cell drive libraries} {
    set figures [dict create]
    set points {}
    set used {}
    foreach {corner path} $libraries {
        set arcs [arcs $path $cell]
        set here [points $arcs $drive]
        if {$points ne "" && $points ne $here} { error "$cell has other loads at $corner than at the first corner" }
        set points $here
        lassign [slew_used $arcs] slew how
        lappend used $how
        foreach load $points {
            dict set figures $corner $load [figures $arcs $slew $load]
        }
    }
    if {"interpolated" in $used} {
        set read "interpolated between the neighbouring slew indices, because [format %g $slew] ns is not an index"
    } else {
        set read "on the [format %g $slew] ns slew index"
    }
    set lines [list "The figures of $cell across its load range are listed below, $read." "" \
        ".. list-table::" "   :header-rows: 1" "" "   * - Figure"]
    foreach load $points label {"low end" "standard point" "high end"} {
        lappend lines "     - [format %g [expr {$load * 1000}]] fF ($label)"
    }
    foreach {name index} {"Q to Q_N skew" 0 "Rise/fall mismatch" 1} {
        foreach corner [dict keys $libraries] {
            lappend lines "   * - $name at $corner (%)"
            foreach load $points {
                set value [lindex [dict get $figures $corner $load] $index]
                lappend lines "     - [expr {$value eq "" ? "none" : [format %.1f $value]}]"
            }
        }
    }
    lappend lines ""
    return $lines
}
