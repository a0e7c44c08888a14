# ----------------------------------------------------------------------------
# compare.tcl  central cells against sky130_fd_sc_hd at the bench point
# ----------------------------------------------------------------------------
# tclsh char/compare.tcl ?BEFORE? writes doc/compare.rst and the datasheets
# in doc/cells/ from one run of the balance bench at tt and ss, on netlists
# from signoff extract for both libraries. BEFORE names a commit whose cells
# are built, extracted and run beside the present ones.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {cells balance liberty_balance} {
    source [file join $root char $part.tcl]
}

namespace eval compare {
    variable types {
        and2 {kit and2 function "Q = A & B"}
        xor2 {kit xor2 function "Q = A ^ B"}
        ao21 {kit a21o function "Q = (A1 & A2) | B1"}
        maj3 {kit maj3 function "Q = (A & B) | (A & C) | (B & C)"}
        s2d  {kit ""   function "Q = A, Q_N = !A"}
    }
    variable drives {1 2 4}
    variable corners {tt {tt 1.80 25} ss {ss 1.60 100}}
    variable kit_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
}

proc compare::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc compare::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Area in um2 of a macro in a LEF file
proc compare::area {path macro} {
    set text [read_file $path]
    set at [string first "MACRO $macro\n" $text]
    if {$at < 0} { error "compare: no MACRO $macro in $path" }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [string range $text $at end] -> width height]} {
        error "compare: MACRO $macro of $path has no SIZE"
    }
    return [expr {$width * $height}]
}

proc compare::cell {type drive} { return dcvs_${type}_$drive }

proc compare::kit {type drive} {
    set kit [dict get $compare::types $type kit]
    if {$kit eq ""} { return "" }
    return sky130_fd_sc_hd__${kit}_$drive
}

