# ----------------------------------------------------------------------------
# topology.tcl  device strips and wiring of each cell type
# ----------------------------------------------------------------------------
# Columns count in steps of Px from the left edge; node columns are even and
# gate columns odd. A strip lists node, gate, node, ... nets; its devices
# share the diffusion of their common nodes. Wiring points are {column level}
# where a level is a row number or a name from the row plan.

namespace eval dcvs {
    variable topology {
        and2 {
            sites 12
            ports {A input A_N input B input B_N input VGND ground VNB ground VPB power VPWR power Q output Q_N output}
            strips {
                {n 2  tree_t {x_n A m B VGND}}
                {n 10 tree_f {x A_N VGND B_N x}}
                {n 18 inv_n  {Q x_n VGND x Q_N}}
                {p 6  load   {x_n x VPWR x_n x}}
                {p 18 inv_p  {Q x_n VPWR x Q_N}}
            }
            li {
                x_n {9 pad 9 channel 6 channel 6 pcut}
                Q   {18 ncut 17 ncut 17 pcut 18 pcut}
                Q_N {22 ncut 23 ncut 23 pcut 22 pcut}
            }
            m1 {
                x_n {2 2 2 3 19 3 19 4}
                x_n {9 3 9 4}
                x   {10 2 21 2 21 6 7 6 7 4}
                x   {10 6 10 7}
            }
            mcon {2 2  9 4  19 4  10 2  14 2  21 4  7 4  10 7}
            pins {Q {17 ncut 17 pcut} Q_N {23 ncut 23 pcut}}
        }
        tap {
            sites 2
            ports {VGND ground VPWR power}
            strips {}
            taps {p 2 ncut n 2 pcut}
            li {}
            m1 {}
            mcon {}
            pins {}
        }
    }
}

proc dcvs::plan {type} {
    variable topology
    if {![dict exists $topology $type]} {
        error "dcvs: unknown cell type '$type' (known: [join [dict keys $topology] {, }])"
    }
    return [dict get $topology $type]
}
