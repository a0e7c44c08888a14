# ----------------------------------------------------------------------------
# test_datasheet.tcl  skew and rise/fall from the Liberty tables
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] suite.tcl]
source [file join $root char liberty_balance.tcl]

set cases [file join $root tests cases char]
set scratch [suite_start datasheet]

proc near {a b} { return [expr {$a ne "" && abs($a - $b) < 0.01}] }

# ============================================================================
# Hand calculation
# ============================================================================

# At 0.06 ns and 5 fF the tables of balance.lib are read halfway between
# the 0.02 and 0.1 ns rows and 0.4 of the way from 3 to 8 fF:
#   Q rise   (0.14 + 0.18) / 2 = 0.16 ns    Q fall   (0.13 + 0.15) / 2 = 0.14 ns
#   Q_N rise (0.14 + 0.16) / 2 = 0.15 ns    Q_N fall (0.12 + 0.14) / 2 = 0.13 ns
# A rising moves Q up and Q_N down: |0.16 - 0.13| / 0.145 = 20.69 %.
# A falling: |0.14 - 0.15| / 0.145 = 6.90 %, so the skew is 20.69 %.
# Rise/fall: Q |0.16 - 0.14| / 0.15 = 13.33 %, Q_N |0.15 - 0.13| / 0.14 =
# 14.29 %, so 14.29 %.
set library [file join $cases balance.lib]
set arcs [liberty_balance::arcs $library dcvs_pair_1]
lassign [liberty_balance::figures $arcs 0.06 0.005] skew risefall
report [near $skew 20.69] "skew at 0.06 ns and 5 fF is the hand calculation's 20.69 %" [format %.3f $skew]
report [near $risefall 14.29] "rise/fall at 0.06 ns and 5 fF is the hand calculation's 14.29 %" [format %.3f $risefall]

# the worst pick with the arcs in the other order
lassign [liberty_balance::figures [lreverse $arcs] 0.06 0.005] skew risefall
report [expr {[near $skew 20.69] && [near $risefall 14.29]}] "same worst figures with the arcs in the other order" \
    [format "%.3f %% and %.3f %%" $skew $risefall]

# rise and fall exchanged, so that the worse event is A falling
set swapped [lmap arc $arcs { dict replace $arc rise [dict get $arc fall] fall [dict get $arc rise] }]
lassign [liberty_balance::figures $swapped 0.06 0.005] skew
report [near $skew 20.69] "same worst skew with the worse event second" [format %.3f $skew]

# At the low end, 1 fF, an index: Q rise (0.10 + 0.14) / 2 = 0.12 ns and
# Q_N fall (0.08 + 0.10) / 2 = 0.09 ns, so 0.03 / 0.105 = 28.57 %.
lassign [liberty_balance::figures $arcs 0.06 0.001] skew
report [near $skew 28.57] "skew at the 1 fF end is the hand calculation's 28.57 %" [format %.3f $skew]

report [expr {[liberty_balance::points $arcs 1] eq {0.001 0.005 0.008}}] "reported loads are both ends and 5 fF per drive" \
    [liberty_balance::points $arcs 1]
report [expr {[liberty_balance::slew_used $arcs] eq {0.06 interpolated}}] "a slew that is not an index is named interpolated" \
    [liberty_balance::slew_used $arcs]

# ============================================================================
# Refusals
# ============================================================================

foreach {load case} {0.0009 "just below the low end" 0.0081 "just above the high end"} {
    if {[catch {liberty_balance::figures $arcs 0.06 $load} message]} {
        report [string match "*outside the table*" $message] "a load $case refused" $message
    } else {
        report 0 "a load $case refused" "read"
    }
}

set text [read_file $library]
set short_row [file join $scratch short_row.lib]
write_file $short_row [string map {{"0.300, 0.320, 0.370"} {"0.300, 0.320"}} $text]
set no_fall [file join $scratch no_fall.lib]
regsub {cell_fall \("delay_template_1"\) \{[^\}]*\}} $text "" changed
write_file $no_fall $changed
foreach {path cell pattern case} [list \
    [file join $scratch absent.lib] dcvs_pair_1 "cannot read Liberty file*" "a missing Liberty file" \
    $library dcvs_pair_2 "*holds no cell dcvs_pair_2" "a cell that the file lacks" \
    $short_row dcvs_pair_1 "*a row of 2 values for 3 loads" "a row short of a value" \
    $no_fall dcvs_pair_1 "*0 cell_fall tables" "an arc without its cell_fall table"] {
    if {[catch {liberty_balance::arcs $path $cell} message]} {
        report [string match $pattern $message] "$case refused" $message
    } else {
        report 0 "$case refused" "read"
    }
}

# ============================================================================
# Datasheet lines
# ============================================================================

set lines [liberty_balance::section dcvs_pair_1 1 [list tt $library]]
set text [join $lines "\n"]
report [expr {[string match "*interpolated between the neighbouring slew indices*" $text]
              && [regexp {\* - Q to Q_N skew at tt \(%\)\n     - 28\.6\n     - 20\.7\n     - } $text]}] \
    "datasheet rows give both ends and the standard point, with the slew named"

file delete -force $scratch
puts "DONE datasheet $count"
