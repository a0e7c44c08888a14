# ----------------------------------------------------------------------------
# char.tcl  Liberty characterisation of the library at one corner
# ----------------------------------------------------------------------------
# tclsh char/char.tcl CORNER OUT writes OUT/oscascodegrid__<corner>.lib from
# the netlists of signoff extract. The cells of each drive go into one
# ngspice session with one thread, and the sessions run side by side.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {cells liberty} {
    source [file join $root char $part.tcl]
}

namespace eval char {
    variable corners {
        tt {process tt vdd 1.80 temp 25  lib oscascodegrid__tt_025C_1v80 slow 1.0}
        ss {process ss vdd 1.60 temp 100 lib oscascodegrid__ss_100C_1v60 slow 2.0}
    }

    # table indices: input transition 20 % to 80 % (ns), output load (pF)
    variable slews {0.02 0.06 0.15 0.4 1.0}
    variable loads {0.001 0.003 0.008 0.02 0.05}

    # cells without inputs, written from their layout alone
    variable ties {
        dcvs_conb_1 {ports {VGND VNB VPB VPWR HI LO} outputs {HI 1 LO 0}}
        dcvs_tap_1  {ports {VGND VPWR} outputs {}}
        dcvs_fill_1 {ports {VGND VPWR} outputs {}}
        dcvs_fill_2 {ports {VGND VPWR} outputs {}}
        dcvs_fill_4 {ports {VGND VPWR} outputs {}}
    }
    variable logic_cells [dict keys $cells]
}

# ============================================================================
# Deck
# ============================================================================

# Length in ns of one step slot at a table point: the ramp, the slowest
# delay and transition expected there, and time to settle.
proc char::slot_ns {corner slew load} {
    variable corners
    set ramp [expr {$slew / 0.6}]
    set slow [dict get $corners $corner slow]
    return [format %.3f [expr {$slow * (1.0 + 2.0 * $ramp + 40.0 * $load)}]]
}

proc char::step_start {slot_ns index} {
    return [expr {0.5 + ($index - 1) * $slot_ns}]
}

# Sources and instance of one cell with its own supply; the PWL times
# follow the parameters ramp and slot, set for each table point.
proc char::char_circuit {name tag} {
    set info [cell $name]
    set lines [list "V${tag}_vdd ${tag}_vdd 0 {vdd}"]
    foreach {input complement} [dict get $info inputs] {
        foreach rail [list $input $complement] invert {0 1} {
            if {$rail eq ""} continue
            set level [expr {[dict get $info start $input] != $invert}]
            set points [list 0 [expr {$level ? "{vdd}" : 0}]]
            set index 0
            foreach {step to} [dict get $info steps] {
                incr index
                if {$step ne $input} continue
                set value [expr {$to != $invert}]
                lappend points "{0.5n+[expr {$index - 1}]*slot}" [expr {$level ? "{vdd}" : 0}]
                lappend points "{0.5n+[expr {$index - 1}]*slot+ramp}" [expr {$value ? "{vdd}" : 0}]
                set level $value
            }
            lappend lines "V${tag}_$rail [node $tag $rail] 0 PWL([join $points { }])"
        }
    }
    set nodes [lmap port [dict get $info ports] { node $tag $port }]
    lappend lines "X$tag [join $nodes { }] $name"
    foreach output [dict get $info outputs] {
        lappend lines "C${tag}_$output [node $tag $output] 0 {load}"
    }
    return $lines
}

# Every legal input state of a cell: list of {input level ...}
proc char::states {name} {
    set inputs [dict keys [dict get [cell $name] start]]
    set states {{}}
    foreach input $inputs {
        set grown {}
        foreach state $states {
            lappend grown [concat $state [list $input 0]] [concat $state [list $input 1]]
        }
        set states $grown
    }
    return $states
}

# One instance per legal state with constant inputs, for leakage
proc char::leak_circuit {name tag} {
    set info [cell $name]
    set lines {}
    set index 0
    foreach state [states $name] {
        set leak ${tag}l$index
        lappend lines "V${leak}_vdd ${leak}_vdd 0 {vdd}"
        set nodes {}
        foreach port [dict get $info ports] {
            switch -- $port {
                VGND - VNB { lappend nodes 0 }
                VPWR - VPB { lappend nodes ${leak}_vdd }
                default {
                    set level ""
                    foreach {input complement} [dict get $info inputs] {
                        if {$port eq $input} { set level [dict get $state $input] }
                        if {$port eq $complement} { set level [expr {![dict get $state $input]}] }
                    }
                    if {$level eq ""} {
                        lappend nodes [node $leak $port]
                    } else {
                        lappend nodes [expr {$level ? "${leak}_vdd" : 0}]
                    }
                }
            }
        }
        lappend lines "X$leak [join $nodes { }] $name"
        incr index
    }
    return $lines
}

