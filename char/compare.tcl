# ----------------------------------------------------------------------------
# compare.tcl  central cells against sky130_fd_sc_hd at the bench point
# ----------------------------------------------------------------------------
# tclsh char/compare.tcl writes doc/compare.rst and the datasheets in
# doc/cells/ from one run of the balance bench's standard point at tt and
# ss, on netlists from signoff extract for both libraries.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {cells balance} {
    source [file join $root char $part.tcl]
}

namespace eval compare {
    variable pairs {
        and2 {dcvs_and2_1 sky130_fd_sc_hd__and2_1 "Q = A & B"}
        xor2 {dcvs_xor2_1 sky130_fd_sc_hd__xor2_1 "Q = A ^ B"}
        ao21 {dcvs_ao21_1 sky130_fd_sc_hd__a21o_1 "Q = (A1 & A2) | B1"}
        s2d  {dcvs_s2d_1  ""                      "Q = A, Q_N = !A"}
    }
    variable corners {tt {tt 1.80 25} ss {ss 1.60 100}}
    variable figures {tplh_ps tphl_ps skew_pct risefall_pct energy_fj}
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

# label -> {figure value} of one corner's run
proc compare::run {corner cells} {
    variable corners
    lassign [dict get $corners $corner] process vdd temp
    set header [list ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process" \
        ".param vdd=$vdd" ".temp $temp"]
    foreach cell $cells {
        set netlist [file join $::root build extracted $cell.spice]
        if {![file readable $netlist]} { error "compare: no netlist $netlist" }
        lappend header ".include $netlist"
    }
    set folder [file join $::root build compare]
    file mkdir $folder
    set deck [file join $folder $corner.sp]
    write_file $deck [char::balance_deck $cells $header]
    char::ngspice $deck $deck.log
    set values [dict create]
    foreach line [split [read_file $deck.log] "\n"] {
        if {[regexp {^(\w+?)_(skew_pct|skew_ps|skew_signed_pct|risefall_pct|tplh_ps|tphl_ps|energy_fj) = ([-+0-9.eE]+)$} $line -> label figure value]} {
            dict set values $label $figure $value
        }
    }
    foreach cell $cells {
        if {![dict exists $values $cell]} { error "compare: the $corner run printed nothing for $cell; see $deck.log" }
    }
    return $values
}

proc compare::number {values cell figure {format %.1f}} {
    if {![dict exists $values $cell $figure]} { return "none" }
    return [format $format [dict get $values $cell $figure]]
}

# ============================================================================
# Main
# ============================================================================

set ours {}
set kits {}
dict for {type pair} $compare::pairs {
    lassign $pair cell kit
    lappend ours $cell
    if {$kit ne ""} { lappend kits $kit }
}
exec sh -c "cd $root && signoff extract signoff/dcvs.toml $ours $kits" >& [file join $root build compare.extract.log]
set results [dict create]
foreach corner {tt ss} {
    dict set results $corner [compare::run $corner [concat $ours $kits]]
}
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set run "``make compare`` on commit $commit"
set kit_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]

# comparison report
set lines [list ".." \
    "   ----------------------------------------------------------------------------" \
    "   compare.rst  central cells against sky130_fd_sc_hd, written by char/compare.tcl" \
    "   ----------------------------------------------------------------------------" "" \
    "==================================" "Comparison with sky130_fd_sc_hd" "==================================" "" \
    ".. sectnum::" "   :suffix: ." "" "Standard point" "==============" "" \
    "Each cell and the nearest kit cell were simulated at the standard point of" \
    "the balance bench: inputs ramped in 0.1 ns (60 ps from 20 % to 80 % of" \
    "VDD), complement rails switching at the same instant, and 5 fF on every" \
    "output. Both sides are netlists from ``signoff extract``. Delays are the" \
    "slowest over the sensitising events, and the energy is the supply energy" \
    "per event with the load's charge, averaged over the events. The figures" \
    "below are from $run. Kit areas are at the kit's 2.72 um row height." ""]
foreach corner {tt ss} {
    lassign [dict get $compare::corners $corner] process vdd temp
    set values [dict get $results $corner]
    lappend lines "Corner $corner ($vdd V, $temp C)" [string repeat = [string length "Corner $corner ($vdd V, $temp C)"]] "" \
        "The figures at $corner are listed below." "" \
        ".. list-table::" "   :header-rows: 1" "" \
        "   * - Cell" "     - Area (um²)" "     - tpLH (ps)" "     - tpHL (ps)" "     - Skew (%)" \
        "     - Rise/fall (%)" "     - Energy (fJ)"
    dict for {type pair} $compare::pairs {
        lassign $pair cell kit
        foreach name [list $cell $kit] lef [list [file join $root lef $cell.lef] $kit_lef] {
            if {$name eq ""} continue
            lappend lines "   * - $name" "     - [format %.2f [compare::area $lef $name]]" \
                "     - [compare::number $values $name tplh_ps]" "     - [compare::number $values $name tphl_ps]" \
                "     - [compare::number $values $name skew_pct]" "     - [compare::number $values $name risefall_pct]" \
                "     - [compare::number $values $name energy_fj]"
        }
    }
    lappend lines ""
}
compare::write_file [file join $root doc compare.rst] [join $lines "\n"]

# datasheets
dict for {type pair} $compare::pairs {
    lassign $pair cell kit function
    set info [char::cell $cell]
    set title "$cell datasheet"
    set lines [list ".." \
        "   ----------------------------------------------------------------------------" \
        "   $type.rst  datasheet of $cell, written by char/compare.tcl" \
        "   ----------------------------------------------------------------------------" "" \
        [string repeat = [string length $title]] $title [string repeat = [string length $title]] "" \
        ".. sectnum::" "   :suffix: ." "" "Function" "========" "" \
        "$cell is a dual-rail DCVSL cell of drive 1 with $function. Its" \
        "area is [format %.2f [compare::area [file join $root lef $cell.lef] $cell]] um²." "" \
        "The ports are listed below." "" ".. list-table::" "   :header-rows: 1" "" \
        "   * - Port" "     - Direction" "     - Use"]
    foreach port [dict get $info ports] {
        set direction input
        set use signal
        if {$port in [dict get $info outputs]} { set direction output }
        if {$port in {VPWR VGND VPB VNB}} { set direction inout; set use [expr {$port in {VPWR VPB} ? "power" : "ground"}] }
        lappend lines "   * - $port" "     - $direction" "     - $use"
    }
    lappend lines "" "Balance and energy" "==================" "" \
        "The figures below are from $run, at the standard point of the balance" \
        "bench (0.1 ns input ramp, 5 fF per output), on the extracted netlist." \
        [expr {$kit eq "" ? "No kit cell converts a single rail to two." : "The kit cell $kit is given beside it at the same point."}] "" \
        ".. list-table::" "   :header-rows: 1" "" "   * - Figure" "     - tt" "     - ss"
    if {$kit ne ""} { lappend lines "     - $kit tt" "     - $kit ss" }
    foreach {figure text} {tplh_ps "tpLH, slowest (ps)" tphl_ps "tpHL, slowest (ps)" skew_pct "Q to Q_N skew (%)" \
                           skew_ps "Q to Q_N skew (ps)" risefall_pct "Rise/fall mismatch (%)" energy_fj "Energy per event (fJ)"} {
        lappend lines "   * - $text"
        foreach corner {tt ss} { lappend lines "     - [compare::number [dict get $results $corner] $cell $figure]" }
        if {$kit ne ""} {
            foreach corner {tt ss} { lappend lines "     - [compare::number [dict get $results $corner] $kit $figure]" }
        }
    }
    lappend lines "" "The limits are 10 % of skew and 15 % of rise/fall mismatch at both corners." ""
    compare::write_file [file join $root doc cells $type.rst] [join $lines "\n"]
}
puts "compare: wrote doc/compare.rst and [dict size $compare::pairs] datasheets ($run)"