# Input pin capacitances in fF of a cell in a Liberty file: {pin C ...}
proc compare::pin_caps {lib cell} {
    set text [read_file $lib]
    set at [string first "cell (\"$cell\")" $text]
    if {$at < 0} { error "compare: no cell $cell in $lib" }
    set end [string first "\n    cell (" $text [expr {$at + 1}]]
    if {$end < 0} { set end [string length $text] }
    set body [string range $text $at $end]
    set caps {}
    foreach {- pin cap} [regexp -all -inline {pin \("(\w+)"\) \{\s*direction : "input" ;\s*capacitance : ([0-9.]+) ;} $body] {
        lappend caps $pin [expr {$cap * 1000.0}]
    }
    return $caps
}

# ============================================================================
# Runs
# ============================================================================

# Netlists of the cells of another commit, built and extracted in a work
# tree of their own, each subcircuit renamed to CELL__before. Cells that
# the commit has no schematic of are left out, and the netlists of those
# built come back as {cell path ...}.
proc compare::before_netlists {commit cells} {
    set tree [file join $::root build compare before]
    catch {exec git -C $::root worktree remove --force $tree}
    file delete -force $tree
    exec git -C $::root worktree add --detach $tree $commit >& [file join $::root build compare.before.log]
    set cells [lmap cell $cells { expr {[file exists [file join $tree cells $cell.cdl]] ? $cell : [continue]} }]
    if {[llength $cells] == 0} { error "compare: commit $commit has none of the cells compared" }
    exec make -C $tree -j[exec nproc] CELLS=$cells cells >>& [file join $::root build compare.before.log]
    exec sh -c "cd '$tree' && signoff extract signoff/dcvs.toml $cells" >>& [file join $::root build compare.before.log]
    set netlists {}
    foreach cell $cells {
        set text [read_file [file join $tree build extracted $cell.spice]]
        if {![regsub -nocase "(\\.subckt\\s+)$cell\\y" $text "\\1${cell}__before" text]} {
            error "compare: no .subckt $cell in the netlist of commit $commit"
        }
        set path [file join $::root build compare netlists ${cell}__before.spice]
        write_file $path $text
        lappend netlists $cell $path
    }
    return $netlists
}

# label -> {figure value} of one corner's run over entries {cell subckt label}
proc compare::run {corner entries netlists} {
    variable corners
    lassign [dict get $corners $corner] process vdd temp
    set header [list ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process" \
        ".param vdd=$vdd" ".temp $temp"]
    foreach netlist $netlists { lappend header ".include $netlist" }
    set folder [file join $::root build compare $corner]
    file mkdir $folder
    set deck [file join $folder bench.sp]
    write_file $deck [char::balance_deck $entries $header 1]
    char::ngspice $deck $deck.log
    set values [dict create]
    foreach line [split [read_file $deck.log] "\n"] {
        if {[regexp {^(\w+?)_(skew_pct|skew_ps|skew_signed_pct|risefall_pct|tplh_ps|tphl_ps|energy_fj) = ([-+0-9.eE]+)$} $line -> label figure value]} {
            dict set values $label $figure $value
        }
    }
    foreach entry $entries {
        if {![dict exists $values [lindex $entry 2]]} {
            error "compare: the $corner run printed nothing for [lindex $entry 2]; see $deck.log"
        }
    }
    return $values
}

proc compare::number {values label figure {format %.1f}} {
    if {![dict exists $values $label $figure]} { return "none" }
    return [format $format [dict get $values $label $figure]]
}

# ============================================================================
# Main
# ============================================================================

set before [lindex $argv 0]
set ours {}
set kits {}
dict for {type description} $compare::types {
    foreach drive $compare::drives {
        lappend ours [compare::cell $type $drive]
        set kit [compare::kit $type $drive]
        if {$kit ne ""} { lappend kits $kit }
    }
}
file mkdir [file join $root build compare]
exec sh -c "cd $root && signoff extract signoff/dcvs.toml $ours $kits" >& [file join $root build compare.extract.log]
set netlists [lmap cell [concat $ours $kits] { file join $root build extracted $cell.spice }]
set entries [lmap cell [concat $ours $kits] { list $cell $cell $cell }]
set before_areas [dict create]
if {$before ne ""} {
    dict for {cell netlist} [compare::before_netlists $before $ours] {
        lappend netlists $netlist
        lappend entries [list $cell ${cell}__before ${cell}__before __before]
        dict set before_areas $cell [compare::area [file join $root build compare before build lef $cell.lef] $cell]
    }
}
set results [dict create]
foreach corner {tt ss} {
    dict set results $corner [compare::run $corner $entries $netlists]
}
set lib [file join $root lib oscascodegrid__tt_025C_1v80.lib]
set libraries [list tt $lib ss [file join $root lib oscascodegrid__ss_100C_1v60.lib]]
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set run "``make compare`` on commit $commit"
set against [expr {$before eq "" ? "" : ", with the cells of commit $before beside them as before"}]

# comparison report
set lines [list ".." \
    "   ----------------------------------------------------------------------------" \
    "   compare.rst  central cells against sky130_fd_sc_hd, written by char/compare.tcl" \
    "   ----------------------------------------------------------------------------" "" \
    "==================================" "Comparison with sky130_fd_sc_hd" "==================================" "" \
    ".. sectnum::" "   :suffix: ." "" "Standard point" "==============" "" \
    "Each cell and the nearest kit cell were simulated at the standard point of" \
    "the balance bench: inputs ramped in 0.1 ns (60 ps from 20 % to 80 % of" \
    "VDD), complement rails switching at the same instant, and 5 fF per unit of" \
    "drive on every output. Both sides are netlists from ``signoff extract``." \
    "Delays are the slowest over the sensitising events, and the energy is the" \
    "supply energy per event with the load's charge, averaged over the events." \
    "The fan-out skew is that of the same cell whose outputs drive the input" \
    "pair of a fan-out cell instead of the loads (char/cells.tcl names the pair)." \
    "The figures below are from $run$against. Kit areas are at the kit's" \
    "2.72 um row height, and the kit cells have one output, so no skew." ""]
foreach corner {tt ss} {
    lassign [dict get $compare::corners $corner] process vdd temp
    set values [dict get $results $corner]
    set title "Corner $corner ($vdd V, $temp C)"
    lappend lines $title [string repeat = [string length $title]] "" \
        "The figures at $corner are listed below." "" \
        ".. list-table::" "   :header-rows: 1" "" \
        "   * - Cell" "     - Area (um²)" "     - tpLH (ps)" "     - tpHL (ps)" "     - Skew (%)" \
        "     - Fan-out skew (%)" "     - Rise/fall (%)" "     - Energy (fJ)"
    dict for {type description} $compare::types {
        foreach drive $compare::drives {
            set cell [compare::cell $type $drive]
            set kit [compare::kit $type $drive]
            set rows [list $cell $cell [compare::area [file join $root lef $cell.lef] $cell]]
            if {[dict exists $before_areas $cell]} { lappend rows "$cell, before" ${cell}__before [dict get $before_areas $cell] }
            if {$kit ne ""} { lappend rows $kit $kit [compare::area $compare::kit_lef $kit] }
            foreach {name label area} $rows {
                lappend lines "   * - $name" "     - [format %.2f $area]" \
                    "     - [compare::number $values $label tplh_ps]" "     - [compare::number $values $label tphl_ps]" \
                    "     - [compare::number $values $label skew_pct]" "     - [compare::number $values ${label}_fanout skew_pct]" \
                    "     - [compare::number $values $label risefall_pct]" "     - [compare::number $values $label energy_fj]"
            }
        }
    }
    lappend lines ""
}
compare::write_file [file join $root doc compare.rst] [join $lines "\n"]

# datasheets, one for each type with its three drives
dict for {type description} $compare::types {
    set function [dict get $description function]
    set first [compare::cell $type 1]
    set info [char::cell $first]
    set title "dcvs_$type datasheet"
    set lines [list ".." \
        "   ----------------------------------------------------------------------------" \
        "   $type.rst  datasheet of dcvs_$type, written by char/compare.tcl" \
        "   ----------------------------------------------------------------------------" "" \
        [string repeat = [string length $title]] $title [string repeat = [string length $title]] "" \
        ".. sectnum::" "   :suffix: ." "" "Function" "========" "" \
        "dcvs_$type is a dual-rail DCVSL cell with $function, in drives 1, 2 and 4." \
        "The ports are listed below." "" ".. list-table::" "   :header-rows: 1" "" \
        "   * - Port" "     - Direction" "     - Use"]
    foreach port [dict get $info ports] {
        set direction input
        set use signal
        if {$port in [dict get $info outputs]} { set direction output }
        if {$port in {VPWR VGND VPB VNB}} { set direction inout; set use [expr {$port in {VPWR VPB} ? "power" : "ground"}] }
        lappend lines "   * - $port" "     - $direction" "     - $use"
    }
    lappend lines "" "The areas and the input capacitances at tt, from the committed Liberty" \
        "file, are listed below. The two rails of each input pair are side by side." "" \
        ".. list-table::" "   :header-rows: 1" "" "   * - Cell" "     - Area (um²)"
    foreach {input complement} [dict get $info inputs] {
        lappend lines "     - $input (fF)"
        if {$complement ne ""} { lappend lines "     - $complement (fF)" }
    }
    foreach drive $compare::drives {
        set cell [compare::cell $type $drive]
        set caps [compare::pin_caps $lib $cell]
        lappend lines "   * - $cell" "     - [format %.2f [compare::area [file join $root lef $cell.lef] $cell]]"
        foreach {input complement} [dict get $info inputs] {
            foreach rail [list $input $complement] {
                if {$rail eq ""} continue
                lappend lines "     - [format %.2f [dict get $caps $rail]]"
            }
        }
    }
    lappend lines "" "Balance and energy" "==================" "" \
        "The figures below are from $run$against, at the standard point of the" \
        "balance bench (0.1 ns input ramp, 5 fF per output and unit of drive), on" \
        "the extracted netlists, and the fan-out skew with the outputs on the input" \
        "pair of a fan-out cell. [expr {[compare::kit $type 1] eq "" ? "No kit cell converts a single rail to two." : "The nearest kit cell is given beside each drive at the same load."}]" ""
    foreach drive $compare::drives {
        set cell [compare::cell $type $drive]
        set kit [compare::kit $type $drive]
        set columns [list $cell $cell]
        if {[dict exists $before_areas $cell]} { lappend columns "$cell before" ${cell}__before }
        if {$kit ne ""} { lappend columns $kit $kit }
        lappend lines "The figures of $cell are listed below." "" ".. list-table::" "   :header-rows: 1" "" "   * - Figure"
        foreach {name label} $columns {
            foreach corner {tt ss} { lappend lines "     - $name $corner" }
        }
        foreach {figure text} {tplh_ps "tpLH, slowest (ps)" tphl_ps "tpHL, slowest (ps)" skew_pct "Q to Q_N skew (%)" \
                               skew_ps "Q to Q_N skew (ps)" fanout "Fan-out skew (%)" risefall_pct "Rise/fall mismatch (%)" \
                               energy_fj "Energy per event (fJ)"} {
            lappend lines "   * - $text"
            foreach {name label} $columns {
                foreach corner {tt ss} {
                    set values [dict get $results $corner]
                    if {$figure eq "fanout"} {
                        lappend lines "     - [compare::number $values ${label}_fanout skew_pct]"
                    } else {
                        lappend lines "     - [compare::number $values $label $figure]"
                    }
                }
            }
        }
        lappend lines ""
    }
    lappend lines "The limits are 10 % of skew and 15 % of rise/fall mismatch at both corners," \
        "at the standard point." ""

    lappend lines "Balance across the load range" "=============================" "" \
        "Each drive's tables span 1 fF to ten times its standard load, so that a" \
        "lightly loaded cell of any drive stays inside them. The figures below are" \
        "read from the committed Liberty files. Skew is \\|delay(Q) - delay(Q_N)\\| over their mean for" \
        "one input event, and rise/fall mismatch is \\|tpLH - tpHL\\| over their mean for" \
        "one arc, each the worst over the cell's arcs. Where the Liberty file merges" \
        "side states into one arc, each output takes its slowest side state, so a" \
        "figure at the standard point can differ from the balance bench." ""
    foreach drive $compare::drives {
        lappend lines {*}[liberty_balance::section [compare::cell $type $drive] $drive $libraries]
    }
    compare::write_file [file join $root doc cells $type.rst] [join $lines "\n"]
}
puts "compare: wrote doc/compare.rst and [dict size $compare::types] datasheets ($run$against)"
