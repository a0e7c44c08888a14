# ----------------------------------------------------------------------------
# test_char.tcl  characteriser and balance bench against second decks
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] suite.tcl]
source [file join $root char char.tcl]
source [file join $root char balance.tcl]
source [file join $root char verilog.tcl]
source [file join $root char sizing.tcl]
source [file join $root char arc_sense.tcl]

set cases [file join $root tests cases char]
set build [file join $root build]
if {[info exists ::env(DCVS_BUILD)]} { set build $::env(DCVS_BUILD) }
set scratch [suite_start char]

# Runs a deck with its @PDK_ROOT@ and @NETLIST@ and the pairs of fields
# filled in, saved as file in the scratch folder (the template's name if
# none); returns the "name = value" lines as a dict
proc run_deck {template netlist {fields {}} {file ""}} {
    if {$file eq ""} { set file [file tail $template] }
    set text [string map [list @PDK_ROOT@ $::env(PDK_ROOT) @NETLIST@ $netlist {*}$fields] [read_file $template]]
    set deck [file join $::scratch $file]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    char::ngspice $deck $deck.log
    set values [dict create]
    foreach line [split [read_file $deck.log] "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)} $line -> name value] && [string is double -strict $value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

# Runs the text of a bench deck, saved as file in the scratch folder;
# returns its echoed "name = value" lines as a dict
proc run_bench {text file} {
    set deck [file join $::scratch $file]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    char::ngspice $deck $deck.log
    set values [dict create]
    foreach line [split [read_file $deck.log] "\n"] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} { dict set values $name $value }
    }
    return $values
}

