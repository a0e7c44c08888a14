# ----------------------------------------------------------------------------
# adder.tcl  structural netlist of the dual-rail 4-bit adder and GT
# ----------------------------------------------------------------------------
# tclsh block/adder.tcl OUT_FOLDER writes OUT/adder4.v and OUT/pairs.vh, the
# complement checks of every cell's input pairs for the testbench. It
# refuses to write a netlist that leaves out a row cell of the library.

set root [file dirname [file dirname [file normalize [info script]]]]
# the cells' input pairs come from their descriptions for characterisation
source [file join $root char cells.tcl]

namespace eval adder {
    variable instances {}
    # cells the flow places itself
    variable placed_by_flow {dcvs_tap_1 dcvs_fill_1 dcvs_fill_2 dcvs_fill_4}
}

proc adder::add {cell name connections} {
    variable instances
    lappend instances [list $cell $name $connections]
}

# The row cells that signoff/dcvs.toml lists in [library]
proc adder::listed_cells {path} {
    if {![file readable $path]} { error "adder: cannot read $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {\[library\][^\[]*?\ncells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "adder: $path has no cells list in \[library\]"
    }
    set cells [regexp -all -inline {"([^"]+)"} $list]
    return [lmap {whole cell} $cells { set cell }]
}

# Row cells of listed that the netlist leaves out
proc adder::missing {listed} {
    variable instances
    variable placed_by_flow
    set used [lsort -unique [lmap instance $instances { lindex $instance 0 }]]
    set left {}
    foreach cell $listed {
        if {$cell ni $used && $cell ni $placed_by_flow} { lappend left $cell }
    }
    return $left
}

# Internal nets keep apart from the port names in any case (ra, not a),
# because the layout netlists of LVS are case-blind.
# Every central cell and dcvs_maj3 come in drives 1, 2 and 4: a cell of
# bit i takes the drive of column i of its row below, so that each drive
# appears at least once. The input converters drive three gates each, the
# propagate cells two, the sums only the block's outputs.
proc adder::build {} {
    variable instances
    set instances {}
    set drives {
        s2d  {2 4 1 2}
        and2 {1 2 4 1}
        xor2 {2 4 1 2}
        sum  {1 1 2 4}
        ao21 {4 2 1 2}
        maj3 {1 2 4 1}
    }
    add dcvs_conb_1 u_tie {HI c_n[0] LO c[0]}
    for {set i 0} {$i < 4} {incr i} {
        set d [dict map {kind row} $drives { lindex $row $i }]
        add dcvs_s2d_[dict get $d s2d] u_sa$i [list A A\[$i\] Q ra\[$i\] Q_N ra_n\[$i\]]
        add dcvs_s2d_[dict get $d s2d] u_sb$i [list A B\[$i\] Q rb\[$i\] Q_N rb_n\[$i\]]
        add dcvs_and2_[dict get $d and2] u_g$i [list A ra\[$i\] A_N ra_n\[$i\] B rb\[$i\] B_N rb_n\[$i\] Q g\[$i\] Q_N g_n\[$i\]]
        add dcvs_xor2_[dict get $d xor2] u_p$i [list A ra\[$i\] A_N ra_n\[$i\] B rb\[$i\] B_N rb_n\[$i\] Q p\[$i\] Q_N p_n\[$i\]]
        add dcvs_xor2_[dict get $d sum] u_s$i [list A p\[$i\] A_N p_n\[$i\] B c\[$i\] B_N c_n\[$i\] Q S\[$i\] Q_N S_N\[$i\]]
        set next [expr {$i + 1}]
        add dcvs_ao21_[dict get $d ao21] u_c$i [list A1 p\[$i\] A1_N p_n\[$i\] A2 c\[$i\] A2_N c_n\[$i\] B1 g\[$i\] B1_N g_n\[$i\] Q c\[$next\] Q_N c_n\[$next\]]
    }

    # GT as the carry out of A + !B + 0
    # B's rails enter exchanged, so the inversion costs no cell. The chain
    # carry takes input A, the top of its stacks next to the internal node,
    # because it arrives last. The chain starts from the adder's tied
    # carry-in.
    for {set i 0} {$i < 4} {incr i} {
        set drive [lindex [dict get $drives maj3] $i]
        set next [expr {$i + 1}]
        if {$i == 0} {
            set carry {c[0]}
            set carry_n {c_n[0]}
        } else {
            set carry cmp\[$i\]
            set carry_n cmp_n\[$i\]
        }
        add dcvs_maj3_$drive u_gt$i [list A $carry A_N $carry_n B rb_n\[$i\] B_N rb\[$i\] C ra\[$i\] C_N ra_n\[$i\] Q cmp\[$next\] Q_N cmp_n\[$next\]]
    }
}

