# ----------------------------------------------------------------------------
# sizing.tcl  device widths per cell type and drive
# ----------------------------------------------------------------------------
# Widths in um. The CDL schematics in cells/ carry the same numbers, so a
# change here goes together with the CDL of the cells it touches.

namespace eval dcvs {
    variable sizing {
        and2 {
            1 {tree_t 0.84 tree_f 0.55 load 0.50 inv_n 0.84 inv_p 0.42}
            2 {tree_t 0.84 tree_f 0.55 load 1.00 inv_n 0.97 inv_p 0.42}
            4 {tree_t 0.84 tree_f 0.55 load 1.20 inv_n 0.97 inv_p 0.42}
        }
        xor2 {
            1 {tree 0.60 load 0.84 inv_n 0.65 inv_p 0.55}
            2 {tree 0.60 load 0.84 inv_n 0.84 inv_p 0.42}
            4 {tree 0.60 load 0.84 inv_n 0.97 inv_p 0.42}
        }
        ao21 {
            1 {tree_t 0.97 tree_b 0.65 tree_f 0.97 load 0.55 inv_n 0.75 inv_p 0.42}
            2 {tree_t 0.97 tree_b 0.65 tree_f 0.97 load 1.00 inv_n 0.84 inv_p 0.42}
            4 {tree_t 0.97 tree_b 0.65 tree_f 0.97 load 1.20 inv_n 0.97 inv_p 0.42}
        }
        s2d {
            1 {in_tree 0.60 in_p 0.65 tree 0.60 load 1.20 inv_n 0.84 inv_p 0.65}
            2 {in_tree 0.60 in_p 0.65 tree 0.60 load 1.20 inv_n 0.97 inv_p 0.42}
            4 {in_tree 0.60 in_p 0.65 tree 0.60 load 1.25 inv_n 0.97 inv_p 0.42}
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

proc dcvs::width {type drive role} {
    variable sizing
    if {![dict exists $sizing $type $drive $role]} {
        error "dcvs: no width for role $role of $type at drive $drive"
    }
    return [dict get $sizing $type $drive $role]
}