# Control lines of one table point: every event of every cell
proc char::point_measures {corner point slew load tags} {
    set slot [slot_ns $corner $slew $load]
    set ramp [expr {$slew / 0.6}]
    set lines [list "alterparam ramp=[format %.4f $ramp]n" "alterparam slot=${slot}n" \
        "alterparam load=${load}p" "reset"]
    set stop 0.0
    foreach {name tag} $tags {
        set steps [expr {[llength [dict get [cell $name] steps]] / 2}]
        set stop [expr {max($stop, [step_start $slot [expr {$steps + 1}]])}]
    }
    # A step of at most 5 ps: with 20 ps the ss run of dcvs_ao21_1 at 50 fF
    # stopped on "timestep too small" as A1 fell.
    lappend lines "tran [format %.4f [expr {$ramp / 10.0}]]n [format %.3f $stop]n 0 [format %.4f [expr {min(0.005, $ramp / 2.0)}]]n"
    foreach {name tag} $tags {
        set info [cell $name]
        set index 0
        foreach event [unique_events $name] {
            incr index
            set from [step_start $slot [dict get $event slot]]
            set to [expr {$from + $slot}]
            set td [format %.4f [expr {$from - 0.01}]]
            set input [dict get $event input]
            set in [node $tag $input]
            set id p${point}_${tag}_e$index
            foreach output [dict get $info outputs] {
                set out [node $tag $output]
                set edge [expr {[dict get $event moves $output] ? "rise" : "fall"}]
                lappend lines "meas tran ${id}_[string tolower $output]_d trig v($in) val=\$&half td=${td}n cross=1 targ v($out) val=\$&half td=${td}n cross=1"
                lappend lines "meas tran ${id}_[string tolower $output]_t trig v($out) val=\$&[expr {$edge eq "rise" ? "low" : "high"}] td=${td}n $edge=1 targ v($out) val=\$&[expr {$edge eq "rise" ? "high" : "low"}] td=${td}n $edge=1"
            }
            lappend lines "meas tran ${id}_q integ i(V${tag}_vdd) from=${from}n to=[format %.4f $to]n"
            foreach {true complement} [dict get $info inputs] {
                if {$true ne $input} continue
                foreach rail [list $true $complement] {
                    if {$rail eq ""} continue
                    lappend lines "meas tran ${id}_[string tolower $rail]_c integ i(V${tag}_$rail) from=${from}n to=[format %.4f $to]n"
                }
            }
        }
    }
    return $lines
}

proc char::write_deck {corner path names netlists} {
    variable corners
    variable slews
    variable loads
    set info [dict get $corners $corner]
    set lines [list "* characterisation deck, corner $corner" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $info process]" \
        ".temp [dict get $info temp]" \
        ".param vdd=[dict get $info vdd] ramp=0.1n slot=1n load=1f"]
    foreach netlist $netlists { lappend lines ".include $netlist" }
    # The leakage instances go into a circuit of their own, loaded after the
    # transients, so that they do not slow every time step.
    set leak $lines
    lset leak 0 "* leakage deck, corner $corner"
    set tags {}
    foreach name $names {
        set tag c[expr {[llength $tags] / 2}]
        lappend tags $name $tag
        lappend lines "* $name" {*}[char_circuit $name $tag]
        lappend leak "* $name" {*}[leak_circuit $name $tag]
    }
    set leak_path [file rootname $path]_leak.sp
    set channel [open $leak_path w]
    puts $channel [join [concat $leak [list ".end"]] "\n"]
    close $channel
    lappend lines ".control" "set noaskquit" "let half = [dict get $info vdd] / 2" \
        "let low = [dict get $info vdd] * 0.2" "let high = [dict get $info vdd] * 0.8"

    set point 0
    foreach slew $slews {
        foreach load $loads {
            lappend lines {*}[point_measures $corner $point $slew $load $tags]
            incr point
        }
    }
    # leakage of every state, from the operating point of the second circuit
    lappend lines "source $leak_path" "op"
    foreach {name tag} $tags {
        set index 0
        foreach state [states $name] {
            lappend lines "let ${tag}l${index}_leak = -i(V${tag}l${index}_vdd) * [dict get $info vdd]" \
                "echo \"${tag}l${index}_leak = \$&${tag}l${index}_leak\""
            incr index
        }
    }
    lappend lines "echo \"char: done\"" "quit" ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $tags
}

# ============================================================================
# Results
# ============================================================================

