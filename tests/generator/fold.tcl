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

# Drives 2 and 4 fold the core plan where the type has one, by the fold
# columns of the type where it names them, with its pfet finger count
# where it names one.
foreach type {and2 xor2 ao21 s2d} {
    set base [dict get $dcvs::topology $type]
    set unfolded [expr {[dict exists $base core] ? [dict get $base core] : $base}]
    set sites1 [dict get $unfolded sites]
    set columns $dcvs::fold_columns
    if {[dict exists $base fold_columns]} { set columns [dict merge $columns [dict get $base fold_columns]] }
    foreach drive {2 4} {
        set grown [dict get $columns $drive]
        set fingers [expr {1 + $grown / 2}]
        set p_fingers $fingers
        if {[dict exists $unfolded p_fingers $drive]} { set p_fingers [dict get $unfolded p_fingers $drive] }
        set plan [dcvs::plan $type $drive]
        foreach net {Q Q_N} {
            set kinds [output_devices $plan $net]
            set n [llength [lsearch -all $kinds n]]
            set p [llength [lsearch -all $kinds p]]
            harness::report [expr {$n == $fingers && $p == $p_fingers}] \
                "dcvs_${type}_$drive $net inverter has $fingers n and $p_fingers p fingers" "$n n, $p p"
        }
        set sites [dict get $plan sites]
        harness::report [expr {$sites == $sites1 + $grown}] \
            "dcvs_${type}_$drive is $grown sites wider than its unfolded plan" "$sites against $sites1"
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
# pfet finger counts of a core plan: odd, and at most the nfet fingers
set saved [dict get $dcvs::topology and2]
foreach {drive count outcome} {
    2 1 folded
    2 2 refused
    2 5 refused
    4 3 folded
    4 5 folded
    4 7 refused
} {
    dict set dcvs::topology and2 core p_fingers [dict create $drive $count]
    set refused [catch {dcvs::plan and2 $drive} message]
    dict set dcvs::topology and2 $saved
    if {$outcome eq "refused"} {
        harness::report [expr {$refused && [string match "*cannot fold its inverter pfets into $count fingers*" $message]}] \
            "dcvs_and2_$drive with $count pfet fingers refused" $message
    } else {
        set p [llength [lsearch -all [output_devices $message Q] p]]
        harness::report [expr {!$refused && $p == $count}] "dcvs_and2_$drive with $count pfet fingers folded" "$p p"
    }
}

if {[catch {dcvs::plan and2 3} message]} {
    harness::report [string match "*no fold for drive '3'*" $message] "drive 3 refused" $message
} else {
    harness::report 0 "drive 3 refused" "planned"
}

harness::finish
quit -noprompt
