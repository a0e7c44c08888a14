# ----------------------------------------------------------------------------
# balance.tcl  balance bench deck: skew and rise/fall mismatch
# ----------------------------------------------------------------------------

namespace eval char {
    # standard point of the bench
    variable ramp_ps   100
    variable load_ff   5
    variable slot_ns   2
    variable settle_ns 1
}

# Time in ns at which step slot (1, 2, ...) starts its input ramp
proc char::slot_time {slot} {
    variable slot_ns
    variable settle_ns
    return [expr {$settle_ns + ($slot - 1) * $slot_ns}]
}

# PWL of one rail through the steps of its input; invert for the complement
proc char::rail_pwl {name input invert ramp_ns} {
    set info [cell $name]
    set level [dict get $info start $input]
    if {$invert} { set level [expr {!$level}] }
    set points [list 0 [expr {$level ? "{vdd}" : 0}]]
    set slot 0
    foreach {step to} [dict get $info steps] {
        incr slot
        if {$step ne $input} continue
        set value [expr {$invert ? !$to : $to}]
        set t0 [slot_time $slot]
        lappend points ${t0}n [expr {$level ? "{vdd}" : 0}]
        lappend points [format %gn [expr {$t0 + $ramp_ns}]] [expr {$value ? "{vdd}" : 0}]
        set level $value
    }
    return "PWL([join $points { }])"
}

# The input pair of a fan-out cell on the outputs of the cell under tag:
# the pair's rails on Q and Q_N, its other inputs held at their start levels
# and the cell fed from a supply of its own. The fan-out cell's subcircuit
# is its name with suffix added.
proc char::fanout_circuit {name tag {suffix ""}} {
    lassign [dict get [cell $name] fanout] type pair
    set drive [dict get [cell $name] drive]
    set load dcvs_${type}_$drive
    set info [cell $load]
    set outputs [dict get [cell $name] outputs]
    set lines [list "V${tag}g_vdd ${tag}g_vdd 0 {vdd}"]
    set nodes {}
    foreach port [dict get $info ports] {
        switch -- $port {
            VGND - VNB { lappend nodes 0; continue }
            VPWR - VPB { lappend nodes ${tag}g_vdd; continue }
        }
        set node ""
        foreach {input complement} [dict get $info inputs] {
            set level [dict get $info start $input]
            if {$input eq $pair} {
                if {$port eq $input} { set node [node $tag [lindex $outputs 0]] }
                if {$port eq $complement} { set node [node $tag [lindex $outputs 1]] }
            } elseif {$port eq $input} {
                set node [expr {$level ? "${tag}g_vdd" : 0}]
            } elseif {$port eq $complement} {
                set node [expr {$level ? 0 : "${tag}g_vdd"}]
            }
        }
        if {$node eq ""} { set node [node ${tag}g $port] }
        lappend nodes $node
    }
    if {[lsearch -exact $nodes [node $tag [lindex $outputs 1]]] < 0} {
        error "char: $name has no pair $pair of $load to drive"
    }
    lappend lines "X${tag}g [join $nodes { }] $load$suffix"
    return $lines
}

# Sources, instance and loads of one cell, drawn from subckt
proc char::bench_circuit {name tag ramp_ns load_ff {subckt ""}} {
    if {$subckt eq ""} { set subckt $name }
    set info [cell $name]
    set lines [list "V${tag}_vdd ${tag}_vdd 0 {vdd}"]
    foreach {input complement} [dict get $info inputs] {
        lappend lines "V${tag}_$input [node $tag $input] 0 [rail_pwl $name $input 0 $ramp_ns]"
        if {$complement ne ""} {
            lappend lines "V${tag}_$complement [node $tag $complement] 0 [rail_pwl $name $input 1 $ramp_ns]"
        }
    }
    set nodes [lmap port [dict get $info ports] { node $tag $port }]
    lappend lines "X$tag [join $nodes { }] $subckt"
    if {$load_ff > 0} {
        foreach output [dict get $info outputs] {
            lappend lines "C${tag}_$output [node $tag $output] 0 [expr {$load_ff * [dict get $info drive]}]f"
        }
    }
    return $lines
}