# name -> value of every "name = number" line of an ngspice log. A log
# without its closing line, or with an error, is refused.
proc char::read_log {path} {
    if {![file readable $path]} { error "char: no ngspice log $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [dict create]
    set done 0
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value]} {
            if {![string is double -strict $value]} { error "char: unparsed value in $path: $line" }
            dict set values [string tolower $name] $value
        } elseif {[regexp -nocase {^\s*(error|\S+ failed)} $line]} {
            error "char: $path: $line"
        } elseif {$line eq "char: done"} {
            set done 1
        }
    }
    if {!$done} { error "char: $path ends before the run finished" }
    return $values
}

proc char::value {values name} {
    if {![dict exists $values $name]} { error "char: the run did not measure $name" }
    return [dict get $values $name]
}

# Tables and figures of one cell from the run's values
proc char::cell_results {corner name tag values} {
    variable corners
    variable slews
    variable loads
    set info [cell $name]
    set vdd [dict get $corners $corner vdd]
    set results [dict create]

    # events grouped by their input, one entry per event with its tables
    set index 0
    foreach event [unique_events $name] {
        incr index
        set tables [dict create]
        set point 0
        foreach slew $slews {
            foreach load $loads {
                set id p${point}_${tag}_e$index
                set slot [slot_ns $corner $slew $load]
                set ramp [expr {$slew / 0.6}]
                foreach output [dict get $info outputs] {
                    set o [string tolower $output]
                    set delay [expr {[value $values ${id}_${o}_d] * 1e9}]
                    set slope [expr {[value $values ${id}_${o}_t] * 1e9 / 0.6}]
                    if {$delay <= 0 || $ramp / 2.0 + $delay + $slope > $slot} {
                        error "char: $name event $index, $output: delay [format %.3f $delay] ns does not settle in its slot of $slot ns"
                    }
                    dict lappend tables $output.delay [format %.5f $delay]
                    dict lappend tables $output.transition [format %.5f [expr {$slope * 0.6}]]
                }
                set energy [expr {-[value $values ${id}_q] * $vdd * 1e12}]
                foreach output [dict get $info outputs] {
                    if {[dict get $event moves $output]} {
                        set energy [expr {$energy - $load * $vdd * $vdd}]
                    }
                }
                dict lappend tables energy [format %.6f $energy]
                foreach {true complement} [dict get $info inputs] {
                    if {$true ne [dict get $event input]} continue
                    foreach rail [list $true $complement] {
                        if {$rail eq ""} continue
                        set charge [value $values ${id}_[string tolower $rail]_c]
                        dict lappend tables $rail.cap [expr {abs($charge) / $vdd * 1e12}]
                    }
                }
                incr point
            }
        }
        dict set event tables $tables
        dict lappend results events $event
    }

    set index 0
    foreach state [states $name] {
        dict lappend results leakage [list $state [expr {[value $values ${tag}l${index}_leak] * 1e9}]]
        incr index
    }
    return $results
}

# ============================================================================
# Main
# ============================================================================

proc char::run {corner out} {
    variable corners
    variable logic_cells
    variable ties
    if {![dict exists $corners $corner]} { error "char: unknown corner '$corner'" }
    set folder [file join $::root build char $corner]
    file delete -force $folder
    file mkdir $folder
    # one session a drive
    set groups [dict create]
    foreach name $logic_cells {
        dict lappend groups [dict get [cell $name] drive] $name
    }
    set decks {}
    dict for {drive names} $groups {
        set netlists {}
        foreach name $names {
            set netlist [file join $::root build extracted $name.spice]
            if {![file readable $netlist]} { error "char: no extracted netlist $netlist; run signoff extract first" }
            lappend netlists $netlist
        }
        set deck [file join $folder char_$drive.sp]
        lappend decks $deck [write_deck $corner $deck $names $netlists]
    }
    set started [clock milliseconds]
    char::ngspice_all [dict keys $decks]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set results [dict create]
    dict for {deck tags} $decks {
        set values [read_log [file rootname $deck].log]
        foreach {name tag} $tags {
            dict set results $name [cell_results $corner $name $tag $values]
        }
    }
    # the Liberty file keeps the order of the cell descriptions
    set cells [dict create]
    foreach name $logic_cells {
        dict set cells $name [dict get $results $name]
    }
    set path [file join $out [dict get $corners $corner lib].lib]
    write_liberty $path $corner $cells
    puts [format "char: corner %s, %d cells in %d sessions side by side, %.1f s, wrote %s" \
        $corner [dict size $cells] [dict size $decks] $seconds [file tail $path]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/char.tcl tt|ss OUT_FOLDER"
        exit 2
    }
    if {[catch {char::run {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
