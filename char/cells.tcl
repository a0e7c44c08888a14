# ----------------------------------------------------------------------------
# cells.tcl  ports, functions and input sequences of the characterised cells
# ----------------------------------------------------------------------------
# inputs:  true rail and its complement ("" for a single-rail input)
# logic:   each output as a Tcl expression of the true rails
# liberty: each output as a Liberty function of both rails
# start:   input levels before the first step
# steps:   input changes in order; each that moves an output is an event
# fanout:  type and input pair of the cell, at the same drive, that the
#          outputs drive at the balance bench's fan-out point

namespace eval char {
    variable cells {
        dcvs_and2_1 {
            drive   1
            ports   {A A_N B B_N VGND VNB VPB VPWR Q Q_N}
            inputs  {A A_N B B_N}
            outputs {Q Q_N}
            logic   {Q {$A && $B} Q_N {!($A && $B)}}
            liberty {Q {(A&B)&!(A_N|B_N)} Q_N {(A_N|B_N)&!(A&B)}}
            start   {A 0 B 1}
            steps   {A 1 A 0 A 1 B 0 B 1}
            fanout  {and2 A}
        }
        dcvs_xor2_1 {
            drive   1
            ports   {A A_N B B_N VGND VNB VPB VPWR Q Q_N}
            inputs  {A A_N B B_N}
            outputs {Q Q_N}
            logic   {Q {$A != $B} Q_N {$A == $B}}
            liberty {Q {(A&B_N)|(A_N&B)} Q_N {(A&B)|(A_N&B_N)}}
            start   {A 0 B 0}
            steps   {A 1 A 0 B 1 A 1 A 0 B 0 A 1 B 1 B 0}
            fanout  {xor2 B}
        }
        dcvs_ao21_1 {
            drive   1
            ports   {A1 A1_N A2 A2_N B1 B1_N VGND VNB VPB VPWR Q Q_N}
            inputs  {A1 A1_N A2 A2_N B1 B1_N}
            outputs {Q Q_N}
            logic   {Q {($A1 && $A2) || $B1} Q_N {!(($A1 && $A2) || $B1)}}
            liberty {Q {((A1&A2)|B1)&!((A1_N|A2_N)&B1_N)} Q_N {((A1_N|A2_N)&B1_N)&!((A1&A2)|B1)}}
            start   {A1 0 A2 0 B1 0}
            steps   {B1 1 B1 0 A2 1 B1 1 B1 0 A2 0 A1 1 B1 1 B1 0 A2 1 A2 0 A2 1 A1 0 A1 1}
            fanout  {ao21 B1}
        }
        dcvs_maj3_1 {
            drive   1
            ports   {A A_N B B_N C C_N VGND VNB VPB VPWR Q Q_N}
            inputs  {A A_N B B_N C C_N}
            outputs {Q Q_N}
            logic   {Q {($A && $B) || ($A && $C) || ($B && $C)} Q_N {!(($A && $B) || ($A && $C) || ($B && $C))}}
            liberty {Q {((A&B)|(A&C)|(B&C))&!((A_N&B_N)|(A_N&C_N)|(B_N&C_N))} Q_N {((A_N&B_N)|(A_N&C_N)|(B_N&C_N))&!((A&B)|(A&C)|(B&C))}}
            start   {A 0 B 0 C 1}
            steps   {A 1 A 0 B 1 B 0 A 1 C 0 C 1}
            fanout  {maj3 A}
        }
        dcvs_s2d_1 {
            drive   1
            ports   {A VGND VNB VPB VPWR Q Q_N}
            inputs  {A ""}
            outputs {Q Q_N}
            logic   {Q {$A} Q_N {!$A}}
            liberty {Q {A} Q_N {!A}}
            start   {A 0}
            steps   {A 1 A 0}
            fanout  {and2 A}
        }
    }
}

# Drives 2 and 4 of every cell above switch as drive 1 does; only their
# drive differs.
namespace eval char {
    foreach name [dict keys $cells] {
        foreach drive {2 4} {
            dict set cells [string range $name 0 end-1]$drive [dict replace [dict get $cells $name] drive $drive]
        }
    }
    unset name drive
}

# The nearest cells of sky130_fd_sc_hd, for the comparison outside CI
namespace eval char {
    variable kit_cells {
        sky130_fd_sc_hd__and2_1 {
            drive   1
            ports   {A B VGND VNB VPB VPWR X}
            inputs  {A "" B ""}
            outputs {X}
            logic   {X {$A && $B}}
            start   {A 0 B 1}
            steps   {A 1 A 0 A 1 B 0 B 1}
        }
        sky130_fd_sc_hd__xor2_1 {
            drive   1
            ports   {A B VGND VNB VPB VPWR X}
            inputs  {A "" B ""}
            outputs {X}
            logic   {X {$A != $B}}
            start   {A 0 B 0}
            steps   {A 1 A 0 B 1 A 1 A 0 B 0 A 1 B 1 B 0}
        }
        sky130_fd_sc_hd__a21o_1 {
            drive   1
            ports   {A1 A2 B1 VGND VNB VPB VPWR X}
            inputs  {A1 "" A2 "" B1 ""}
            outputs {X}
            logic   {X {($A1 && $A2) || $B1}}
            start   {A1 0 A2 0 B1 0}
            steps   {B1 1 B1 0 A2 1 B1 1 B1 0 A2 0 A1 1 B1 1 B1 0 A2 1 A2 0 A2 1 A1 0 A1 1}
        }
    }
}