# Control lines that keep in var the greatest value of expression seen so
# far, and run the lines of also when it is new
proc char::keep_worst {var expression {also {}}} {
    return [list "let e = $expression" "if e > $var" "let $var = e" {*}$also "end"]
}

# Control lines that measure one cell and echo its figures under label
proc char::bench_measures {name tag ramp_ns {label ""}} {
    if {$label eq ""} { set label $name }
    set info [cell $name]
    set outputs [dict get $info outputs]
    set lines {}
    set index 0
    set delays {}
    set charges {}
    foreach event [unique_events $name] {
        incr index
        set input [dict get $event input]
        set from [format %g [expr {[slot_time [dict get $event slot]] - 0.05}]]
        foreach output $outputs {
            set vector ${tag}_d${index}_[string tolower $output]
            lappend lines "meas tran $vector trig v([node $tag $input]) val=\$&half td=${from}n cross=1 targ v([node $tag $output]) val=\$&half td=${from}n cross=1"
            dict set delays $index $output $vector
        }
        set to [format %g [expr {$from + $char::slot_ns}]]
        lappend lines "meas tran ${tag}_q$index integ i(V${tag}_vdd) from=${from}n to=${to}n"
        lappend charges ${tag}_q$index
    }

    # skew of every event, and the worst with its sign (Q later than Q_N
    # is positive)
    set skew ${tag}_skew
    set skew_ps ${tag}_skew_ps
    set signed ${tag}_skew_signed
    lappend lines "let $skew = 0" "let $skew_ps = 0" "let $signed = 0"
    if {[llength $outputs] == 2} {
        dict for {index pair} $delays {
            lassign [dict values $pair] a b
            lappend lines {*}[keep_worst $skew "abs($a - $b) / (($a + $b) / 2) * 100" \
                [list "let $signed = ($a - $b) / (($a + $b) / 2) * 100"]]
            lappend lines {*}[keep_worst $skew_ps "abs($a - $b) * 1e12"]
        }
    }

    # rise/fall of every arc: the two events of one input and side state
    set risefall ${tag}_risefall
    set tplh ${tag}_tplh
    set tphl ${tag}_tphl
    lappend lines "let $risefall = 0" "let $tplh = 0" "let $tphl = 0"
    set events [unique_events $name]
    set pairs 0
    for {set i 0} {$i < [llength $events]} {incr i} {
        set up [lindex $events $i]
        if {[dict get $up to] != 1} continue
        for {set j 0} {$j < [llength $events]} {incr j} {
            set down [lindex $events $j]
            if {[dict get $down to] != 0 || [dict get $down input] ne [dict get $up input] ||
                [dict get $down side] ne [dict get $up side]} continue
            incr pairs
            foreach output $outputs {
                set rising [expr {[dict get $up moves $output] == 1 ? $i : $j}]
                set falling [expr {$rising == $i ? $j : $i}]
                set lh [dict get $delays [expr {$rising + 1}] $output]
                set hl [dict get $delays [expr {$falling + 1}] $output]
                lappend lines {*}[keep_worst $risefall "abs($lh - $hl) / (($lh + $hl) / 2) * 100"]
                lappend lines {*}[keep_worst $tplh "$lh * 1e12"] {*}[keep_worst $tphl "$hl * 1e12"]
            }
        }
    }
    if {$pairs == 0} {
        error "char: $name has no rising and falling event of one input and side state"
    }
    if {[llength $outputs] == 2} {
        lappend lines "echo \"${label}_skew_pct = \$&$skew\"" "echo \"${label}_skew_ps = \$&$skew_ps\"" \
            "echo \"${label}_skew_signed_pct = \$&$signed\""
    }
    # supply energy per event, the load's charge included
    lappend lines "let ${tag}_energy = -([join $charges { + }]) * v(${tag}_vdd)\[0\] / [llength $charges] * 1e15"
    lappend lines "echo \"${label}_energy_fj = \$&${tag}_energy\""
    lappend lines "echo \"${label}_risefall_pct = \$&$risefall\""
    lappend lines "echo \"${label}_tplh_ps = \$&$tplh\"" "echo \"${label}_tphl_ps = \$&$tphl\""
    return $lines
}

