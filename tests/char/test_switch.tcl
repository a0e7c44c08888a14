# ----------------------------------------------------------------------------
# test_switch.tcl  switch-level walk of the CDLs and its cases
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] suite.tcl]
source [file join $root char switch.tcl]
set cases [file join $root tests cases switch]
suite_start switch

# ============================================================================
# Cases
# ============================================================================

set findings [switch::check [file join $cases ao21_pullup_a2.cdl] dcvs_ao21_1]
report [expr {[llength $findings] == 1 && [string match "*A1=1 A2=0 B1=1*conducting path*" [lindex $findings 0]]}] \
    "a pull-up on m of dcvs_ao21 gated by A2 alone fights with A1 and B1 high" [join $findings "; "]

set findings [switch::check [file join $cases ao21_pullup_b1_a2.cdl] dcvs_ao21_1]
report [expr {[llength $findings] == 0}] "the pull-up on m through B1 and A2 in series holds in every state" [join $findings "; "]

# dcvs_maj3: the node under A has both B and C below it
set findings [switch::check [file join $cases maj3_pullup_b.cdl] dcvs_maj3_1]
report [expr {[llength $findings] == 2 && [string match "*A=0 B=0 C=1*conducting path*" [lindex $findings 0]]
              && [string match "*A=1 B=0 C=1*conducting path*x_n*" [lindex $findings 1]]}] \
    "a pull-up on m1 of dcvs_maj3 gated by B alone fights with B low and C high, A either way" [join $findings "; "]

set findings [switch::check [file join $cases maj3_pullup_m2_c.cdl] dcvs_maj3_1]
report [expr {[llength $findings] == 1 && [string match "*A=1 B=1 C=0*conducting path*" [lindex $findings 0]]}] \
    "a pull-up on m2 of dcvs_maj3 gated by C alone fights with A and B high" [join $findings "; "]

set findings [switch::check [file join $cases maj3_pullup_b_c.cdl] dcvs_maj3_1]
report [expr {[llength $findings] == 0}] "the pull-up on m1 through B and C in series holds in all eight states" [join $findings "; "]

if {[catch {switch::check [file join $cases maj3_no_c_n.cdl] dcvs_maj3_1} message]} {
    report [string match "*has no port C_N*" $message] "dcvs_maj3 without its C_N port refused" $message
} else {
    report 0 "dcvs_maj3 without its C_N port refused" "walked with [llength $message] findings"
}

set findings [switch::check [file join $cases and2_outputs_swapped.cdl] dcvs_and2_1]
report [expr {[llength $findings] == 8 && [string match "*Q is *its function gives*" [lindex $findings 0]]}] \
    "dcvs_and2 with its outputs exchanged differs from its function in all four states" "[llength $findings] findings"

set findings [switch::check [file join $cases and2_no_load.cdl] dcvs_and2_1]
report [expr {[llength $findings] == 4 && [string match "*undecided*" [lindex $findings 0]]}] \
    "dcvs_and2 without loads leaves the inverter gates undecided" [lindex $findings 0]

foreach {name pattern} {
    and2_resistor.cdl "*neither an nfet nor a pfet*"
    and2_garbled.cdl  "*unparsed line*"
    absent.cdl        "*cannot read*"
} {
    if {[catch {switch::check [file join $cases $name] dcvs_and2_1} message]} {
        report [string match $pattern $message] "$name refused" $message
    } else {
        report 0 "$name refused" "walked with [llength $message] findings"
    }
}
if {[catch {switch::check [file join $root cells dcvs_and2_1.cdl] dcvs_and2_9} message]} {
    report [string match "*no .SUBCKT dcvs_and2_9*" $message] "a cell that the CDL does not hold refused" $message
} else {
    report 0 "a cell that the CDL does not hold refused" "walked"
}

# ============================================================================
# Library
# ============================================================================

foreach cell [dict keys $char::cells] {
    if {[catch {switch::check [file join $root cells $cell.cdl] $cell} findings]} {
        report 0 "$cell walked" $findings
    } else {
        report [expr {[llength $findings] == 0}] "$cell holds in every legal state" [join $findings "; "]
    }
}

puts "DONE switch $count"
