# ----------------------------------------------------------------------------
# fold.tcl  output inverters of drives 2 and 4 folded into fingers
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]

set scratch [harness::start fold]

# ============================================================================
# Plans of the central cells
# ============================================================================

# Devices of a plan's strips that have net as one of their nodes: {kind ...}
proc output_devices {plan net} {
    set kinds {}
    foreach strip [dict get $plan strips] {
        lassign $strip kind col0 roles sequence
        for {set k 1} {$k < [llength $sequence]} {incr k 2} {
            if {[lindex $sequence [expr {$k - 1}]] eq $net || [lindex $sequence [expr {$k + 1}]] eq $net} {
                lappend kinds $kind
            }
        }
    }
    return $kinds
}

# Gate columns beside an output node that runs up in li1 on its own column
proc pads_beside_li {plan} {
    set found {}
    set pads [dict get $plan pads]
    foreach {net points} [dict get $plan li] {
        if {$net ni {Q Q_N}} continue
        foreach {c1 l1 c2 l2} $points {
            if {$c1 != $c2 || $c1 % 2 != 0} continue
            foreach side [list [expr {$c1 - 1}] [expr {$c1 + 1}]] {
                if {[dict exists $pads $side]} { lappend found "$net column $c1 beside pad $side" }
            }
        }
    }
    return $found
}

foreach type {and2 xor2 ao21 s2d} {
    # a type with a core plan folds that plan, not drive 1's
    set unfolded [dict get [dcvs::plan $type 1] sites]
    if {[dict exists $dcvs::topology $type core sites]} {
        set unfolded [dict get $dcvs::topology $type core sites]
    }
    foreach drive {2 4} fingers {3 5} grown {4 8} {
        set plan [dcvs::plan $type $drive]
        foreach net {Q Q_N} {
            set kinds [output_devices $plan $net]
            set n [llength [lsearch -all $kinds n]]
            set p [llength [lsearch -all $kinds p]]
            harness::report [expr {$n == $fingers && $p == $fingers}] \
                "dcvs_${type}_$drive $net inverter has $fingers n and $fingers p fingers" "$n n, $p p"
        }
        set sites [dict get $plan sites]
        harness::report [expr {$sites == $unfolded + $grown}] \
            "dcvs_${type}_$drive is $grown sites wider than its unfolded plan" "$sites against $unfolded"
        set beside [pads_beside_li $plan]
        harness::report [expr {[llength $beside] == 0}] \
            "dcvs_${type}_$drive has no pad beside an output node's li1 column" [join $beside {; }]
    }
}

# ============================================================================
# Pads off the pad row
# ============================================================================

set and2 [dict get $dcvs::topology and2]
dict set and2 pad_levels {9 8 17 1}
set folded [dcvs::fold $and2 Q left 1 li 4]
harness::report [expr {[dict get $folded pad_levels] eq {13 8 21 1}}] \
    "pad levels move with their columns in a fold" [dict get $folded pad_levels]
harness::report [expr {[dcvs::pad_level $folded 21] eq "1" && [dcvs::pad_level $folded 7] eq "pad"}] \
    "a column without a pad level keeps the pad row" "[dcvs::pad_level $folded 21] [dcvs::pad_level $folded 7]"

# ============================================================================
# Refused folds
# ============================================================================

set and2 [dict get $dcvs::topology and2]
foreach {what arguments pattern} {
    "a fold on a side other than left or right" {Q top 1 li 4}       "a left fold joins"
    "a right fold joined in li1"                {Q_N right 19 li 4}  "a left fold joins"
    "a fold by half a finger pair"              {Q left 1 li 6}      "not a whole number of finger pairs"
    "a fold at a pin with no gate beside its node" {Q left 21 li 4}  "finds no pad"
    "a fold at a pin with no inverter beside it" {Q left 5 li 4}     "finds 0 inverter strips"
    "a fold of a net that no strip ends in"     {Q_N left 1 li 4}    "finds 0 inverter strips"
} {
    if {[catch {dcvs::fold $and2 {*}$arguments} message]} {
        harness::report [string match "*$pattern*" $message] "$what refused" $message
    } else {
        harness::report 0 "$what refused" "folded"
    }
}
if {[catch {dcvs::plan and2 3} message]} {
    harness::report [string match "*no fold for drive '3'*" $message] "drive 3 refused" $message
} else {
    harness::report 0 "drive 3 refused" "planned"
}

harness::finish
quit -noprompt
