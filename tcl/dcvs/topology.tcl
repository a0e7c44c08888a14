# ----------------------------------------------------------------------------
# topology.tcl  device strips and wiring of each cell type
# ----------------------------------------------------------------------------
# Columns count in steps of Px from the left edge; node columns are even and
# gate columns odd. A strip lists node, gate, node, ... nets; its devices
# share the diffusion of their common nodes. Its sizing role is one for the
# whole strip or one per device. Wiring points are {column level} where a
# level is a row number, a name from the row plan or y<um>. Gate pads sit on
# the pad row unless pad_levels gives a column another level.

namespace eval dcvs {
    # columns of fingers that drives 2 and 4 add beside each output pin
    variable fold_columns {2 4 4 8}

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
            fold {Q {left 1 li} Q_N {right 19 m1}}
            core {
                sites 14
                strips {
                    {n 2  {inv_n tree_t tree_t tree_t tree_t} {Q x_n VGND B m A x_n A m2 B VGND}}
                    {n 16 {tree_f tree_f tree_f tree_f inv_n} {VGND A_N x A_N VGND B_N x B_N VGND x Q_N}}
                    {p 2  inv_p                               {Q x_n VPWR}}
                    {p 12 load                                {x_n x VPWR x_n x}}
                    {p 24 inv_p                               {VPWR x Q_N}}
                }
                pads {3 x_n 5 B 7 A 11 B 13 x 15 x_n 17 A_N 21 B_N 25 x}
                poly {
                    A   {7 pad 9 pad}
                    A   {9 ncut 9 pad}
                    A_N {17 pad 19 pad}
                    A_N {19 ncut 19 pad}
                    B_N {21 pad 23 pad}
                    B_N {23 ncut 23 pad}
                }
                li {
                    Q   {2 ncut 1 ncut 1 pcut 2 pcut}
                    Q_N {26 ncut 27 ncut 27 pcut 26 pcut}
                    B   {5 pad 5 channel 11 channel 11 pad}
                    x   {13 pad 13 channel 25 channel 25 pad}
                    x   {16 pcut 16 channel}
                }
                m1 {
                    x_n {3 4 3 7 15 7 15 2 8 2}
                    x   {18 2 22 2 22 3 25 3 25 4}
                }
                mcon {3 4  12 7  15 4  8 2  18 2  22 2  25 4}
                pins {Q {1 ncut 1 pcut} Q_N {27 ncut 27 pcut}}
                fold {Q {left 1 li} Q_N {right 27 m1}}
                p_fingers {2 1 4 3}
            }
        }
        xor2 {
            sites 15
            ports {A input A_N input B input B_N input VGND ground VNB ground VPB power VPWR power Q output Q_N output}
            strips {
                {n 2  tree   {n1 B VGND B_N n2 A_N x A n1 A_N x_n A n2} 0.595}
                {p 2  pullup {n1 B VPWR B_N n2}}
                {p 16 load   {x x_n VPWR x x_n}}
                {n 24 inv_n  {Q_N x VGND x_n Q}}
                {p 24 inv_p  {Q_N x VPWR x_n Q}}
            }
            pads {3 B 5 B_N 15 A_N 17 x_n 19 x 21 A 25 x 27 x_n}
            poly {
                A   {9 y0.465 9 y0.18 21 y0.18 21 pad}
                A   {13 y0.465 13 y0.18}
                A_N {7 y1.325 7 y1.93 15 y1.93 15 pad}
                A_N {11 y1.325 11 y1.93}
            }
            li {
                n1  {2 ncut 2 y1.06 1 y1.06 1 pcut 2 pcut}
                n1  {10 ncut 10 5}
                x   {8 ncut 8 pcut 16 pcut}
                x_n {12 ncut 12 channel 20 channel 20 pcut}
                x_n {17 pad 17 channel}
                Q_N {24 ncut 23 ncut 23 pcut 24 pcut}
                Q   {28 ncut 29 ncut 29 pcut 28 pcut}
            }
            m1 {
                n1  {1 5 10 5}
                n2  {6 7 12 7 12 2}
                n2  {6 2 14 2}
                x   {16 7 18 7 18 4 19 4}
                x   {18 5 25 5 25 4}
                x_n {20 7 20 6 27 6 27 4}
            }
            mcon {1 5  10 5  6 7  6 2  14 2  16 7  19 4  25 4  20 7  27 4}
            pins {Q {29 ncut 29 pcut} Q_N {23 ncut 23 pcut}}
            fold {Q_N {left 23 li} Q {right 29 m1}}
            fold_columns {4 4}
        }
        ao21 {
            sites 16
            ports {A1 input A1_N input A2 input A2_N input B1 input B1_N input VGND ground VNB ground VPB power VPWR power Q output Q_N output}
            strips {
                {n 2  inv_n                     {Q x_n VGND}}
                {n 8  {tree_t tree_b tree_t}    {m A1 x_n B1 VGND A2 m}}
                {n 18 tree_f                    {m_n A1_N VGND A2_N m_n B1_N x}}
                {n 28 inv_n                     {VGND x Q_N}}
                {p 2  {inv_p load}              {Q x_n VPWR x x_n}}
                {p 10 pullup                    {VPWR B1 u_t A2 m}}
                {p 18 pullup                    {VPWR A1_N u_f A2_N m_n}}
                {p 26 {load inv_p}              {x x_n VPWR x Q_N}}
            }
            li {
                Q   {2 ncut 1 ncut 1 pcut 2 pcut}
                Q_N {30 ncut 31 ncut 31 pcut 30 pcut}
                m   {8 ncut 8 y1.06 7 y1.06 7 channel 15 channel 15 y1.06 14 y1.06 14 ncut}
                m   {14 pcut 14 channel}
                m_n {18 ncut 18 y1.06 17 y1.06 17 channel 22 channel 22 pcut}
                x   {24 ncut 24 y1.06 25 y1.06 25 channel 29 channel 29 pad}
                x   {26 pcut 26 channel}
            }
            m1 {
                x_n {10 2 10 3 3 3 3 4}
                x_n {3 4 3 7 27 7 27 4}
                m_n {18 2 22 2}
                x   {5 4 5 5 25 5 25 4}
            }
            mcon {10 2  3 4  6 7  27 4  18 2  22 2  5 4  25 4}
            pins {Q {1 ncut 1 pcut} Q_N {31 ncut 31 pcut}}
            fold {Q {left 1 li} Q_N {right 31 m1}}
            core {
                sites 28
                strips {
                    {n 2  inv_n                                {Q x_n VGND}}
                    {n 8  tree_t                               {m A1 x_n A1 m}}
                    {n 16 {tree_t tree_t tree_b tree_b}        {VGND A2 m A2 VGND B1 x_n B1 VGND}}
                    {n 32 tree_f                               {VGND A1_N m_n A1_N VGND A2_N m_n A2_N VGND}}
                    {n 44 tree_f                               {x B1_N m_n B1_N x}}
                    {n 52 inv_n                                {VGND x Q_N}}
                    {p 2  inv_p                                {Q x_n VPWR}}
                    {p 18 pullup                               {m A2 u_t B1 VPWR}}
                    {p 26 load                                 {x_n x VPWR x_n x}}
                    {p 34 pullup                               {VPWR A1_N u_f A2_N m_n}}
                    {p 52 inv_p                                {VPWR x Q_N}}
                }
                pads {3 x_n 9 A1 19 A2 21 B1 27 x 29 x_n 35 A1_N 37 A2_N 45 B1_N 53 x}
                poly {
                    A1   {9 pad 11 pad}
                    A1   {11 ncut 11 pad}
                    A2   {17 pad 19 pad}
                    A2   {17 ncut 17 pad}
                    B1   {21 pad 23 pad}
                    B1   {23 ncut 23 pad}
                    A1_N {33 pad 35 pad}
                    A1_N {33 ncut 33 pad}
                    A2_N {37 pad 39 pad}
                    A2_N {39 ncut 39 pad}
                    B1_N {45 pad 47 pad}
                    B1_N {47 ncut 47 pad}
                }
                li {
                    Q   {2 ncut 1 ncut 1 pcut 2 pcut}
                    Q_N {54 ncut 55 ncut 55 pcut 54 pcut}
                    m   {8 ncut 8 y1.06 7 y1.06 7 channel 13 channel 18 channel 18 pcut}
                    m   {12 ncut 12 y1.06 13 y1.06 13 channel}
                    x   {30 pcut 30 channel 27 channel 27 pad}
                    x   {30 channel 31 channel 31 pad}
                    m_n {38 pcut 38 channel 39 channel 39 pad}
                    x   {44 ncut 44 y1.06 43 y1.06 43 pad}
                    x   {48 ncut 48 y1.06 49 y1.06 49 channel 53 channel 53 pad}
                }
                m1 {
                    x_n {3 4 3 3 10 3 22 3 25 3 25 7 26 7}
                    x_n {10 2 10 3}
                    x_n {22 2 22 3}
                    x_n {25 6 29 6 29 4}
                    m   {12 2 18 2}
                    m_n {34 2 38 2 46 2}
                    m_n {39 4 39 3 38 3 38 2}
                    x   {31 4 31 5 43 5 49 5 49 4}
                    x   {43 4 43 5}
                }
                mcon {3 4  10 2  22 2  26 7  29 4  12 2  18 2  34 2  38 2  46 2  39 4  31 4  43 4  49 4}
                pins {Q {1 ncut 1 pcut} Q_N {55 ncut 55 pcut}}
                fold {Q {left 1 m1} Q_N {right 55 m1}}
                p_fingers {4 3}
            }
        }
        maj3 {
            sites 16
            ports {A input A_N input B input B_N input C input C_N input VGND ground VNB ground VPB power VPWR power Q output Q_N output}
            strips {
                {n 2  {inv_n tree_t tree_t tree_t tree_t tree_t} {Q x_n VGND C m2 B x_n A m1 B VGND C m1}}
                {n 18 {tree_f tree_f tree_f tree_f tree_f inv_n} {m1_n C_N VGND B_N m1_n A_N x B_N m2_n C_N VGND x Q_N}}
                {p 2  inv_p                                      {Q x_n VPWR}}
                {p 14 load                                       {x_n x VPWR x_n x}}
                {p 28 inv_p                                      {VPWR x Q_N}}
            }
            poly {
                C   {5 pad 5 y1.93 13 y1.93 13 pad}
                C_N {19 pad 19 y1.93 27 y1.93 27 pad}
            }
            li {
                Q   {2 ncut 1 ncut 1 pcut 2 pcut}
                Q_N {30 ncut 31 ncut 31 pcut 30 pcut}
                B   {7 pad 7 channel 11 channel 11 pad}
                B_N {21 pad 21 channel 25 channel 25 pad}
                x   {15 pad 15 channel 18 channel 18 pcut}
            }
            m1 {
                x_n  {8 2 8 3 3 3 3 4}
                x_n  {3 4 3 7 17 7 17 4}
                m1   {10 2 14 2}
                m1_n {18 2 22 2}
                x    {15 4 15 3 29 3 29 4}
                x    {24 2 24 3}
            }
            mcon {8 2  3 4  14 7  17 4  10 2  14 2  18 2  22 2  15 4  24 2  29 4}
            pins {Q {1 ncut 1 pcut} Q_N {31 ncut 31 pcut}}
            fold {Q {left 1 m1} Q_N {right 31 m1}}
            core {
                sites 32
                strips {
                    {n 2  {inv_n tree_t tree_t tree_t tree_t}     {Q x_n VGND C m2a B x_n B m2b C VGND}}
                    {n 16 tree_t                                  {m1a C VGND B m1a A x_n A m1b B VGND C m1b}}
                    {n 36 tree_f                                  {m1_na C_N VGND B_N m1_na A_N x A_N m1_nb B_N VGND C_N m1_nb}}
                    {n 52 {tree_f tree_f tree_f tree_f inv_n}     {VGND C_N m2_na B_N x B_N m2_nb C_N VGND x Q_N}}
                    {p 2  inv_p                                   {Q x_n VPWR}}
                    {p 28 load                                    {x_n x VPWR x_n x x_n VPWR x x_n}}
                    {p 60 inv_p                                   {VPWR x Q_N}}
                }
                pads {3 x_n 5 C 9 B 11 C 17 C 19 B 21 A 25 B 27 C 29 x 31 x_n 35 x
                      37 C_N 39 B_N 41 A_N 45 B_N 47 C_N 53 C_N 55 B_N 59 C_N 61 x}
                poly {
                    B    {7 pad 9 pad}
                    B    {7 ncut 7 pad}
                    A    {21 pad 23 pad}
                    A    {23 ncut 23 pad}
                    C    {5 pad 5 y1.93 27 y1.93 27 pad}
                    C    {11 pad 11 y1.93}
                    C    {17 pad 17 y1.93}
                    x_n  {31 pad 33 pad}
                    x_n  {33 pad 33 pcut}
                    A_N  {41 pad 43 pad}
                    A_N  {43 ncut 43 pad}
                    B_N  {55 pad 57 pad}
                    B_N  {57 ncut 57 pad}
                    C_N  {37 pad 37 y1.93 59 y1.93 59 pad}
                    C_N  {47 pad 47 y1.93}
                    C_N  {53 pad 53 y1.93}
                }
                li {
                    Q    {2 ncut 1 ncut 1 pcut 2 pcut}
                    Q_N  {62 ncut 63 ncut 63 pcut 62 pcut}
                    B    {9 pad 9 channel 25 channel 25 pad}
                    B    {19 pad 19 channel}
                    B_N  {39 pad 39 channel 55 channel 55 pad}
                    B_N  {45 pad 45 channel}
                    x    {29 pad 29 channel 35 channel 35 pad}
                    x    {32 pcut 32 channel}
                }
                m1 {
                    x_n   {3 4 3 3 31 3 31 7}
                    x_n   {8 2 8 3}
                    x_n   {22 2 22 3}
                    x_n   {28 7 36 7}
                    m1a   {16 2 20 2}
                    m1b   {24 2 28 2}
                    m1_na {36 2 40 2}
                    m1_nb {44 2 48 2}
                    x     {35 4 35 3 61 3 61 4}
                    x     {42 2 42 3}
                    x     {56 2 56 3}
                }
                mcon {3 4  8 2  22 2  28 7  36 7  31 4  16 2  20 2  24 2  28 2
                      36 2  40 2  44 2  48 2  61 4  42 2  56 2  35 4}
                pins {Q {1 ncut 1 pcut} Q_N {63 ncut 63 pcut}}
                fold {Q {left 1 m1} Q_N {right 63 m1}}
                p_fingers {2 1 4 3}
            }
        }
        s2d {
            sites 14
            ports {A input VGND ground VNB ground VPB power VPWR power Q output Q_N output}
            strips {
                {n 2  {inv_n tree}    {Q x_n VGND a_d x_n}}
                {n 11 pass_n          {a_d VPWR A}}
                {n 16 {in_tree tree}  {a_n A VGND a_n x}}
                {n 24 inv_n           {VGND x Q_N}}
                {p 2  inv_p           {Q x_n VPWR}}
                {p 7  pass_p          {a_d VGND A}}
                {p 14 {load in_p}     {x_n x VPWR A a_n}}
                {p 22 {load inv_p}    {x x_n VPWR x Q_N}}
            }
            pad_levels {8 1 12 8}
            li {
                Q   {2 ncut 1 ncut 1 pcut 2 pcut}
                Q_N {26 ncut 27 ncut 27 pcut 26 pcut}
                a_d {7 pcut 7 channel 5 channel 5 pad 11 pad 11 ncut}
                A   {9 pcut 9 channel 17 channel 17 pad}
                A   {13 ncut 13 channel}
                a_n {18 pcut 19 pcut 19 pad}
                x   {20 ncut 20 y1.06 21 y1.06 21 channel 25 channel 25 pad}
                x   {22 pcut 22 channel}
            }
            m1 {
                x_n {3 4 3 3 7 3 7 6 23 6 23 4}
                x_n {6 3 6 2}
                x_n {14 6 14 7}
                x   {15 4 15 5 21 5 21 4}
                a_n {16 2 16 3 19 3 19 4}
            }
            mcon {3 4  6 2  14 7  23 4  15 4  21 4  16 2  19 4}
            pins {Q {1 ncut 1 pcut} Q_N {27 ncut 27 pcut}}
            fold {Q {left 1 m1} Q_N {right 27 m1}}
            core {
                sites 18
                strips {
                    {n 2  {inv_n tree tree}             {Q x_n VGND a_d x_n a_d VGND}}
                    {n 13 pass_n                        {a_d VPWR A}}
                    {n 18 in_tree                       {VGND A a_n}}
                    {n 24 tree                          {VGND a_n x a_n VGND}}
                    {n 32 inv_n                         {VGND x Q_N}}
                    {p 2  inv_p                         {Q x_n VPWR}}
                    {p 9  pass_p                        {a_d VGND A}}
                    {p 16 {in_p in_p load load}         {VPWR A a_n A VPWR x x_n x VPWR}}
                    {p 28 {load load inv_p}             {VPWR x_n x x_n VPWR x Q_N}}
                }
                pads {3 x_n 5 a_d 7 a_d 10 VGND 14 VPWR 17 A 23 x 25 a_n 31 x_n 33 x}
                pad_levels {10 1 14 8}
                poly {
                    A   {17 pad 19 pad}
                    A   {19 ncut 19 pcut}
                    x   {21 pad 23 pad}
                    x   {21 pad 21 pcut}
                    a_n {25 pad 27 pad}
                    a_n {27 ncut 27 pad}
                    x_n {29 pad 31 pad}
                    x_n {29 pad 29 pcut}
                }
                li {
                    Q   {2 ncut 1 ncut 1 pcut 2 pcut}
                    Q_N {34 ncut 35 ncut 35 pcut 34 pcut}
                    a_d {9 pcut 9 channel 5 channel 5 pad 13 pad 13 ncut}
                    A   {11 pcut 11 channel 15 channel 15 ncut}
                    A   {15 pad 17 pad}
                    a_n {18 pcut 18 channel 25 channel 25 pad}
                    a_n {20 ncut 20 channel}
                    x   {30 pcut 30 channel 33 channel 33 pad}
                }
                m1 {
                    x_n {3 4 3 3 8 3 8 6 31 6 31 4}
                    x_n {6 2 6 3}
                    x_n {22 7 22 6}
                    x   {23 4 23 3 33 3 33 4}
                    x   {26 2 26 3}
                }
                mcon {3 4  6 2  22 7  31 4  23 4  26 2  33 4}
                pins {Q {1 ncut 1 pcut} Q_N {35 ncut 35 pcut}}
                fold {Q {left 1 m1} Q_N {right 35 m1}}
            }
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

# Pads {column net ...} of a plan: those it names, else one on every gate
# column of its strips, in the order of the strips
proc dcvs::plan_pads {plan} {
    if {[dict exists $plan pads]} {
        return [dict get $plan pads]
    }
    set pads {}
    foreach strip [dict get $plan strips] {
        lassign $strip kind col0 roles sequence
        for {set k 1} {$k < [llength $sequence]} {incr k 2} {
            if {![dict exists $pads [expr {$col0 + $k}]]} {
                dict set pads [expr {$col0 + $k}] [lindex $sequence $k]
            }
        }
    }
    return $pads
}

# Level of the gate pad on a column of a plan
proc dcvs::pad_level {plan column} {
    if {[dict exists $plan pad_levels $column]} {
        return [dict get $plan pad_levels $column]
    }
    return pad
}

# Plan of a cell type at a drive. Drives 2 and 4 take the type's core plan,
# where it has one, whose trees, loads and pull-ups carry parallel fingers,
# and fold each output inverter into 3 and 5 fingers (see dcvs::fold).
proc dcvs::plan {type {drive 1}} {
    variable topology
    variable fold_columns
    if {![dict exists $topology $type]} {
        error "dcvs: unknown cell type '$type' (known: [join [dict keys $topology] {, }])"
    }
    set plan [dict get $topology $type]
    if {[dict exists $plan core]} {
        set core [dict get $plan core]
        set plan [dict remove $plan core]
        if {$drive != 1} {
            set plan [dict merge [dict remove $plan pads pad_levels poly] $core]
        }
    }
    if {![dict exists $plan fold] || $drive == 1} {
        return $plan
    }
    # a plan may fold a drive into fewer, wider fingers
    set columns $fold_columns
    if {[dict exists $plan fold_columns]} {
        set columns [dict merge $columns [dict get $plan fold_columns]]
        dict unset plan fold_columns
    }
    if {![dict exists $columns $drive]} {
        error "dcvs: $type has no fold for drive '$drive'"
    }
    set delta [dict get $columns $drive]
    set folds [dict get $plan fold]
    dict unset plan fold
    set p_pairs [expr {$delta / 4}]
    if {[dict exists $plan p_fingers $drive]} {
        set p_pairs [expr {([dict get $plan p_fingers $drive] - 1) / 2}]
        if {$p_pairs < 0 || $p_pairs > $delta / 4 || [dict get $plan p_fingers $drive] % 2 != 1} {
            error "dcvs: $type at drive $drive cannot fold its inverter pfets into [dict get $plan p_fingers $drive] fingers"
        }
    }
    if {[dict exists $plan p_fingers]} { dict unset plan p_fingers }
    # the left fold first, so that the right pin is found where it moved to
    set moved 0
    dict for {net how} $folds {
        lassign $how side pin join
        if {$side eq "left"} {
            set plan [fold $plan $net left $pin $join $delta $p_pairs]
            set moved $delta
        }
    }
    dict for {net how} $folds {
        lassign $how side pin join
        if {$side eq "right"} {
            set plan [fold $plan $net right [expr {$pin + $moved}] $join $delta $p_pairs]
        }
    }
    dict set plan sites [expr {[dict get $plan sites] + [dict size $folds] * $delta / 2}]
    return $plan
}

# ============================================================================
# Folded output inverters
# ============================================================================
# An output inverter sits at a cell edge as node out, gate g, node supply,
# with its output pin column just outside the node. A fold adds delta
# columns of fingers on the pin side: g supply g out, repeated, so that out
# stays the outermost node and every finger shares its diffusion. The
# fingers' gates join by a poly bar on the pad row under one pad. The inner
# output nodes join the pin in one of two ways:
#   li   every inner output node runs up in li1 on its own column to a
#        channel run to the pin, so no gate column beside one may hold a
#        pad: the pad keeps its column, now the outermost gate column, and
#        the net to the pad must reach it in met1 from that column.
#   m1   the pad keeps its place beside the drive 1 output node, and every
#        inner output node, with li1 over its cut only, joins the pin
#        through mcons on the cut rows and met1 along them.

# Column map of a fold: every column of the drive 1 plan to its new column.
proc dcvs::fold_map {side pin join delta column} {
    if {$side eq "left"} {
        set keep [expr {$join eq "li" ? $pin + 2 : $pin + 1}]
        return [expr {$column <= $keep ? $column : $column + $delta}]
    }
    return [expr {$column >= $pin - 1 ? $column + $delta : $column}]
}

proc dcvs::fold_points {points side pin join delta} {
    set out {}
    foreach {column level} $points {
        lappend out [fold_map $side $pin $join $delta $column] $level
    }
    return $out
}

proc dcvs::fold {plan net side pin join delta {p_pairs ""}} {
    if {$p_pairs eq ""} { set p_pairs [expr {$delta / 4}] }
    if {$side ni {left right} || $join ni {li m1} || ($side eq "right" && $join ne "m1")} {
        error "dcvs: fold of $net is '$side $join'; a left fold joins by li or m1, a right one by m1"
    }
    if {$delta % 4 != 0} {
        error "dcvs: fold of $net by $delta columns is not a whole number of finger pairs"
    }
    set map [list fold_map $side $pin $join $delta]
    # the output node and the pad's gate column of the drive 1 plan
    if {$side eq "left"} {
        set node [expr {$pin + 1}]
        set pad [expr {$pin + 2}]
    } else {
        set node [expr {$pin - 1}]
        set pad [expr {$pin - 2}]
    }

    set pads [plan_pads $plan]
    if {![dict exists $pads $pad]} {
        error "dcvs: fold of $net finds no pad on column $pad"
    }
    set gate [dict get $pads $pad]

    # strips: the inverter strips take the fingers, the others move
    set strips {}
    set folded 0
    foreach strip [dict get $plan strips] {
        lassign $strip kind col0 roles sequence bottom
        set count [expr {([llength $sequence] - 1) / 2}]
        if {[llength $roles] == 1} { set roles [lrepeat $count $roles] }
        set last [expr {$col0 + [llength $sequence] - 1}]
        set pairs [expr {$kind eq "p" ? $p_pairs : $delta / 4}]
        if {$side eq "left" && $col0 == $node && [lindex $sequence 0] eq $net} {
            set supply [lindex $sequence 2]
            set extra {}
            for {set k 0} {$k < $pairs} {incr k} { lappend extra $net $gate $supply $gate }
            set sequence [concat $extra $sequence]
            set roles [concat [lrepeat [expr {2 * $pairs}] [lindex $roles 0]] $roles]
            set col0 [expr {$col0 + $delta - 4 * $pairs}]
            incr folded
        } elseif {$side eq "right" && $last == $node && [lindex $sequence end] eq $net} {
            set supply [lindex $sequence end-2]
            set extra {}
            for {set k 0} {$k < $pairs} {incr k} { lappend extra $gate $supply $gate $net }
            set sequence [concat $sequence $extra]
            set roles [concat $roles [lrepeat [expr {2 * $pairs}] [lindex $roles end]]]
            incr folded
        } else {
            set col0 [{*}$map $col0]
        }
        lappend strips [list $kind $col0 $roles $sequence {*}[lrange $strip 4 end]]
    }
    if {$folded != 2} {
        error "dcvs: fold of $net finds $folded inverter strips at column $node, not an n and a p one"
    }
    dict set plan strips $strips

    # pads, wiring and pins move with their columns
    set moved {}
    dict for {column name} $pads { dict set moved [{*}$map $column] $name }
    dict set plan pads $moved
    if {[dict exists $plan pad_levels]} {
        set moved {}
        dict for {column name} [dict get $plan pad_levels] { dict set moved [{*}$map $column] $name }
        dict set plan pad_levels $moved
    }
    foreach key {li m1 poly} {
        if {![dict exists $plan $key]} continue
        set paths {}
        foreach {name points} [dict get $plan $key] {
            lappend paths $name [fold_points $points $side $pin $join $delta]
        }
        dict set plan $key $paths
    }
    dict set plan mcon [fold_points [dict get $plan mcon] $side $pin $join $delta]
    set pins {}
    dict for {name points} [dict get $plan pins] {
        dict set pins $name [fold_points $points $side $pin $join $delta]
    }
    dict set plan pins $pins

    # the poly bar over the fingers' gate columns and the pad's, which span
    # delta columns from the pad's column of the drive 1 plan
    set bar_pad [{*}$map $pad]
    dict lappend plan poly $gate [list $pad pad [expr {$pad + $delta}] pad]
    if {$side eq "left"} {
        set p_first [expr {$pad + $delta - 4 * $p_pairs}]
        set p_last [expr {$pad + $delta}]
    } else {
        set p_first $pad
        set p_last [expr {$pad + 4 * $p_pairs}]
    }
    for {set column $pad} {$column <= $pad + $delta} {incr column 2} {
        if {$column != $bar_pad} {
            set top [expr {$column >= $p_first && $column <= $p_last ? "pcut" : "pad"}]
            dict lappend plan poly $gate [list $column ncut $column $top]
        }
    }

    # inner output nodes to the pin; with fewer pfet fingers than nfet
    # fingers, the p nodes are those next to the drive 1 inverter
    if {$side eq "left"} {
        set inner {}
        set p_nodes {}
        for {set column [expr {$node + 4}]} {$column <= $node + $delta} {incr column 4} {
            lappend inner $column
            if {$column >= $node + $delta - 4 * $p_pairs} { lappend p_nodes $column }
        }
        set outer_pin $pin
    } else {
        set inner {}
        set p_nodes {}
        for {set column $node} {$column < $node + $delta} {incr column 4} {
            lappend inner $column
            if {$column <= $node + 4 * $p_pairs} { lappend p_nodes $column }
        }
        set outer_pin [expr {$pin + $delta}]
    }
    if {$join eq "li"} {
        foreach column $inner {
            set top [expr {$column in $p_nodes ? "pcut" : "channel"}]
            dict lappend plan li $net [list $column ncut $column $top]
        }
        dict lappend plan li $net [list $outer_pin channel [lindex $inner end] channel]
    } else {
        set far [expr {$side eq "left" ? [lindex $inner end] : [lindex $inner 0]}]
        foreach level {ncut pcut} columns [list $inner $p_nodes] {
            foreach column [concat $columns $outer_pin] {
                dict lappend plan mcon $column $level
            }
            dict lappend plan m1 $net [list $outer_pin $level $far $level]
        }
    }
    return $plan
}
