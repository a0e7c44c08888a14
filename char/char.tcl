# ----------------------------------------------------------------------------
# char.tcl  Liberty characterisation of the library at one corner
# ----------------------------------------------------------------------------
# tclsh char/char.tcl CORNER OUT ?CELL ...? writes OUT/<library>.lib from the
# netlists of signoff extract in one ngspice session with one thread. The
# build folder is DCVS_BUILD, or build/ under the project.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {cells liberty} {
    source [file join $root char $part.tcl]
}

namespace eval char {
    variable corners {
        tt {process tt vdd 1.80 temp 25  lib oscascodegrid__tt_025C_1v80 slow 1.0}
        ss {process ss vdd 1.60 temp 100 lib oscascodegrid__ss_100C_1v60 slow 2.0}
    }

    # The kit's sections name these parameters in the metal-capacitor and
    # rdl model cards but never define them. ngspice drops unused model
    # cards before it evaluates parameters, except in a deck with .if, where
    # each of these stops the parse. No cell uses those models, so the
    # session defines them as zero.
    variable kit_gaps {
        cl1d cl1f cl1p1 cm1d cm1f cm1l1 cm1p1 cm2d cm2f cm2l1 cm2m1 cm2p1
        cm3d cm3f cm3l1 cm3m1 cm3m2 cm3p1 cm4d cm4f cm4l1 cm4m1 cm4m2 cm4m3
        cm4p1 cm5d cm5f cm5l1 cm5m1 cm5m2 cm5m3 cm5m4 cm5p1 cp1f crdld crdlf
        crdll1 crdlm1 crdlm2 crdlm3 crdlm4 crdlm5 crdlp1 rcrdlcon rrdl tol_rdl
    }

    # Supply current of a cell at rest, per legal state. Leakage stays under
    # 4 nA in every state of the library at ss; a pull-up that fights a
    # conducting tree draws microamperes.
    variable leak_bound_na 100

    # step control of every transient, kept through reset as .options
    variable options {reltol 1e-4 chgtol 1e-17 trtol 1}