# Cells of the netlist with input pairs that char/cells.tcl does not
# describe, so that pairs.vh cannot check them
proc adder::unpaired {} {
    variable instances
    set left {}
    foreach cell [lsort -unique [lmap instance $instances { lindex $instance 0 }]] {
        if {$cell eq "dcvs_conb_1" || [dict exists $char::cells $cell]} continue
        lappend left $cell
    }
    return $left
}

proc adder::verilog {} {
    variable instances
    set lines [list "// adder4.v  dual-rail 4-bit ripple adder and GT flag, written by block/adder.tcl" \
        "module adder4 (A, B, S, S_N, CO, CO_N, GT, GT_N);" \
        "    input  \[3:0\] A, B;" "    output \[3:0\] S, S_N;" "    output CO, CO_N, GT, GT_N;" \
        "    wire \[3:0\] ra, ra_n, rb, rb_n, g, g_n, p, p_n;" "    wire \[4:0\] c, c_n;" \
        "    wire \[4:1\] cmp, cmp_n;"]
    foreach instance $instances {
        lassign $instance cell name connections
        set ports [join [lmap {port net} $connections { string cat ".$port\($net\)" }] ", "]
        lappend lines "    $cell $name ($ports);"
    }
    lappend lines "    assign CO = c\[4\];" "    assign CO_N = c_n\[4\];" \
        "    assign GT = cmp\[4\];" "    assign GT_N = cmp_n\[4\];" "endmodule"
    return [join $lines "\n"]
}

# Checks, for the testbench, that each input pair of every cell holds
# complementary levels
proc adder::pair_checks {} {
    variable instances
    set lines [list "// pairs.vh  complement checks of every input pair, written by block/adder.tcl"]
    foreach instance $instances {
        lassign $instance cell name
        if {![dict exists $char::cells $cell]} continue
        foreach {true complement} [dict get [char::cell $cell] inputs] {
            if {$complement eq ""} continue
            lappend lines "if (dut.$name.$true !== ~dut.$name.$complement) begin errors = errors + 1; \$display(\"pair $name.$true/$complement not complementary at A=%0d B=%0d\", a_in, b_in); end"
        }
    }
    return [join $lines "\n"]
}

proc adder::write {out listed} {
    build
    set left [missing $listed]
    if {[llength $left] > 0} {
        error "adder: the netlist leaves out listed row cells: [join $left {, }]"
    }
    file mkdir $out
    foreach {name text} [list adder4.v [verilog] pairs.vh [pair_checks]] {
        set channel [open [file join $out $name] w]
        puts $channel $text
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh block/adder.tcl OUT_FOLDER"
        exit 2
    }
    if {[catch {adder::write [lindex $argv 0] [adder::listed_cells [file join $root signoff dcvs.toml]]} message]} {
        puts stderr $message
        exit 1
    }
    puts "adder: wrote [lindex $argv 0]/adder4.v with [llength $adder::instances] cells"
    set unpaired [adder::unpaired]
    if {[llength $unpaired] > 0} {
        puts "adder: no input pairs in char/cells.tcl for [join $unpaired {, }], so pairs.vh does not check them"
    }
}
