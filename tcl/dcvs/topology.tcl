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
        xor2 {
            sites 17
            ports {A input A_N input B input B_N input VGND ground VNB ground VPB power VPWR power Q output Q_N output}
            strips {
                {n 2  tree  {n1 A_N x_n A n2 A_N x A n1 B VGND B_N n2} 0.595}
                {p 20 load  {x_n x VPWR x_n x}}
                {n 28 inv_n {Q x_n VGND x Q_N}}
                {p 28 inv_p {Q x_n VPWR x Q_N}}
            }
            pads {11 B 13 B_N 16 A 18 A_N 21 x 23 x_n 29 x_n 31 x}
            poly {
                A   {5 y0.465 5 y0.18 16 y0.18 16 pad}
                A   {9 y0.465 9 y0.18}
                A_N {3 y1.325 3 y1.93 18 y1.93 18 pad}
                A_N {7 y1.325 7 y1.93}
            }
            li {
                x_n {4 ncut 4 pcut 20 pcut}
                x   {8 ncut 8 channel 24 channel 24 pcut}
                x   {21 pad 21 channel}
                n2  {6 ncut 6 3}
                Q   {28 ncut 27 ncut 27 pcut 28 pcut}
                Q_N {32 ncut 33 ncut 33 pcut 32 pcut}
            }
            m1 {
                n1  {2 2 10 2}
                n2  {14 2 14 3 6 3}
                x_n {20 7 20 4 29 4}
                x   {24 7 24 6 31 6 31 4}
            }
            mcon {2 2  10 2  14 2  6 3  20 7  23 4  29 4  24 7  31 4}
            pins {Q {27 ncut 27 pcut} Q_N {33 ncut 33 pcut}}
        }
        ao21 {
            sites 14
            ports {A1 input A1_N input A2 input A2_N input B1 input B1_N input VGND ground VNB ground VPB power VPWR power Q output Q_N output}
            strips {
                {n 2  tree_t {x_n A1 m A2 VGND B1 x_n}}
                {n 12 tree_f {m_n A2_N VGND A1_N m_n B1_N x}}
                {n 22 inv_n  {Q x_n VGND x Q_N}}
                {p 8  load   {x_n x VPWR x_n x}}
                {p 22 inv_p  {Q x_n VPWR x Q_N}}
            }
            li {
                x_n {11 pad 11 channel 8 channel 8 pcut}
                Q   {22 ncut 21 ncut 21 pcut 22 pcut}
                Q_N {26 ncut 27 ncut 27 pcut 26 pcut}
            }
            m1 {
                x_n {2 2 8 2 8 3 23 3 23 4}
                x_n {11 3 11 4}
                m_n {12 2 16 2}
                x   {18 2 25 2 25 6 9 6 9 4}
                x   {12 6 12 7}
            }
            mcon {2 2  8 2  11 4  23 4  12 2  16 2  18 2  25 4  9 4  12 7}
            pins {Q {21 ncut 21 pcut} Q_N {27 ncut 27 pcut}}
        }
        s2d {
            sites 13
            ports {A input VGND ground VNB ground VPB power VPWR power Q output Q_N output}
            strips {
                {n 2  in_tree {a_n A VGND a_n x} 0.595}
                {p 2  in_p    {a_n A VPWR}}
                {n 12 tree    {VGND A x_n} 0.595}
                {p 8  load    {x x_n VPWR x x_n}}
                {n 20 inv_n   {Q_N x VGND x_n Q}}
                {p 20 inv_p   {Q_N x VPWR x_n Q}}
            }
            pads {3 A 5 a_n 9 x_n 11 x 21 x 23 x_n}
            poly {
                A {3 y0.465 3 y0.18 13 y0.18 13 y0.465}
            }
            li {
                a_n {2 ncut 1 ncut 1 pcut 2 pcut}
                a_n {1 channel 5 channel 5 pad}
                x   {11 pad 11 channel 8 channel 8 pcut}
                Q_N {20 ncut 19 ncut 19 pcut 20 pcut}
                Q   {24 ncut 25 ncut 25 pcut 24 pcut}
            }
            m1 {
                x   {6 2 6 3 21 3 21 4}
                x   {11 3 11 4}
                x_n {14 2 23 2 23 6 9 6 9 4}
                x_n {12 6 12 7}
            }
            mcon {6 2  11 4  21 4  14 2  23 4  9 4  12 7}
            pins {Q {25 ncut 25 pcut} Q_N {19 ncut 19 pcut}}
        }
        conb {
            sites 4
            ports {VGND ground VNB ground VPB power VPWR power HI output LO output}
            strips {
                {n 2 tie_n {LO HI VGND}}
                {p 4 tie_p {VPWR LO HI}}
            }
            li {
                HI {3 pad 3 channel 7 channel 7 pcut 6 pcut}
                LO {2 ncut 1 ncut 1 5}
            }
            m1 {
                LO {2 2 2 3 5 3 5 4}
            }
            mcon {2 2  5 4}
            pins {HI {7 channel 7 pcut} LO {1 ncut 1 5}}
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