# Control lines that echo under label the slowest of tpLH and tpHL of the
# run under tag over the slowest of the run under base
proc char::drive_ratio {tag base label} {
    set lines {}
    foreach run [list $tag $base] {
        lappend lines "let ${run}_slowest = ${run}_tplh" {*}[keep_worst ${run}_slowest ${run}_tphl]
    }
    lappend lines "let ${tag}_drive_ratio = ${tag}_slowest / ${base}_slowest" \
        "echo \"${label}_drive_ratio = \$&${tag}_drive_ratio\""
    return $lines
}

# The whole deck. Each entry of names is a cell, or {cell subckt label
# suffix} to draw the cell from another subcircuit, print its figures under
# label and take its fan-out cell from that cell's name with suffix added.
# header holds extra lines (models, netlists, .param vdd) for a run outside
# sign-off. With fanout set, every cell that names a fan-out cell is also
# measured driving that cell's input pair, under label_fanout. With ladder
# set, every cell above drive 1 echoes its drive ratio against the first
# entry of drive 1 of its type, which the deck must hold.
proc char::balance_deck {names {header {}} {fanout 0} {ladder 0}} {
    variable ramp_ps
    variable load_ff
    set ramp_ns [expr {$ramp_ps / 1000.0}]
    set lines [list "* balance bench: Q and Q_N skew and rise/fall mismatch" {*}$header]
    set stop 0
    set runs {}
    set mains {}
    foreach entry $names {
        lassign $entry name subckt label suffix
        if {$label eq ""} { set label $name }
        set tag c[expr {[llength $runs] / 3}]
        lappend runs $name $tag $label
        lappend mains $name $tag $label
        lappend lines "* $name" {*}[bench_circuit $name $tag $ramp_ns $load_ff $subckt]
        set slots [expr {[llength [dict get [cell $name] steps]] / 2}]
        set stop [expr {max($stop, [slot_time [expr {$slots + 1}]])}]
        if {$fanout && [dict exists [cell $name] fanout]} {
            set tag c[expr {[llength $runs] / 3}]
            lappend runs $name $tag ${label}_fanout
            lappend lines "* $name driving [join [dict get [cell $name] fanout] { }]" \
                {*}[bench_circuit $name $tag $ramp_ns 0 $subckt] {*}[fanout_circuit $name $tag $suffix]
        }
    }
    lappend lines ".control" "set noaskquit" "tran 5p ${stop}n" "let half = v(c0_vdd)\[0\] / 2"
    foreach {name tag label} $runs {
        lappend lines {*}[bench_measures $name $tag $ramp_ns $label]
    }

    # drive ladder
    if {$ladder} {
        set bases {}
        foreach {name tag label} $mains {
            if {[dict get [cell $name] drive] == 1 && ![dict exists $bases $name]} {
                dict set bases $name $tag
            }
        }
        foreach {name tag label} $mains {
            if {[dict get [cell $name] drive] == 1} continue
            set base [regsub {_\d+$} $name _1]
            if {![dict exists $bases $base]} {
                error "char: $name has no drive 1 ($base) in the deck to take its drive ratio against"
            }
            lappend lines {*}[drive_ratio $tag [dict get $bases $base] $label]
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines "\n"]
}

# The bench deck that sign-off runs, as benches/balance.sp holds it
proc char::bench_deck {} {
    variable cells
    return [balance_deck [dict keys $cells] \
        [list "* generated by char/write_bench.tcl from char/cells.tcl; do not edit"] 1 1]
}