    # table indices: input transition 20 % to 80 % (ns), and output load
    # (pF) by drive. The first transition is 0.01 ns, because a drive-2
    # output falls in 0.016 ns onto a single input pair in the block.
    variable slews {0.01 0.06 0.15 0.4 1.0}
    variable loads {
        1 {0.001 0.003 0.008 0.02 0.05}
        2 {0.001 0.004 0.01  0.03 0.1}
        4 {0.001 0.005 0.02  0.06 0.2}
    }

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
# One session carries every cell. Each cell's sources, instance and loads
# sit in a branch of their own under .if, so that a transient solves one
# cell only; alterparam and reset switch between branches. Within a cell
# the table points change the sources and loads with alter, which keeps the
# circuit and its .options. The step is left to the truncation error
# control, with a cap of a fiftieth of the run.

# Load indices in pF of a drive's tables. The floor stays at 1 fF for every
# drive, because a drive 4 cell may drive a single rail of a drive 1 input
# pair with no wire.
proc char::drive_loads {drive} {
    variable loads
    if {![dict exists $loads $drive]} { error "char: no load indices for drive $drive" }
    return [dict get $loads $drive]
}

proc char::cell_loads {name} {
    return [drive_loads [dict get [cell $name] drive]]
}

# Length in ns of one step slot at a table point: the ramp, the slowest
# delay and transition expected there, and time to settle. The load counts
# per unit of drive. The drive-4 tables reach ten times the standard load,
# where the rising output of dcvs_and2_4 (three pfet fingers) takes over
# 1.2 ns from 20 % to 80 % at tt, so a pF per unit of drive takes 60 ns.
proc char::slot_ns {corner slew load drive} {
    variable corners
    set ramp [expr {$slew / 0.6}]
    set slow [dict get $corners $corner slow]
    return [format %.3f [expr {$slow * (1.0 + 2.0 * $ramp + 60.0 * $load / $drive)}]]
}

proc char::step_start {slot_ns index} {
    return [expr {0.5 + ($index - 1) * $slot_ns}]
}

# Time and level pairs, in s and V, of one rail through a cell's steps
proc char::rail_points {name input invert vdd ramp_ns slot_ns} {
    set info [cell $name]
    set level [expr {[dict get $info start $input] != $invert}]
    set points [list 0 [expr {$level ? $vdd : 0}]]
    set index 0
    foreach {step to} [dict get $info steps] {
        incr index
        if {$step ne $input} continue
        set value [expr {$to != $invert}]
        set from [step_start $slot_ns $index]
        lappend points [format %.6e [expr {$from * 1e-9}]] [expr {$level ? $vdd : 0}]
        lappend points [format %.6e [expr {($from + $ramp_ns) * 1e-9}]] [expr {$value ? $vdd : 0}]
        set level $value
    }
    return $points
}

# Rails of a cell: {source node input invert ...}
proc char::rails {name tag} {
    set rails {}
    foreach {input complement} [dict get [cell $name] inputs] {
        foreach rail [list $input $complement] invert {0 1} {
            if {$rail eq ""} continue
            lappend rails V${tag}_$rail [node $tag $rail] $input $invert
        }
    }
    return $rails
}

# Sources, instance and loads of one cell at the first table point
proc char::char_circuit {corner name tag} {
    variable corners
    variable slews
    set vdd [dict get $corners $corner vdd]
    set info [cell $name]
    set slew [lindex $slews 0]
    set load [lindex [cell_loads $name] 0]
    set ramp [expr {$slew / 0.6}]
    set slot [slot_ns $corner $slew $load [dict get $info drive]]
    set lines [list "V${tag}_vdd ${tag}_vdd 0 {vdd}"]
    foreach {source node input invert} [rails $name $tag] {
        lappend lines "$source $node 0 PWL([join [rail_points $name $input $invert $vdd $ramp $slot] { }])"
    }
    set nodes [lmap port [dict get $info ports] { node $tag $port }]
    lappend lines "X$tag [join $nodes { }] $name"
    foreach output [dict get $info outputs] {
        lappend lines "C${tag}_$output [node $tag $output] 0 ${load}p"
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

# Control lines of the leakage of every legal state: the rails held at the
# state's levels and an operating point each
proc char::leak_lines {corner name tag} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    set lines {}
    set index 0
    foreach state [states $name] {
        foreach {source node input invert} [rails $name $tag] {
            set level [expr {[dict get $state $input] != $invert ? $vdd : 0}]
            lappend lines "alter @[string tolower $source]\[pwl\] = \[ 0 $level 1e-9 $level \]"
        }
        lappend lines "op" "let leak = -i(V${tag}_vdd) * $vdd" "echo \"${tag}l${index}_leak = \$&leak\"" "destroy all"
        incr index
    }
    return $lines
}

# Control lines of one cell at one table point: its sources and loads, the
# transient to the end of its own last slot, and every event's measures
proc char::point_lines {corner point slew load name tag} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    set info [cell $name]
    set slot [slot_ns $corner $slew $load [dict get $info drive]]
    set ramp [expr {$slew / 0.6}]
    set lines {}
    foreach {source node input invert} [rails $name $tag] {
        lappend lines "alter @[string tolower $source]\[pwl\] = \[ [join [rail_points $name $input $invert $vdd $ramp $slot] { }] \]"
    }
    foreach output [dict get $info outputs] {
        lappend lines "alter [string tolower C${tag}_$output] = ${load}e-12"
    }
    set steps [expr {[llength [dict get $info steps]] / 2}]
    set stop [step_start $slot [expr {$steps + 1}]]
    lappend lines "tran [format %.4f [expr {$ramp / 10.0}]]n [format %.3f $stop]n 0 [format %.4f [expr {$stop / 50.0}]]n"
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
    # time points of the run, then every plot but the constants goes
    lappend lines "let points = length(time)" "echo \"p${point}_${tag}_points = \$&points\"" "destroy all"
    return $lines
}

# Only what the measures read is kept at each time point
proc char::save_line {name tag} {
    set vectors [list i(v${tag}_vdd)]
    foreach port [dict get [cell $name] ports] {
        if {$port in {VGND VNB VPB VPWR}} continue
        lappend vectors v([node $tag $port])
    }
    foreach {source node input invert} [rails $name $tag] {
        lappend vectors i([string tolower $source])
    }
    return "save [join $vectors { }]"
}

# The session deck of a corner. entries lists the cells in the order they
# are simulated; a cell may come more than once. Returns {name tag ...}.
proc char::write_deck {corner path entries netlists} {
    variable corners
    variable slews
    variable kit_gaps
    variable options
    set info [dict get $corners $corner]
    set vdd [dict get $info vdd]
    set lines [list "* characterisation deck, corner $corner" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $info process]" \
        ".temp [dict get $info temp]" \
        ".param vdd=$vdd branch=1" \
        ".options [join [lmap {name value} $options { string cat $name = $value }] { }]"]
    set gaps {}
    foreach name $kit_gaps {
        lappend gaps $name=0
        if {[string match c* $name]} { lappend gaps ${name}sw=0 }
    }
    lappend lines ".param [join $gaps { }]"
    foreach netlist $netlists { lappend lines ".include $netlist" }

    # one branch a cell
    set tags {}
    foreach name $entries {
        set branch [expr {[llength $tags] / 2 + 1}]
        set tag c$branch
        lappend tags $name $tag
        set keyword [expr {$branch == 1 ? ".if" : ".elseif"}]
        lappend lines "$keyword (branch == $branch)" \
            "* $name" {*}[char_circuit $corner $name $tag]
    }
    lappend lines ".endif"

    lappend lines ".control" "set noaskquit" "let half = $vdd / 2" \
        "let low = $vdd * 0.2" "let high = $vdd * 0.8"
    foreach {name tag} $tags {
        set branch [string range $tag 1 end]
        if {$branch > 1} { lappend lines "alterparam branch=$branch" "reset" }
        lappend lines [save_line $name $tag]
        set point 0
        foreach slew $slews {
            foreach load [cell_loads $name] {
                lappend lines {*}[point_lines $corner $point $slew $load $name $tag]
                incr point
            }
        }
        # the options that reset would have put back, as the runs had them
        lappend lines "echo \"char: $tag $name, options in force\"" "option"
        lappend lines {*}[leak_lines $corner $name $tag] "echo \"${tag}_done = 1\""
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

# name -> value of every "name = number" line of an ngspice log, and
# TAG_option_NAME for the options that the log shows in force for the cell
# of TAG. A log without its closing line, or with an error, is refused.
proc char::read_log {path} {
    variable options
    if {![file readable $path]} { error "char: no ngspice log $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [dict create]
    set done 0
    set block ""
    foreach line [split $text "\n"] {
        if {[regexp {^char: (c\d+) \S+, options in force$} $line -> block]} continue
        if {$block ne "" && [regexp {^\s*(\w+)\s*(\([^)]*\))?\s*=\s*(\S+)\s*$} $line -> name - value]
            && [dict exists $options $name]} {
            dict set values ${block}_option_$name $value
        } elseif {[regexp {^\s*([A-Za-z]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value]} {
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
    set info [cell $name]
    set vdd [dict get $corners $corner vdd]
    set drive [dict get $info drive]
    set results [dict create]

    # events grouped by their input, one entry per event with its tables
    set index 0
    foreach event [unique_events $name] {
        incr index
        set tables [dict create]
        set point 0
        foreach slew $slews {
            foreach load [cell_loads $name] {
                set id p${point}_${tag}_e$index
                set slot [slot_ns $corner $slew $load $drive]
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
    leak_check $corner $name [dict get $results leakage]
    return $results
}

# Refuses a cell whose supply current at rest passes the bound in any state;
# leakage is {state nW ...}
proc char::leak_check {corner name leakage} {
    variable corners
    variable leak_bound_na
    set vdd [dict get $corners $corner vdd]
    foreach item $leakage {
        lassign $item state power
        set current [expr {$power / $vdd}]
        if {$current > $leak_bound_na} {
            error [format "char: %s draws %.1f nA at rest with %s at %s, over the bound of %g nA" \
                $name $current [condition $name $state] $corner $leak_bound_na]
        }
    }
}

# ============================================================================
# Main
# ============================================================================

# The build folder: DCVS_BUILD, or build/ under the project
proc char::build {} {
    if {[info exists ::env(DCVS_BUILD)]} { return [file normalize $::env(DCVS_BUILD)] }
    return [file join $::root build]
}

# Extracted netlists of cells, as signoff extract wrote them
proc char::netlists {names} {
    set netlists {}
    foreach name [lsort -unique $names] {
        set netlist [file join [build] extracted $name.spice]
        if {![file readable $netlist]} { error "char: no extracted netlist $netlist; run signoff extract first" }
        lappend netlists $netlist
    }
    return $netlists
}

# The deck of a session over entries, written into an empty folder.
# Returns {name tag ...}.
proc char::prepare {corner folder entries} {
    file delete -force $folder
    file mkdir $folder
    return [write_deck $corner [file join $folder char.sp] $entries [netlists $entries]]
}

# The log of a finished session in folder. Returns a dict: values, events,
# transients, time points and seconds. Every cell must have run to its end
# with the deck's options in force.
proc char::collect {folder tags} {
    variable slews
    variable options
    set log [file join $folder char.log]
    set values [read_log $log]
    set events 0
    set points 0
    set transients 0
    foreach {name tag} $tags {
        if {![dict exists $values ${tag}_done]} {
            error "char: $log ends before $name ($tag) is done"
        }
        dict for {option wanted} $options {
            set key ${tag}_option_$option
            if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]
                || abs([dict get $values $key] - $wanted) > 1e-6 * abs($wanted)} {
                error "char: $log does not show $option = $wanted in force for $name ($tag)"
            }
        }
        incr events [llength [unique_events $name]]
        for {set point 0} {$point < [llength $slews] * [llength [cell_loads $name]]} {incr point} {
            incr points [expr {int([value $values p${point}_${tag}_points])}]
            incr transients
        }
    }
    return [dict create values $values events $events transients $transients points $points \
        seconds [expr {[value $values session_ms] / 1000.0}]]
}

# One ngspice session over entries in folder: collect's dict with tags added
proc char::session {corner folder entries} {
    set tags [prepare $corner $folder $entries]
    ngspice_all [list [file join $folder char.sp]]
    return [dict merge [collect $folder $tags] [dict create tags $tags]]
}

proc char::run {corner out {names {}}} {
    variable corners
    variable logic_cells
    if {![dict exists $corners $corner]} { error "char: unknown corner '$corner'" }
    foreach name $names {
        if {$name ni $logic_cells} { error "char: no description of a logic cell '$name'" }
    }
    # the session and the Liberty file keep the order of the descriptions
    if {[llength $names] > 0} {
        set names [lmap name $logic_cells { expr {$name in $names ? $name : [continue]} }]
    } else {
        set names $logic_cells
    }
    set run [session $corner [file join [build] char $corner] $names]
    set values [dict get $run values]
    set cells [dict create]
    foreach {name tag} [dict get $run tags] {
        dict set cells $name [cell_results $corner $name $tag $values]
    }
    set path [file join $out [dict get $corners $corner lib].lib]
    write_liberty $path $corner $cells
    puts [format "char: corner %s, %d cells and %d events in one session, %d transients, %d time points, %.1f s, wrote %s" \
        $corner [dict size $cells] [dict get $run events] [dict get $run transients] [dict get $run points] \
        [dict get $run seconds] [file tail $path]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh char/char.tcl tt|ss OUT_FOLDER ?CELL ...?"
        exit 2
    }
    if {[catch {char::run [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr $message
        exit 1
    }
}
