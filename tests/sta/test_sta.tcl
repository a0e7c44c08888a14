# ----------------------------------------------------------------------------
# test_sta.tcl  table range check of the block's timing
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] suite.tcl]
source [file join $root block ranges.tcl]

set cases [file join $root tests cases sta]
set scratch [suite_start sta]

# The check in OpenSTA on the one-gate netlist, with the input transition
# and output load of the case. Returns {status output}.
proc run_check {name slew load {library ""}} {
    if {$library eq ""} { set library [file join $::cases ranges.lib] }
    set sdc [file join $::scratch $name.sdc]
    write_file $sdc [join [list "create_clock -name vclk -period 10" \
        "set_input_delay 0 -clock vclk \[all_inputs\]" "set_output_delay 0 -clock vclk \[all_outputs\]" \
        "set_input_transition $slew \[all_inputs\]" "set_load $load \[all_outputs\]"] "\n"]
    set script [file join $::scratch $name.tcl]
    write_file $script [join [list "source [file join $::root block ranges.tcl]" \
        "exit \[ranges::time_block [list [list tt $library]] [file join $::cases ranges.v] top $sdc\]"] "\n"]
    set status 0
    if {[catch {exec sta -no_splash -exit $script 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

# ============================================================================
# Liberty indices
# ============================================================================

set library [file join $cases ranges.lib]
set tables [ranges::liberty $library]
report [expr {[dict get $tables gate "A Q"] eq {slew {0.02 1.0} load {0.001 0.05}}
              && [dict exists $tables gate "B Q"] && ![dict exists $tables tie]}] \
    "ranges of both arcs read from the template" [dict get $tables gate "A Q"]

# A table of the A arc with its own load index up to 40 fF; the arc keeps
# the narrower range, the B arc the template's
set text [read_file $library]
set own [file join $scratch own_index.lib]
regsub {cell_fall \("delay_template"\) \{} $text \
    "&\n                    index_2 (\"0.001, 0.01, 0.04\") ;" changed
write_file $own $changed
set tables [ranges::liberty $own]
report [expr {[dict get $tables gate "A Q" load] eq {0.001 0.04} && [dict get $tables gate "B Q" load] eq {0.001 0.05}}] \
    "a table's own index narrows its arc only" "[dict get $tables gate "A Q" load] and [dict get $tables gate "B Q" load]"

set wide {slew {0.01 1.0} load {0.002 0.05}}
set tight {slew {0.02 0.8} load {0.001 0.06}}
foreach {one two order} [list $wide $tight first $tight $wide second] {
    set got [ranges::narrower $one $two]
    report [expr {$got eq {slew {0.02 0.8} load {0.002 0.05}}}] "narrower range of two, $order order" $got
}

foreach {value ok case} {0.00099 0 "just below the low" 0.001 1 "at the low" 0.05 1 "at the high" 0.0505 0 "just above the high"} {
    set message [ranges::outside load $value {0.001 0.05} pF]
    report [expr {($message eq "") == $ok}] "a load $case end of 1 to 50 fF is [expr {$ok ? "inside" : "outside"}]" $message
}

# missing, cut short, or with a template that the library lacks
set cut [file join $scratch cut.lib]
write_file $cut [string range $text 0 [expr {[string length $text] / 2}]]
set unknown [file join $scratch unknown.lib]
write_file $unknown [string map {{cell_rise ("delay_template")} {cell_rise ("other_template")}} $text]
set femto [file join $scratch femto.lib]
write_file $femto [string map {{capacitive_load_unit (1.0, "pf")} {capacitive_load_unit (1.0, "ff")}} $text]
foreach {path pattern case} [list [file join $scratch absent.lib] "cannot read Liberty file*" "a missing Liberty file" \
                                 $cut "*never closed" "a Liberty file cut short" \
                                 $unknown "*other_template*does not define" "a table with an unknown template" \
                                 $femto "*in ns and its loads in pF" "a library in fF"] {
    if {[catch {ranges::liberty $path} message]} {
        report [string match $pattern $message] "$case refused" $message
    } else {
        report 0 "$case refused" "read without error"
    }
}

# ============================================================================
# Arcs in OpenSTA
# ============================================================================

# The tied pin B has no slew of its own; its arc is not timed, so it must
# not count.
lassign [run_check inside 0.06 0.005] status output
report [expr {$status == 0 && [regexp {every one of 1 arcs inside its tables at tt} $output]}] \
    "a gate inside its tables passes, its tied pin left out" "exit $status"

foreach {name slew load} {low_ends 0.02 0.001 high_ends 1.0 0.05} {
    lassign [run_check $name $slew $load] status output
    report [expr {$status == 0}] "slew $slew ns and load $load pF at the table ends pass" "exit $status"
}

foreach {name slew load pattern} {
    slew_below 0.0198 0.005 {u_gate/A \(gate\) at tt: rise slew 0.0198 ns below the table's 0.02 ns}
    slew_above 1.01   0.005 {u_gate/A \(gate\) at tt: fall slew 1.01 ns above the table's 1 ns}
    load_below 0.06 0.00099 {u_gate/Q \(gate\) at tt: load 0.00099 pF below the table's 0.001 pF, on 1 arc \(A to Q\)}
    load_above 0.06 0.0505  {u_gate/Q \(gate\) at tt: load 0.0505 pF above the table's 0.05 pF}
} {
    lassign [run_check $name $slew $load] status output
    report [expr {$status == 1 && [regexp $pattern $output]}] "$name fails, naming the instance and pin" \
        "exit $status: [lindex [regexp -all -inline -line {^sta: u_.*$} $output] 0]"
}

foreach {name library pattern} [list missing_lib [file join $scratch absent.lib] "sta: cannot read Liberty file" \
                                    cut_lib $cut "sta: .*never closed"] {
    lassign [run_check $name 0.06 0.005 $library] status output
    report [expr {$status == 1 && [regexp $pattern $output]}] "$name fails the check" "exit $status"
}

file delete -force $scratch
puts "DONE sta $count"