# Centre value of the first table of a kind (cell_rise, rise_power, ...)
# in a piece of Liberty text
proc table_centre {text kind} {
    set pattern [string map [list KIND $kind] {KIND \("[^"]+"\) \{\s*values \( \\\s*([^)]*)\)}]
    if {![regexp $pattern $text -> rows]} { return "" }
    set rows [lmap {whole row} [regexp -all -inline {"([^"]+)"} $rows] { split [string map {" " ""} $row] , }]
    set row [lindex $rows [expr {[llength $rows] / 2}]]
    return [lindex $row [expr {[llength $row] / 2}]]
}

# ============================================================================
# ngspice log reader
# ============================================================================

set values [char::read_log [file join $cases good.log]]
report [expr {abs([dict get $values p0_c0_e1_q_d] - 1.234e-10) < 1e-15}] "a complete log is read" \
    "[dict size $values] values"
foreach {name pattern} {garbled "unparsed value" truncated "ends before the run finished" failed "out of interval" absent "no ngspice log"} {
    if {[catch {char::read_log [file join $cases $name.log]} message]} {
        report [string match "*$pattern*" $message] "$name log refused" $message
    } else {
        report 0 "$name log refused" "read without error"
    }
}

# A log of a deck whose model file is missing is refused with ngspice's
# own words.
set nomodel [file join $scratch nomodel]
file mkdir $nomodel
set channel [open [file join $nomodel deck.sp] w]
puts $channel "* deck with a missing model file\n.lib /opt/nokit/sky130.lib.spice tt\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"char: done\"\nquit\n.endc\n.end"
close $channel
char::ngspice [file join $nomodel deck.sp] [file join $nomodel deck.log]
if {[catch {char::read_log [file join $nomodel deck.log]} message]} {
    report [string match "*Could not find library file*" $message] "log of a missing model file refused" $message
} else {
    report 0 "log of a missing model file refused" "read without error"
}

# ============================================================================
# Sessions side by side
# ============================================================================

# Two small decks in folders of their own run together, and each leaves its
# own log with its time; a deck that ngspice cannot read leaves a log that
# the reader refuses.
set side [file join $scratch side]
foreach {name text} {
    one  "* divider one\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\necho \"vb = \$&v(b)\"\necho \"char: done\"\nquit\n.endc\n.end"
    two  "* divider two\nV1 a 0 1\nR1 a b 3k\nR2 b 0 1k\n.control\nop\necho \"vb = \$&v(b)\"\necho \"char: done\"\nquit\n.endc\n.end"
    bad  "* garbled\nV1 a 0 1\nR1 a b\n.control\nop\nquit\n.endc\n.end"
} {
    file mkdir [file join $side $name]
    set channel [open [file join $side $name $name.sp] w]
    puts $channel [subst -nocommands -novariables $text]
    close $channel
}
char::ngspice_all [lmap name {one two bad} { file join $side $name $name.sp }]
set got {}
foreach name {one two} {
    if {[catch {char::read_log [file join $side $name $name.log]} values]
        || ![dict exists $values vb] || ![dict exists $values session_ms]} {
        lappend got none
    } else {
        lappend got [dict get $values vb]
    }
}
report [expr {[string is double -strict [lindex $got 0]] && abs([lindex $got 0] - 0.5) < 1e-6
              && [string is double -strict [lindex $got 1]] && abs([lindex $got 1] - 0.25) < 1e-6}] \
    "two sessions side by side each write their own log and time" "vb = [join $got { and }]"
if {[catch {char::read_log [file join $side bad bad.log]} message]} {
    report 1 "a session of a garbled deck is refused" $message
} else {
    report 0 "a session of a garbled deck is refused" "read without error"
}
if {[catch {char::ngspice_all [list [file join $side one one.sp] [file join $side one two.sp]]} message]} {
    report [string match "*folder each*" $message] "two decks in one folder refused" $message
} else {
    report 0 "two decks in one folder refused" "ran"
}

# ============================================================================
# Cells the session cannot run
# ============================================================================

if {[catch {char::run tt $scratch dcvs_nand9_1} message]} {
    report [string match "*dcvs_nand9_1*" $message] "a cell without a description refused" $message
} else {
    report 0 "a cell without a description refused" "characterised"
}
set kept [array get ::env DCVS_BUILD]
set ::env(DCVS_BUILD) [file join $scratch nobuild]
if {[catch {char::netlists dcvs_and2_1} message]} {
    report [string match "*no extracted netlist*dcvs_and2_1.spice*" $message] "a cell without a netlist refused" $message
} else {
    report 0 "a cell without a netlist refused" "found one"
}
unset ::env(DCVS_BUILD)
array set ::env $kept

# ============================================================================
# Sizes into the CDL and the sizing table
# ============================================================================

set cdl [read_file [file join $root cells dcvs_and2_1.cdl]]
set sized [char::cdl_with_widths $cdl and2 {tree_t 0.97 tree_f 0.65 load 0.55 inv_n 0.84 inv_p 0.45 inv_p:l 0.19}]
report [expr {[regexp {XPQ Q x_n VPWR VPB \S+ w=0.45 l=0.19} $sized] && [regexp {XNQ Q x_n VGND VNB \S+ w=0.84 l=0.15} $sized]
              && [regexp {XT1 x_n A m VNB \S+ w=0.97 l=0.15} $sized]}] \
    "sizes set w= of every role and l= of the long role, 0.15 um elsewhere"
if {[catch {char::cdl_with_widths $cdl and2 {tree_t 0.97 tree_f 0.65 load 0.55 inv_n 0.84}} message]} {
    report [string match "*no width for role inv_p*" $message] "sizes without a role refused" $message
} else {
    report 0 "sizes without a role refused" "written"
}
set table "namespace eval dcvs \{\n    variable sizing \{\n        and2 \{\n            1 \{load 0.5\}\n        \}\n    \}\n    variable lengths \{\n        and2 \{\n            1 \{\}\n        \}\n    \}\n\}\n"
set table [subst -nocommands -novariables $table]
set written [char::set_entry [char::set_entry $table sizing and2 1 "load 0.55" case] lengths and2 1 "inv_p 0.19" case]
report [expr {[regexp {sizing \{\n        and2 \{\n            1 \{load 0.55\}} $written]
              && [regexp {lengths \{\n        and2 \{\n            1 \{inv_p 0.19\}} $written]}] \
    "widths and lengths go into their own tables"
if {[catch {char::set_entry $table lengths and2 2 "inv_p 0.19" case} message]} {
    report [string match "*no lengths entry for and2 drive 2*" $message] "a drive without an entry refused" $message
} else {
    report 0 "a drive without an entry refused" "written"
}

# ============================================================================
# Supply current at rest
# ============================================================================

# 100 nA is 180 nW at tt; each case has one state just inside or just past
# the bound, first and last
foreach {power ok case} {179.9 1 "just inside" 180.1 0 "just past"} {
    foreach order {first last} {
        set leakage [list [list {A 0 B 0} 0.1] [list {A 0 B 1} 0.2] [list {A 1 B 0} 0.3]]
        if {$order eq "first"} {
            set leakage [linsert $leakage 0 [list {A 1 B 1} $power]]
        } else {
            lappend leakage [list {A 1 B 1} $power]
        }
        set refused [catch {char::leak_check tt dcvs_and2_1 $leakage} message]
        report [expr {$refused != $ok && (!$refused || [string match "*A&!A_N&B&!B_N*over the bound*" $message])}] \
            "a state $case the 100 nA bound at tt, $order, [expr {$ok ? "taken" : "refused"}]" $message
    }
}

# ============================================================================
# Worst and slowest picks, values in both orders
# ============================================================================

report [expr {[char::table_max {{1 5} {3 2}}] eq {3 5}}] "slowest side state, first order" [char::table_max {{1 5} {3 2}}]
report [expr {[char::table_max {{3 2} {1 5}}] eq {3 5}}] "slowest side state, second order" [char::table_max {{3 2} {1 5}}]

set text [read_file [file join $cases worst.sp]]
set lines {}
foreach line [split $text "\n"] {
    if {[regexp {^KEEP (\w+) (\w+)$} $line -> var value]} {
        lappend lines {*}[char::keep_worst $var $value]
    } else {
        lappend lines $line
    }
}
set deck [file join $scratch worst.sp]
set channel [open $deck w]
puts $channel [join $lines "\n"]
close $channel
char::ngspice $deck $deck.log
set log [read_file $deck.log]
set forward [regexp {forward = 7(\s|$)} $log]
set backward [regexp {backward = 7(\s|$)} $log]
report [expr {$forward && $backward}] "bench keeps the worst of 3 and 7 in both orders"

# The drive ratio takes the slower edge of each run: tpLH first in one
# case, tpHL first in the other, 50 ps over 40 ps in both.
set lines [list "* drive ratio with the slower edge in both orders" ".control"]
foreach {tag base label values} {
    a b forward  {a_tplh 50 a_tphl 30 b_tplh 40 b_tphl 20}
    c d backward {c_tplh 30 c_tphl 50 d_tplh 20 d_tphl 40}
} {
    foreach {vector value} $values { lappend lines "let $vector = $value" }
    lappend lines {*}[char::drive_ratio $tag $base $label]
}
lappend lines "quit" ".endc" ".end"
set ratios [run_bench [join $lines "\n"] ratio.sp]
set got [lmap label {forward backward} {
    expr {[dict exists $ratios ${label}_drive_ratio] ? [dict get $ratios ${label}_drive_ratio] : "none"}
}]
report [expr {[string is double -strict [lindex $got 0]] && abs([lindex $got 0] - 1.25) < 1e-9
              && [string is double -strict [lindex $got 1]] && abs([lindex $got 1] - 1.25) < 1e-9}] \
    "drive ratio takes the slower edge of both runs in both orders" "[join $got { and }], 1.25 expected"

# ============================================================================
# Committed bench deck
# ============================================================================

report [expr {[string trim [read_file [file join $root benches balance.sp]]] eq [string trim [char::bench_deck]]}] \
    "benches/balance.sp is the deck that char/write_bench.tcl writes"
if {[catch {char::balance_deck {dcvs_xor2_1 dcvs_and2_4} {} 0 1} message]} {
    report [string match "*dcvs_and2_4 has no drive 1 (dcvs_and2_1)*" $message] "a ladder without drive 1 of a type refused" $message
} else {
    report 0 "a ladder without drive 1 of a type refused" "written"
}

# ============================================================================
# Events and conditions
# ============================================================================

set moves [lmap event [char::events dcvs_and2_1] { dict get $event moves Q }]
report [expr {$moves eq {1 0 1 0 1}}] "dcvs_and2_1 sequence moves Q up, down, up, down, up" $moves
report [expr {[llength [char::unique_events dcvs_and2_1]] == 4}] "dcvs_and2_1 has four distinct events"
report [expr {[char::condition dcvs_and2_1 {A 1 B 0}] eq "A&!A_N&!B&B_N"}] "condition of a state over both rails" \
    [char::condition dcvs_and2_1 {A 1 B 0}]

# Every input edge that moves an output, in every side state that
# sensitises it, against the unique events of each sequence
proc sensitising {name} {
    set found {}
    foreach state [char::states $name] {
        set outputs [char::evaluate $name $state]
        dict for {input level} $state {
            set after [dict replace $state $input [expr {!$level}]]
            if {[char::evaluate $name $after] ne $outputs} {
                lappend found [list $input [expr {!$level}] [dict remove $state $input]]
            }
        }
    }
    return [lsort $found]
}
proc event_edges {name} {
    return [lsort [lmap event [char::unique_events $name] { list [dict get $event input] [dict get $event to] [dict get $event side] }]]
}
foreach name [lmap {name info} $char::cells { expr {[dict get $info drive] == 1 ? $name : [continue]} }] {
    set wanted [sensitising $name]
    set got [event_edges $name]
    report [expr {$got eq $wanted}] "$name sequence covers every sensitising edge and side state" \
        "[llength $got] events, [llength $wanted] edges"
}
set events [char::events dcvs_maj3_1]
report [expr {[llength $events] == 12 && [llength [lmap event $events {
        expr {[dict get $event moves Q] != [dict get $event moves Q_N] ? 1 : [continue]} }]] == 12}] \
    "dcvs_maj3_1 moves Q and Q_N apart at each of its 12 steps" "[llength $events] events"

# Senses of the arcs from tables that are all alike: one arc a rail for a
# unate input, one a side state with its condition otherwise
proc arc_senses {name output} {
    set width [llength [char::cell_loads $name]]
    set size [expr {[llength $char::slews] * $width}]
    set events {}
    foreach event [char::unique_events $name] {
        set tables [dict create energy [lrepeat $size 1.0]]
        foreach rail [dict get [char::cell $name] outputs] {
            dict set tables $rail.delay [lrepeat $size 0.1]
            dict set tables $rail.transition [lrepeat $size 0.05]
        }
        dict set event tables $tables
        lappend events $event
    }
    set senses {}
    set group ""
    foreach line [char::output_arcs $name [dict create events $events] $output ""] {
        regexp {^(\w+) \(\) \{$} $line -> group
        if {$group ne "timing"} continue
        if {[regexp {^    related_pin : "(\w+)"} $line -> pin]} { lappend senses $pin }
        if {[regexp {^    (?:timing_sense|when) : "([^"]+)"} $line -> value]} {
            lset senses end "[lindex $senses end] $value"
        }
    }
    return $senses
}
set senses [arc_senses dcvs_maj3_1 Q]
report [expr {$senses eq {{A positive_unate} {A_N negative_unate} {B positive_unate} {B_N negative_unate} {C positive_unate} {C_N negative_unate}}}] \
    "dcvs_maj3_1 arcs into Q are unate, one a rail and without a condition" [join $senses ", "]
set senses [arc_senses dcvs_maj3_1 Q_N]
report [expr {$senses eq {{A negative_unate} {A_N positive_unate} {B negative_unate} {B_N positive_unate} {C negative_unate} {C_N positive_unate}}}] \
    "dcvs_maj3_1 arcs into Q_N are unate the other way" [join $senses ", "]
set senses [lsort [arc_senses dcvs_xor2_1 Q]]
report [expr {$senses eq [lsort {
        {A positive_unate !B&B_N} {A_N negative_unate !B&B_N} {A negative_unate B&!B_N} {A_N positive_unate B&!B_N}
        {B positive_unate !A&A_N} {B_N negative_unate !A&A_N} {B negative_unate A&!A_N} {B_N positive_unate A&!A_N}}]}] \
    "dcvs_xor2_1 arcs into Q are unate under each side state, with its condition" [join $senses ", "]
set senses [lsort [arc_senses dcvs_xor2_1 Q_N]]
report [expr {$senses eq [lsort {
        {A negative_unate !B&B_N} {A_N positive_unate !B&B_N} {A positive_unate B&!B_N} {A_N negative_unate B&!B_N}
        {B negative_unate !A&A_N} {B_N positive_unate !A&A_N} {B positive_unate A&!A_N} {B_N negative_unate A&!A_N}}]}] \
    "dcvs_xor2_1 arcs into Q_N take the other sense under each side state" [join $senses ", "]

# ============================================================================
# Arc senses of the Liberty files against the cell functions
# ============================================================================

foreach lib {oscascodegrid__tt_025C_1v80 oscascodegrid__ss_100C_1v60} {
    set path [file join $root lib $lib.lib]
    if {[catch {arcsense::check $path} result]} {
        report 0 "$lib.lib arc senses against the functions" $result
        continue
    }
    lassign $result arcs faults
    report [expr {[llength $faults] == 0}] "$lib.lib every timing_sense follows the function under its when" \
        "[llength $faults] of $arcs arcs wrong[expr {[llength $faults] ? ", first: [lindex $faults 0]" : ""}]"
}

# The case file with one change, at the first match of old after the cell
# line of cell, written to the scratch folder; an old text that is not
# there is a fault of the test
proc sense_variant {name cell old new} {
    set text [read_file [file join $::cases senses.lib]]
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} { error "senses.lib has no cell $cell" }
    set at [string first $old $text $start]
    if {$at < 0} { error "senses.lib has no '$old' in $cell" }
    set path [file join $::scratch $name.lib]
    write_file $path [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    return $path
}

set result [arcsense::check [file join $cases senses.lib]]
report [expr {$result eq {10 {}}}] "senses.lib passes the arc sense check" $result
foreach {name cell old new wanted} {
    swapped_conditional   xor2  {"positive_unate"}  {"negative_unate"}
        {xor2/Q from A when !B&B_N: timing_sense negative_unate, the function gives positive_unate}
    nonunate_conditional  xor2  {"negative_unate" ;
                when : "B&!B_N"}  {"non_unate" ;
                when : "B&!B_N"}
        {xor2/Q from A when B&!B_N: timing_sense non_unate, the function gives negative_unate}
    unate_unconditioned   xor2  {"non_unate"}  {"positive_unate"}
        {xor2/Q from B: timing_sense positive_unate, the function gives non_unate}
    swapped_complement    and2  {"negative_unate"}  {"positive_unate"}
        {and2/Q from B_N: timing_sense positive_unate, the function gives negative_unate}
    swapped_single_rail   s2d   {"negative_unate"}  {"positive_unate"}
        {s2d/Q_N from A: timing_sense positive_unate, the function gives negative_unate}
    own_pair              xor2  {when : "A&!A_N"}  {when : "B&!A_N"}
        {xor2/Q_N from B_N when B&!A_N: the condition fixes the arc's own input pair}
    no_state              xor2  {when : "A&!A_N"}  {when : "A&A_N"}
        {xor2/Q_N from B_N when A&A_N: timing_sense negative_unate, the function gives none}
} {
    set path [sense_variant $name $cell $old $new]
    if {[catch {arcsense::check $path} result]} {
        report 0 "arc sense check finds $name" $result
        continue
    }
    report [expr {[lindex $result 1] eq [list $wanted]}] "arc sense check finds $name" [join [lindex $result 1] "; "]
}

# garbled and missing inputs fail
foreach {name cell old new} {
    function_operator   xor2  {"(A&B_N)|(A_N&B)"}   {"A^B"}
    function_pin        xor2  {"(A&B_N)|(A_N&B)"}   {"(A&C_N)|(A_N&B)"}
    function_syntax     and2  {"(A&B)&!(A_N|B_N)"}  {"(A&B)&!(A_N|"}
    function_number     xor2  {"(A&B_N)|(A_N&B)"}   {"10"}
    function_missing    s2d   {function : "A" ;}    {}
    when_operator       xor2  {"B&!B_N"}            {"B|!B_N"}
    sense_missing       and2  {timing_sense : "negative_unate" ;} {}
    sense_garbled       and2  {"negative_unate"}    {"negative"}
    related_unknown     s2d   {related_pin : "A"}   {related_pin : "Z"}
    unclosed            s2d   {pin ("Q") }          {pin ("Q" }
} {
    set path [sense_variant $name $cell $old $new]
    report [catch {arcsense::check $path} message] "arc sense check refuses $name" $message
}
report [catch {arcsense::check [file join $scratch absent.lib]} message] \
    "arc sense check refuses a missing file" $message
set path [file join $scratch no_arc.lib]
write_file $path "library (\"empty\") \{ cell (\"s2d\") \{ pin (\"A\") \{ direction : \"input\" ; \} \} \}"
report [catch {arcsense::check $path} message] "arc sense check refuses a file with no arc" $message

# the command line: exit 0 on a clean file, 1 on a fault or a missing file
set command [list tclsh [file join $root char arc_sense.tcl]]
set clean [expr {![catch {exec {*}$command [file join $cases senses.lib]} output]}]
report $clean "arc_sense.tcl exits 0 on senses.lib" $output
foreach {what path says} [list \
        "a swapped sense" [file join $scratch swapped_complement.lib] "and2/Q from B_N: timing_sense positive_unate" \
        "a missing file" [file join $scratch absent.lib] "cannot read Liberty file"] {
    set failed [catch {exec {*}$command $path} output options]
    set code [expr {$failed && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : "none"}]
    report [expr {$code == 1 && [string match "*$says*" $output]}] "arc_sense.tcl exits 1 on $what" "exit $code: $output"
}

# the sequence of dcvs_maj3_1 without its last step, C falling with A low
# and B high
set info [char::cell dcvs_maj3_1]
dict set char::cells dcvs_maj3_9 [dict replace $info steps [lrange [dict get $info steps] 0 end-2]]
set got [event_edges dcvs_maj3_9]
set left [lmap edge [sensitising dcvs_maj3_9] { expr {$edge in $got ? [continue] : $edge} }]
report [expr {$left eq {{C 0 {A 0 B 1}}}}] "a dcvs_maj3 sequence cut by its last step leaves C falling uncovered" $left
if {[catch {arc_senses dcvs_maj3_9 Q} message]} {
    report [string match "*input C has no rising and falling event at side state A 0 B 1*" $message] \
        "the Liberty writer refuses that sequence" $message
} else {
    report 0 "the Liberty writer refuses that sequence" $message
}
dict unset char::cells dcvs_maj3_9

# ============================================================================
# Liberty against a second deck
# ============================================================================

set lib [file join $build lib oscascodegrid__tt_025C_1v80.lib]
set netlist [file join $build extracted dcvs_and2_1.spice]
if {![file readable $lib] || ![file readable $netlist]} {
    report 0 "Liberty and netlist built" "no $lib or $netlist; run make first"
} else {
    # centre of the A to Q tables
    set arcs [vlog::arcs $lib]
    set arc [lsearch -inline -index 1 [lsearch -all -inline -index 0 [dict get $arcs dcvs_and2_1] Q] A]
    set table_rise [lindex $arc 3]
    set text [read_file $lib]
    regexp {cell \("dcvs_and2_1"\)(.*?)\n    cell \(} $text -> body
    set pin_q [string range $body [string first {pin ("Q")} $body] end]
    set timing [string range $pin_q [string first {related_pin : "A" ;} $pin_q] end]
    set table_slew [table_centre $timing rise_transition]

    set values [run_deck [file join $cases and2_arc.sp] $netlist]
    if {![dict exists $values delay_rise] || ![dict exists $values slew_rise]} {
        report 0 "second deck measured the A to Q arc" "see $scratch/and2_arc.sp.log"
    } else {
        set delay [expr {[dict get $values delay_rise] * 1e9}]
        set slew [expr {[dict get $values slew_rise] * 1e9}]
        report [expr {abs($table_rise - $delay) <= 0.03 * $delay}] "A to Q rise delay within 3 % of a second deck" \
            [format "Liberty %.4f ns, deck %.4f ns" $table_rise $delay]
        report [expr {abs($table_slew - $slew) <= 0.03 * $slew}] "Q rise transition within 3 % of a second deck" \
            [format "Liberty %.4f ns, deck %.4f ns" $table_slew $slew]
    }

    # Event energy: the supply energy of A rising less the 8 fF charged on
    # Q, against the A to Q rise power and A to Q_N fall power together
    set pin_qn [string range $body [string first {pin ("Q_N")} $body] end]
    set powers {}
    foreach pin_text [list $pin_q $pin_qn] kind {rise_power fall_power} {
        set group [string range $pin_text [string first internal_power $pin_text] end]
        set at [string first {related_pin : "A" ;} $group]
        lappend powers [table_centre [string range $group $at end] $kind]
    }
    if {[dict exists $values charge] && [llength $powers] == 2} {
        set deck_energy [expr {(-[dict get $values charge] * 1.8 - 8e-15 * 1.8 * 1.8) * 1e12}]
        set table_energy [expr {[lindex $powers 0] + [lindex $powers 1]}]
        report [expr {abs($table_energy - $deck_energy) <= 0.05 * abs($deck_energy)}] \
            "A rising event's internal energy, Q and Q_N together, within 5 % of a second deck" \
            [format "Liberty %.5f pJ, deck %.5f pJ" $table_energy $deck_energy]
    } else {
        report 0 "event energy compared" "no charge measured or no power tables"
    }

    # leakage with A low and B high
    regexp {value : ([0-9.]+) ;\s*when : "!A&A_N&B&!B_N"} $body -> table_leak
    if {[dict exists $values rest] && [info exists table_leak]} {
        set deck_leak [expr {-[dict get $values rest] * 1.8 * 1e9}]
        report [expr {abs($table_leak - $deck_leak) <= 0.10 * $deck_leak}] "leakage at !A&A_N&B&!B_N within 10 % of a second deck" \
            [format "Liberty %.4f nW, deck %.4f nW" $table_leak $deck_leak]
    } else {
        report 0 "leakage compared" "no current at rest or no leakage entry"
    }

    # Pin capacitance of A against C = Cox W L + 2 Cov W + wiring. A drives
    # the gate of XT1 alone (0.84 um by 0.15 um). Cox is 8.3 fF/um2 for the
    # 4.15 nm oxide of nfet_01v8, and the overlap capacitance is taken as
    # 0.25 fF/um of width on each side. The wiring is the extracted
    # capacitance of every Cw element on A.
    regexp {pin \("A"\) \{\s*direction : "input" ;\s*capacitance : ([0-9.]+) ;} $body -> liberty_cap
    set width 0.84
    set wiring 0.0
    foreach line [split [read_file $netlist] "\n"] {
        if {[regexp {^Cw\d+ (\S+) (\S+) (\S+)} $line -> a b value] && ($a eq "A" || $b eq "A")} {
            set wiring [expr {$wiring + $value * 1e15}]
        }
    }
    set hand [expr {8.3 * $width * 0.15 + 2 * 0.25 * $width + $wiring}]
    set measured [expr {$liberty_cap * 1000.0}]
    report [expr {$measured > 0.7 * $hand && $measured < 1.3 * $hand}] "pin A capacitance within 30 % of C = Cox W L + 2 Cov W + wiring" \
        [format "Liberty %.3f fF, hand %.3f fF (C V = %.3f fC at 1.8 V)" $measured $hand [expr {$hand * 1.8}]]

    # ========================================================================
    # Balance bench against a second deck
    # ========================================================================

    set header [list ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".param vdd=1.8" ".temp 25" ".include $netlist" \
        ".subckt and2_swapped A A_N B B_N VGND VNB VPB VPWR Q Q_N" \
        "X1 A A_N B B_N VGND VNB VPB VPWR Q_N Q dcvs_and2_1" ".ends"]
    set deck [file join $scratch bench.sp]
    set channel [open $deck w]
    puts $channel [char::balance_deck {dcvs_and2_1 {dcvs_and2_1 and2_swapped swapped}} $header 1]
    close $channel
    char::ngspice $deck $deck.log
    set bench [dict create]
    foreach line [split [read_file $deck.log] "\n"] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} { dict set bench $name $value }
    }
    set second [run_deck [file join $cases and2_balance.sp] $netlist]
    set needed {dcvs_and2_1_skew_pct dcvs_and2_1_risefall_pct dcvs_and2_1_skew_signed_pct swapped_skew_pct swapped_skew_signed_pct}
    set missing [lmap name $needed { expr {[dict exists $bench $name] ? [continue] : $name} }]
    if {[llength $missing] > 0 || ![dict exists $second s4] || ![dict exists $second r4]} {
        report 0 "bench and second deck measured" "missing $missing; see $scratch"
    } else {
        set skew [tcl::mathfunc::max {*}[lmap name {s1 s2 s3 s4} { dict get $second $name }]]
        set risefall [tcl::mathfunc::max {*}[lmap name {r1 r2 r3 r4} { dict get $second $name }]]
        report [expr {abs($skew - [dict get $bench dcvs_and2_1_skew_pct]) < 0.5}] "skew within 0.5 points of a second deck" \
            [format "bench %.2f %%, deck %.2f %%" [dict get $bench dcvs_and2_1_skew_pct] $skew]
        report [expr {abs($risefall - [dict get $bench dcvs_and2_1_risefall_pct]) < 0.5}] "rise/fall within 0.5 points of a second deck" \
            [format "bench %.2f %%, deck %.2f %%" [dict get $bench dcvs_and2_1_risefall_pct] $risefall]
        report [expr {[dict exists $second energy] && abs([dict get $second energy] - [dict get $bench dcvs_and2_1_energy_fj]) < 0.03 * [dict get $second energy]}] \
            "energy per event within 3 % of a second deck" \
            [format "bench %.2f fJ, deck %s fJ" [dict get $bench dcvs_and2_1_energy_fj] [expr {[dict exists $second energy] ? [format %.2f [dict get $second energy]] : "none"}]]
        set fanout [run_deck [file join $cases and2_fanout.sp] $netlist]
        if {![dict exists $bench dcvs_and2_1_fanout_skew_pct] || ![dict exists $fanout s4]} {
            report 0 "fan-out point and second deck measured" "see $scratch"
        } else {
            set skew [tcl::mathfunc::max {*}[lmap name {s1 s2 s3 s4} { dict get $fanout $name }]]
            report [expr {abs($skew - [dict get $bench dcvs_and2_1_fanout_skew_pct]) < 0.5}] \
                "skew at the fan-out point within 0.5 points of a second deck" \
                [format "bench %.2f %%, deck %.2f %%" [dict get $bench dcvs_and2_1_fanout_skew_pct] $skew]
        }
        set plain [dict get $bench dcvs_and2_1_skew_signed_pct]
        set swapped [dict get $bench swapped_skew_signed_pct]
        report [expr {abs($plain) > 0.1 && abs($plain + $swapped) < 0.01 * abs($plain) + 0.01}] \
            "Q and Q_N exchanged reverse the signed skew" [format "%.2f %% against %.2f %%" $plain $swapped]
    }
}

# ============================================================================
# Drive ladder against a second deck
# ============================================================================

# Mismatches of a bench's tpLH and tpHL of dcvs_and2_1 and dcvs_and2_4 by
# edge, over 2 ps, and of the drive ratio of dcvs_and2_4, past what 2 ps on
# each slowest delay allows, against second, a dict of cell, edge and ps
proc ladder_mismatches {bench second} {
    set found {}
    foreach cell {dcvs_and2_1 dcvs_and2_4} {
        foreach edge {tplh tphl} {
            set name ${cell}_${edge}_ps
            if {![dict exists $bench $name]} {
                lappend found "no $name"
                continue
            }
            set ours [dict get $bench $name]
            set theirs [dict get $second $cell $edge]
            if {abs($ours - $theirs) > 2} {
                lappend found [format "%s %.1f ps against %.1f ps" $name $ours $theirs]
            }
        }
    }
    set slowest [lmap cell {dcvs_and2_1 dcvs_and2_4} {
        expr {max([dict get $second $cell tplh], [dict get $second $cell tphl])}
    }]
    lassign $slowest one four
    set theirs [expr {$four / $one}]
    set bound [expr {$theirs * (2.0 / $four + 2.0 / $one)}]
    if {![dict exists $bench dcvs_and2_4_drive_ratio]} {
        lappend found "no dcvs_and2_4_drive_ratio"
    } elseif {abs([dict get $bench dcvs_and2_4_drive_ratio] - $theirs) > $bound} {
        lappend found [format "dcvs_and2_4_drive_ratio %.4f against %.4f, %.4f allowed" \
            [dict get $bench dcvs_and2_4_drive_ratio] $theirs $bound]
    }
    return $found
}

set netlists [lmap cell {dcvs_and2_1 dcvs_and2_4} { file join $build extracted $cell.spice }]
if {![file readable [lindex $netlists 0]] || ![file readable [lindex $netlists 1]]} {
    report 0 "netlists of dcvs_and2_1 and dcvs_and2_4 extracted" "run make extract first"
} else {
    # second deck, at 5 fF per output and unit of drive
    set second [dict create]
    foreach cell {dcvs_and2_1 dcvs_and2_4} netlist $netlists load {5 20} {
        set values [run_deck [file join $cases and2_drive.sp] $netlist [list @CELL@ $cell @LOAD@ $load] $cell.sp]
        set names {lh1 lh2 lh3 lh4 hl1 hl2 hl3 hl4}
        if {[llength [lmap name $names { expr {[dict exists $values $name] ? [continue] : $name} }]] > 0} {
            break
        }
        dict set second $cell tplh [expr {1e12 * max([dict get $values lh1], [dict get $values lh2], [dict get $values lh3], [dict get $values lh4])}]
        dict set second $cell tphl [expr {1e12 * max([dict get $values hl1], [dict get $values hl2], [dict get $values hl3], [dict get $values hl4])}]
    }

    set header [list ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".param vdd=1.8" ".temp 25" {*}[lmap netlist $netlists { string cat ".include " $netlist }]]
    set text [char::balance_deck {dcvs_and2_1 dcvs_and2_4} $header 0 1]
    set bench [run_bench $text ladder.sp]
    if {[dict size $second] != 2} {
        report 0 "second deck measured tpLH and tpHL of dcvs_and2_1 and dcvs_and2_4" "see $scratch"
    } else {
        set found [ladder_mismatches $bench $second]
        set figures [lmap cell {dcvs_and2_1 dcvs_and2_4} {
            format "%s %s/%s ps against %.1f/%.1f ps" $cell \
                [expr {[dict exists $bench ${cell}_tplh_ps] ? [format %.1f [dict get $bench ${cell}_tplh_ps]] : "none"}] \
                [expr {[dict exists $bench ${cell}_tphl_ps] ? [format %.1f [dict get $bench ${cell}_tphl_ps]] : "none"}] \
                [dict get $second $cell tplh] [dict get $second $cell tphl]
        }]
        lappend figures "ratio [expr {[dict exists $bench dcvs_and2_4_drive_ratio] ? [format %.4f [dict get $bench dcvs_and2_4_drive_ratio]] : "none"}]"
        report [expr {[llength $found] == 0}] \
            "tpLH and tpHL by edge within 2 ps of a second deck, and the drive ratio with them" \
            [join [expr {[llength $found] > 0 ? $found : $figures}] "; "]

        # Each mistake goes into a copy of the bench text, and the copy
        # must then fail the comparison.
        set light [regsub -all -line {^(C\S+ \S+ 0) 20f$} $text {\1 5f}]
        foreach {case copy} [list \
            "tpLH and tpHL labels exchanged" [string map {_tplh_ps _tphl_ps _tphl_ps _tplh_ps} $text] \
            "every delay doubled" [string map {"* 1e12" "* 2e12"} $text] \
            "drive 4 loaded with 5 fF" $light] {
            if {$copy eq $text} {
                report 0 "bench with $case fails against the second deck" "the mistake changed nothing"
                continue
            }
            set found [ladder_mismatches [run_bench $copy ladder_mistake.sp] $second]
            report [expr {[llength $found] > 0}] "bench with $case fails against the second deck" \
                [expr {[llength $found] > 0 ? [join $found "; "] : "matched"}]
        }
        set found [ladder_mismatches [dict remove $bench dcvs_and2_4_drive_ratio] $second]
        report [expr {$found eq [list "no dcvs_and2_4_drive_ratio"]}] "bench log without the drive ratio fails against the second deck" \
            [join $found "; "]
    }
}

# ============================================================================
# Sessions of the build
# ============================================================================

# Two table points of the last cell of each corner's session, at both ends
# of its load range, against a second deck with a 1 ps step: delay within
# 1 ps, transition within 2 %, charge within 1 %.
foreach corner {tt ss} {
    set folder [file join $build char $corner]
    if {![file readable [file join $folder char.sp]] || ![file readable [file join $folder char.log]]} {
        report 0 "$corner session built" "no deck or log in $folder; run make first"
        continue
    }
    set deck_text [read_file [file join $folder char.sp]]
    set models [regexp -all -inline -line {^\.(?:lib|inc\S*) .*$} $deck_text]
    set section "^\\.lib \\S+/sky130A/libs\\.tech/combined/sky130\\.lib\\.spice [dict get $char::corners $corner process]\$"
    report [expr {[llength $models] == 1 + [llength [regexp -all -inline -line {^\.include \S+/extracted/\S+\.spice$} $deck_text]]
                  && [llength [regexp -all -inline -line $section $deck_text]] == 1}] \
        "$corner session loads the corner's whole model section once" [lindex $models 0]

    set tags {}
    foreach {- branch name} [regexp -all -inline -line {^\.(?:else)?if \(branch == (\d+)\)\n\* (\S+)$} $deck_text] {
        lappend tags $name c$branch
    }
    if {[catch {char::collect $folder $tags} run]} {
        report 0 "$corner session log read, each cell with its options in force" $run
        continue
    }
    report 1 "$corner session log read, each cell with its options in force" \
        "[expr {[llength $tags] / 2}] cells, [dict get $run points] time points"
    set values [dict get $run values]

    # a log cut before the last cell's end, and the first cell's options lost
    lassign [lrange $tags end-1 end] last tag
    set text [read_file [file join $folder char.log]]
    foreach {case from to pattern} [list \
        "cut before the last cell's end" "\n${tag}_done = 1" "" "*ends before $last*" \
        "without the options in force for its first cell" "\nreltol      (current) = 0.0001" "\nreltol      (current) = 0.001" "*reltol*"] {
        set copy [file join $scratch $corner.[string map {" " _ "'" ""} $case]]
        file mkdir $copy
        set at [string first $from $text]
        set channel [open [file join $copy char.log] w]
        puts -nonewline $channel [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
        close $channel
        if {[catch {char::collect $copy $tags} message]} {
            report [string match $pattern $message] "$corner session log $case refused" $message
        } else {
            report 0 "$corner session log $case refused" "read without error"
        }
    }

    if {$last ne "dcvs_s2d_4"} {
        report 0 "$corner last cell against a second deck" "the last cell is $last; the second deck is written for dcvs_s2d_4"
        continue
    }
    # the first load, and the last load of the drive's own range
    set info [dict get $char::corners $corner]
    set slew [lindex $char::slews 0]
    set loads [char::cell_loads $last]
    foreach point [list 0 [expr {[llength $loads] - 1}]] {
        set load [lindex $loads $point]
        set at "$corner $last at [format %g [expr {$load * 1000}]] fF"
        set deck [file join $scratch point_${corner}_$point.sp]
        set channel [open $deck w]
        puts $channel [string map [list @PDK_ROOT@ $::env(PDK_ROOT) @PROCESS@ [dict get $info process] \
            @NETLIST@ [file join $build extracted $last.spice] @TEMP@ [dict get $info temp] @VDD@ [dict get $info vdd] \
            @RAMP@ [format %.6f [expr {$slew / 0.6}]] @LOAD@ $load \
            @SLOT@ [char::slot_ns $corner $slew $load [dict get [char::cell $last] drive]]] \
            [read_file [file join $cases s2d_point.sp]]]
        close $channel
        char::ngspice $deck $deck.log
        set second [dict create]
        foreach line [split [read_file $deck.log] "\n"] {
            if {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)} $line -> name value]} { dict set second $name $value }
        }
        foreach output {q q_n} {
            foreach {kind bound} {d 1e-12 t 0.02} {
                set name ${output}_$kind
                set ours p${point}_${tag}_e1_$name
                if {![dict exists $second $name] || ![dict exists $values $ours]} {
                    report 0 "$at $name against a second deck" "see $deck.log"
                    continue
                }
                set a [dict get $values $ours]
                set b [dict get $second $name]
                if {$kind eq "d"} {
                    report [expr {abs($a - $b) <= $bound}] "$at $output delay within 1 ps of a 1 ps step" \
                        [format "session %.2f ps, second deck %.2f ps" [expr {$a * 1e12}] [expr {$b * 1e12}]]
                } else {
                    report [expr {abs($a - $b) <= $bound * abs($b)}] "$at $output transition within 2 % of a 1 ps step" \
                        [format "session %.2f ps, second deck %.2f ps" [expr {$a * 1e12}] [expr {$b * 1e12}]]
                }
            }
        }
        set ours p${point}_${tag}_e1_q
        if {[dict exists $second q] && [dict exists $values $ours]} {
            set a [dict get $values $ours]
            set b [dict get $second q]
            report [expr {abs($a - $b) <= 0.01 * abs($b)}] "$at supply charge within 1 % of a 1 ps step" \
                [format "session %.2f fC, second deck %.2f fC" [expr {$a * 1e15}] [expr {$b * 1e15}]]
        } else {
            report 0 "$at supply charge against a second deck" "see $deck.log"
        }
    }
}

file delete -force $scratch
puts "DONE char $count"