# Drives 2 and 4 of the kit cells, at the load of the same drive
namespace eval char {
    foreach name [dict keys $kit_cells] {
        foreach drive {2 4} {
            dict set kit_cells [string range $name 0 end-1]$drive [dict replace [dict get $kit_cells $name] drive $drive]
        }
    }
    unset name drive
}

proc char::cell {name} {
    variable cells
    variable kit_cells
    if {[dict exists $cells $name]} {
        return [dict get $cells $name]
    }
    if {[dict exists $kit_cells $name]} {
        return [dict get $kit_cells $name]
    }
    error "char: no description of cell '$name'"
}

# Node of a cell's port in a deck: the supply pins on ground or the
# instance's own supply, any other pin on a node named by tag and pin
proc char::node {tag port} {
    switch -- $port {
        VGND - VNB { return 0 }
        VPWR - VPB { return ${tag}_vdd }
    }
    return [string tolower ${tag}_$port]
}

# Output levels {Q 0/1 ...} for input levels {A 0/1 ...}
proc char::evaluate {name levels} {
    set result {}
    dict for {output expression} [dict get [cell $name] logic] {
        # the expression names the inputs as variables, so it is
        # substituted once more inside the scope of their levels
        dict with levels {
            lappend result $output [expr "($expression) ? 1 : 0"]
        }
    }
    return $result
}

# The events of a cell's sequence: every step that moves an output.
# Each is a dict: index, time slot, input, to (0/1), side (other inputs),
# and moves {output to ...}.
proc char::events {name} {
    set info [cell $name]
    set levels [dict get $info start]
    set outputs [evaluate $name $levels]
    set events {}
    set slot 0
    foreach {input to} [dict get $info steps] {
        incr slot
        if {![dict exists $levels $input]} {
            error "char: $name steps input '$input', which has no start level"
        }
        if {[dict get $levels $input] == $to} {
            error "char: $name step $slot sets $input to $to, which it already is"
        }
        set side [dict remove $levels $input]
        dict set levels $input $to
        set after [evaluate $name $levels]
        set moves {}
        dict for {output value} $after {
            if {$value != [dict get $outputs $output]} { lappend moves $output $value }
        }
        if {[llength $moves] > 0} {
            lappend events [dict create slot $slot input $input to $to side $side moves $moves]
        }
        set outputs $after
    }
    return $events
}

# Unique events: the first of each input, direction and side state
proc char::unique_events {name} {
    set seen {}
    set result {}
    foreach event [events $name] {
        set key [list [dict get $event input] [dict get $event to] [dict get $event side]]
        if {$key in $seen} continue
        lappend seen $key
        lappend result $event
    }
    return $result
}

# One thread for every ngspice run from folder: ngspice takes two OpenMP
# threads for a transient unless its .spiceinit says otherwise, and two runs
# on two cores then slowed tenfold.
proc char::one_thread {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
}

# Runs ngspice in batch on a deck, from the deck's folder, with one thread.
# Returns ngspice's exit status; the log holds its output.
proc char::ngspice {deck log} {
    set folder [file dirname [file normalize $deck]]
    one_thread $folder
    set status [catch {exec sh -c "cd '$folder' && exec ngspice -b '[file normalize $deck]'" >& $log}]
    return $status
}

# Runs ngspice on decks side by side, each from its own folder with one
# thread, its log beside it as DECK.log with the .sp dropped. The logs say
# whether each run finished, and each ends with the run's wall time as
# session_ms.
proc char::ngspice_all {decks} {
    set folders [lmap deck $decks { file dirname [file normalize $deck] }]
    if {[llength [lsort -unique $folders]] != [llength $folders]} {
        error "char: decks that run side by side need a folder each"
    }
    set script ""
    foreach deck $decks folder $folders {
        one_thread $folder
        set deck [file normalize $deck]
        set log [file rootname $deck].log
        append script "(cd '$folder' && start=\$(date +%s%N); ngspice -b '$deck' > '$log' 2>&1;" \
            " echo \"session_ms = \$(( (\$(date +%s%N) - start) / 1000000 ))\" >> '$log') &\n"
    }
    append script "wait\n"
    catch {exec sh -c $script}
}
