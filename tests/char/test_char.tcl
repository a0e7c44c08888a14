# ----------------------------------------------------------------------------
# test_char.tcl  characteriser and balance bench against second decks
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root char char.tcl]
source [file join $root char balance.tcl]
source [file join $root char verilog.tcl]

set cases [file join $root tests cases char]
set build [file join $root build]
if {[info exists ::env(DCVS_BUILD)]} { set build $::env(DCVS_BUILD) }
set scratch [file join [expr {[info exists ::env(DCVS_TEST_SCRATCH)] ? $::env(DCVS_TEST_SCRATCH) : "/tmp"}] char.[pid]]
file mkdir $scratch
set count 0

proc report {ok what {detail ""}} {
    incr ::count
    puts "[expr {$ok ? "PASS" : "FAIL"}] char: $what[expr {$detail ne "" ? " ($detail)" : ""}]"
    flush stdout
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a deck with its @PDK_ROOT@ and @NETLIST@ filled in; returns the
# "name = value" lines as a dict
proc run_deck {template netlist} {
    set text [string map [list @PDK_ROOT@ $::env(PDK_ROOT) @NETLIST@ $netlist] [read_file $template]]
    set deck [file join $::scratch [file tail $template]]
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

# ============================================================================
# Sessions side by side
# ============================================================================

# Two small decks in one folder run together and each leaves its own log;
# a deck that ngspice cannot read leaves a log that the reader refuses.
set side [file join $scratch side]
file mkdir $side
foreach {name text} {
    one  "* divider one\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\necho \"vb = \$&v(b)\"\necho \"char: done\"\nquit\n.endc\n.end"
    two  "* divider two\nV1 a 0 1\nR1 a b 3k\nR2 b 0 1k\n.control\nop\necho \"vb = \$&v(b)\"\necho \"char: done\"\nquit\n.endc\n.end"
    bad  "* garbled\nV1 a 0 1\nR1 a b\n.control\nop\nquit\n.endc\n.end"
} {
    set channel [open [file join $side $name.sp] w]
    puts $channel [subst -nocommands -novariables $text]
    close $channel
}
char::ngspice_all [lmap name {one two bad} { file join $side $name.sp }]
set got {}
foreach name {one two} {
    if {[catch {dict get [char::read_log [file join $side $name.log]] vb} value]} { set value none }
    lappend got $value
}
report [expr {[string is double -strict [lindex $got 0]] && abs([lindex $got 0] - 0.5) < 1e-6
              && [string is double -strict [lindex $got 1]] && abs([lindex $got 1] - 0.25) < 1e-6}] \
    "two sessions side by side each write their own log" "vb = [join $got { and }]"
if {[catch {char::read_log [file join $side bad.log]} message]} {
    report 1 "a session of a garbled deck is refused" $message
} else {
    report 0 "a session of a garbled deck is refused" "read without error"
}
file mkdir [file join $side other]
if {[catch {char::ngspice_all [list [file join $side one.sp] [file join $side other one.sp]]} message]} {
    report [string match "*share a folder*" $message] "decks in two folders refused" $message
} else {
    report 0 "decks in two folders refused" "ran"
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

# ============================================================================
# Committed bench deck
# ============================================================================

report [expr {[string trim [read_file [file join $root benches balance.sp]]] eq [string trim [char::bench_deck]]}] \
    "benches/balance.sp is the deck that char/write_bench.tcl writes"

# ============================================================================
# Events and conditions
# ============================================================================

set moves [lmap event [char::events dcvs_and2_1] { dict get $event moves Q }]
report [expr {$moves eq {1 0 1 0 1}}] "dcvs_and2_1 sequence moves Q up, down, up, down, up" $moves
report [expr {[llength [char::unique_events dcvs_and2_1]] == 4}] "dcvs_and2_1 has four distinct events"
report [expr {[char::condition dcvs_and2_1 {A 1 B 0}] eq "A&!A_N&!B&B_N"}] "condition of a state over both rails" \
    [char::condition dcvs_and2_1 {A 1 B 0}]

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
    puts $channel [char::balance_deck {dcvs_and2_1 {dcvs_and2_1 and2_swapped swapped}} $header]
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
        set plain [dict get $bench dcvs_and2_1_skew_signed_pct]
        set swapped [dict get $bench swapped_skew_signed_pct]
        report [expr {abs($plain) > 0.1 && abs($plain + $swapped) < 0.01 * abs($plain) + 0.01}] \
            "Q and Q_N exchanged reverse the signed skew" [format "%.2f %% against %.2f %%" $plain $swapped]
    }
}

file delete -force $scratch
puts "DONE char $count"
