# ----------------------------------------------------------------------------
# sizing.tcl  device widths per cell type and drive
# ----------------------------------------------------------------------------
# Widths and lengths in um. The CDL schematics in cells/ carry the same
# numbers, so a change here goes together with the CDL of the cells it
# touches.

namespace eval dcvs {
    variable sizing {
        and2 {
            1 {tree_t 0.84 tree_f 0.55 load 0.55 inv_n 0.97 inv_p 0.42}
            2 {core 2 load 1.25 inv_n 0.65 inv_p 0.95}
            4 {core 2 load 1.10 inv_n 0.97 inv_p 0.50}
        }
        xor2 {
            1 {tree 0.60 pullup 0.42 load 0.84 inv_n 0.65 inv_p 0.67}
            2 {tree 0.60 pullup 0.42 load 0.84 inv_n 0.84 inv_p 0.52}
            4 {tree 0.60 pullup 0.84 load 0.84 inv_n 0.75 inv_p 0.65}
        }
        ao21 {
            1 {tree_t 0.88 tree_b 0.68 tree_f 0.97 load 0.55 inv_n 0.97 inv_p 0.42 pullup 0.42}
            2 {core 2 inv_n 0.97 inv_p 0.42}
            4 {core 2 inv_n 0.84 inv_p 0.50 load 1.10}
        }
        maj3 {
            1 {tree_t 0.84 tree_f 0.80 load 0.78 inv_n 0.75 inv_p 0.48}
            2 {core 2 inv_n 0.65 inv_p 0.95}
            4 {core 2 inv_n 0.84 inv_p 0.55}
        }
        s2d {
            1 {in_tree 0.42 in_p 0.65 tree 0.60 load 1.00 inv_n 0.84 inv_p 0.55 pass_n 0.42 pass_p 0.55}
            2 {core 2 inv_n 0.84 inv_p 0.50}
            4 {core 2 inv_n 0.84 inv_p 0.50}
        }
        conb {
            1 {tie_n 0.42 tie_p 0.42}
        }
        tap {
            1 {}
        }
        fill {
            1 {}
            2 {}
            4 {}
        }
    }
}

namespace eval dcvs {
    # channel lengths in um of the roles drawn longer than the minimum
    variable lengths {
        and2 {
            1 {inv_p 0.17}
            2 {inv_p 0.17}
            4 {inv_p 0.17}
        }
        xor2 {
            1 {}
            2 {}
            4 {}
        }
        ao21 {
            1 {inv_p 0.19 pullup 0.19}
            2 {inv_p 0.19 pullup 0.19}
            4 {inv_p 0.17 pullup 0.19}
        }
        maj3 {
            1 {inv_p 0.17}
            2 {inv_p 0.17}
            4 {inv_p 0.17}
        }
        s2d {
            1 {}
            2 {inv_p 0.17}
            4 {inv_p 0.19}
        }
    }
}

# Width of each finger of a role. At drives 2 and 4 a role that the table
# does not name is drive 1's width times the core factor, shared among the
# fingers that the core plan draws for each device of drive 1. It is
# rounded to 0.01 um, because the gencell draws a width such as 0.825 um
# as 0.83 um and the read-back would then refuse the cell.
proc dcvs::width {type drive role} {
    variable sizing
    if {[dict exists $sizing $type $drive $role]} {
        return [dict get $sizing $type $drive $role]
    }
    if {$drive == 1 || ![dict exists $sizing $type $drive core]} {
        error "dcvs: no width for role $role of $type at drive $drive"
    }
    set core [dict get $sizing $type $drive core]
    if {![string is double -strict $core] || $core < 1.0} {
        error "dcvs: core factor '$core' of $type at drive $drive is not a number of at least 1"
    }
    set total [expr {[width $type 1 $role] * $core}]
    set w [expr {round($total / [core_fingers $type $role] / 0.01) * 0.01}]
    set text [format %.3f $w]
    regsub {0$} $text {} text
    return $text
}

# Fingers of the core plan for each device of a role at drive 1
proc dcvs::core_fingers {type role} {
    set counts {}
    foreach drive {1 2} {
        set count 0
        foreach strip [dict get [plan $type $drive] strips] {
            lassign $strip kind col0 roles sequence
            set devices [expr {([llength $sequence] - 1) / 2}]
            if {[llength $roles] == 1} { set roles [lrepeat $devices $roles] }
            foreach name $roles { if {$name eq $role} { incr count } }
        }
        lappend counts $count
    }
    lassign $counts single scaled
    if {$single == 0 || $scaled % $single != 0} {
        error "dcvs: core plan of $type draws $scaled devices of role $role against $single at drive 1"
    }
    return [expr {$scaled / $single}]
}

# Channel length of a role: its entry in lengths, else the minimum. Up to
# 0.19 um a gate keeps the contacted pitch (0.17 + 2 x 0.055 + L) within
# 2 Px, so the columns stay where they are.
proc dcvs::length {type drive role} {
    variable lengths
    if {![dict exists $lengths $type $drive $role]} {
        return $dcvs::gate_length
    }
    set l [dict get $lengths $type $drive $role]
    if {![string is double -strict $l] || $l < $dcvs::gate_length - 1e-9 || $l > $dcvs::gate_length_max + 1e-9} {
        error "dcvs: length $l um of role $role of $type at drive $drive is outside $dcvs::gate_length to $dcvs::gate_length_max um"
    }
    if {![dcvs::grid::on_5nm $l]} {
        error "dcvs: length $l um of role $role of $type at drive $drive is off the 0.005 um grid"
    }
    return $l
}
