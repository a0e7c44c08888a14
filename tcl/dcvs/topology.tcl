# ----------------------------------------------------------------------------
# topology.tcl  device strips and wiring of each cell type
# ----------------------------------------------------------------------------
# Columns count in steps of Px from the left edge; node columns are even and
# gate columns odd. A strip lists node, gate, node, ... nets; its devices
# share the diffusion of their common nodes. Its sizing role is one for the
# whole strip or one per device. Wiring points are {column level} where a
# level is a row number, a name from the row plan or y<um>.

namespace eval dcvs {
    variable topology {
        and2 {
            sites 10
            ports {A input A_N input B input B_N input VGND ground VNB ground VPB power VPWR power Q output Q_N output}
            strips {
                {n 2  {inv_n tree_t tree_t} {Q x_n VGND B m A x_n}}
                {n 12 {tree_f tree_f inv_n} {VGND A_N x B_N VGND x Q_N}}
                {p 2  inv_p                 {Q x_n VPWR}}
                {p 8  load                  {x_n x VPWR x_n x}}
                {p 16 inv_p                 {VPWR x Q_N}}
            }
            li {
                Q   {2 ncut 1 ncut 1 pcut 2 pcut}
                Q_N {18 ncut 19 ncut 19 pcut 18 pcut}
                x   {9 pad 9 channel 17 channel 17 pad}
                x   {12 pcut 12 channel}
            }
            m1 {
                x_n {3 4 3 7 11 7 11 4}
                x_n {8 2 8 3 11 3 11 4}
                x   {14 2 14 3 17 3 17 4}
            }
            mcon {3 4  8 7  11 4  8 2  14 2  17 4}
            pins {Q {1 ncut 1 pcut} Q_N {19 ncut 19 pcut}}
        }
        xor2 {
            sites 16
            ports {A input A_N input B input B_N input VGND ground VNB ground VPB power VPWR power Q output Q_N output}
            strips {
                {n 2  tree  {n1 A_N x_n A n2 A_N x A n1 B VGND B_N n2} 0.595}
                {p 18 load  {x_n x VPWR x_n x}}
                {n 26 inv_n {Q x_n VGND x Q_N}}
                {p 26 inv_p {Q x_n VPWR x Q_N}}
            }
            pads {11 B 13 B_N 15 A_N 17 A 19 x 21 x_n 27 x_n 29 x}
            poly {
                A   {5 y0.465 5 y0.18 17 y0.18 17 pad}
                A   {9 y0.465 9 y0.18}
                A_N {3 y1.325 3 y1.93 15 y1.93 15 pad}
                A_N {7 y1.325 7 y1.93}
            }
            li {
                x_n {4 ncut 4 pcut 18 pcut}
                x   {8 ncut 8 channel 22 channel 22 pcut}
                x   {19 pad 19 channel}
                n2  {6 ncut 6 3}
                Q   {26 ncut 25 ncut 25 pcut 26 pcut}
                Q_N {30 ncut 31 ncut 31 pcut 30 pcut}
            }
            m1 {
                n1  {2 2 10 2}
                n2  {14 2 14 3 6 3}
                x_n {18 7 20 7 20 4 27 4}
                x   {22 7 22 6 29 6 29 4}
            }
            mcon {2 2  10 2  14 2  6 3  18 7  21 4  27 4  22 7  29 4}
            pins {Q {25 ncut 25 pcut} Q_N {31 ncut 31 pcut}}
        }
        ao21 {
            sites 12
            ports {A1 input A1_N input A2 input A2_N input B1 input B1_N input VGND ground VNB ground VPB power VPWR power Q output Q_N output}
            strips {
                {n 2  {inv_n tree_f tree_f}               {Q x_n VGND A1_N m_n B1_N x}}
                {n 12 {tree_f tree_t tree_t tree_t inv_n} {m_n A2_N VGND A2 m A1 x_n B1 VGND x Q_N}}
                {p 2  inv_p                               {Q x_n VPWR}}
                {p 8  load                                {x_n x VPWR x_n x}}
                {p 20 inv_p                               {VPWR x Q_N}}
            }
            li {
                Q   {2 ncut 1 ncut 1 pcut 2 pcut}
                Q_N {22 ncut 23 ncut 23 pcut 22 pcut}
                x   {8 ncut 8 y1.06 9 y1.06 9 pad}
                x   {9 pad 9 channel 21 channel 21 pad}
                x   {12 pcut 12 channel}
            }
            m1 {
                x_n {3 4 3 7 11 7 11 4}
                x_n {18 2 18 3 11 3 11 4}
                m_n {6 2 12 2}
            }
            mcon {3 4  8 7  11 4  18 2  6 2  12 2}
            pins {Q {1 ncut 1 pcut} Q_N {23 ncut 23 pcut}}
        }
        s2d {
            sites 11
            ports {A input VGND ground VNB ground VPB power VPWR power Q output Q_N output}
            strips {
                {n 2  inv_n          {Q x_n VGND}}
                {n 8  {tree in_tree} {x_n A VGND A a_n}}
                {n 16 {tree inv_n}   {x a_n VGND x Q_N}}
                {p 2  {inv_p load}   {Q x_n VPWR x x_n}}
                {p 10 {in_p load}    {a_n A VPWR x_n x}}
                {p 18 inv_p          {VPWR x Q_N}}
            }
            li {
                Q   {2 ncut 1 ncut 1 pcut 2 pcut}
                Q_N {20 ncut 21 ncut 21 pcut 20 pcut}
                A   {9 pad 11 pad}
                x_n {8 ncut 8 y1.06 7 y1.06 7 channel}
                x_n {3 pad 3 channel 7 channel}
                x_n {6 pcut 6 channel}
                x   {16 ncut 16 y1.06 15 y1.06 15 4}
                a_n {10 pcut 10 channel 17 channel 17 pad}
            }
            m1 {
                x_n {6 7 6 6 13 6 13 4}
                x   {5 4 5 3 15 3 15 7 14 7}
                x   {15 5 19 5 19 4}
                a_n {12 2 17 2 17 4}
            }
            mcon {6 7  13 4  5 4  15 4  14 7  19 4  12 2  17 4}
            pins {Q {1 ncut 1 pcut} Q_N {21 ncut 21 pcut}}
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
        fill {
            sites drive
            ports {VGND ground VPWR power}
            strips {}
            li {}
            m1 {}
            mcon {}
            pins {}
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
