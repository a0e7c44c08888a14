# ----------------------------------------------------------------------------
# prompt.tcl  generator calls as typed at the Magic prompt
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]
set scratch [harness::start prompt]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Lines typed at the prompt of a Magic started as the README starts it,
# from a copy of the project; returns what Magic printed.
proc at_prompt {copy lines} {
    set input [file join $copy prompt.txt]
    set channel [open $input w]
    puts $channel [join [concat $lines [list "quit -noprompt"]] "\n"]
    close $channel
    catch {exec sh -c "cd '$copy' && timeout 280 magic -dnull -noconsole -rcfile '$::rcfile' gen.tcl < prompt.txt > prompt.log 2>&1"}
    return [read_text [file join $copy prompt.log]]
}

proc project_copy {name} {
    set copy [harness::folder $name]
    file mkdir $copy
    exec rsync -a --exclude build --exclude .git $harness::root/ $copy/
    return $copy
}

# ============================================================================
# Gridded and free builds of one cell into one folder
# ============================================================================

set out [harness::folder apart]
set made [catch {
    dcvs::cell xor2 -drive 4 -grid off -out $out
    dcvs::cell xor2 -drive 4 -out $out
} message]
set gridded [file join $out gds dcvs_xor2_4.gds]
set free [file join $out free gds dcvs_xor2_4.gds]
if {$made} {
    harness::report 0 "gridded and free dcvs_xor2_4 built into one folder" $message
} elseif {![file exists $gridded] || ![file exists $free]} {
    harness::report 0 "gridded and free dcvs_xor2_4 kept apart" "gds/ [file exists $gridded], free/gds/ [file exists $free]"
} else {
    harness::report [expr {[read_text $gridded] ne [read_text $free]}] "gridded and free dcvs_xor2_4 kept apart" \
        "[file size $gridded] and [file size $free] bytes"
}

# ============================================================================
# The pitch study of a cell just drawn
# ============================================================================

set copy [project_copy study]
set log [at_prompt $copy {
    {dcvs::cell ao21 -drive 2 -grid {auto} -offset 0.05 -out build/}
    {dcvs::pitchstats build/*.mag $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds}
}]
set chosen [read_text [file join $copy tcl dcvs grid_auto.tcl]]
harness::report [expr {[regexp {from .*dcvs_ao21_2\.gds} $chosen] && [regexp {grid_auto \{0\.24 0\.37\}} $chosen]}] \
    "pitch study of build/*.mag after dcvs::cell, as typed" \
    [string trim [lindex [regexp -inline -line {^# generated .*$} $chosen] 0]]

set log [at_prompt $copy {{dcvs::pitchstats build/*.gdsx}}]
harness::report [regexp {no file or folder build/\*\.gdsx} $log] "pitch study of a pattern that matches nothing refused" \
    [lindex [split [string trim $log] "\n"] end]

# ============================================================================
# The library call on a small set
# ============================================================================

set copy [project_copy library]
set small {dcvs_s2d_1 dcvs_s2d_2 dcvs_s2d_4 dcvs_conb_1 dcvs_tap_1 dcvs_fill_1}
set lines {}
foreach line [split [read_text [file join $copy cells library.tcl]] "\n"] {
    if {[regexp {^\s+(dcvs_\w+)\s} $line -> name] && $name ni $small} continue
    lappend lines $line
}
set channel [open [file join $copy cells library.tcl] w]
puts $channel [join $lines "\n"]
close $channel
set log [at_prompt $copy {{dcvs::library -drives {1 2 4} -corners {tt ss}}}]
set missing {}
foreach name $small {
    foreach path [list gds/$name.gds free/gds/$name.gds] {
        if {![file exists [file join $copy build $path]]} { lappend missing $path }
    }
}
foreach name {dcvs_s2d_1 dcvs_s2d_2 dcvs_s2d_4 dcvs_conb_1} {
    if {![file exists [file join $copy build extracted $name.spice]]} { lappend missing extracted/$name.spice }
}
foreach lib {oscascodegrid__tt_025C_1v80 oscascodegrid__ss_100C_1v60} {
    set path [file join $copy build lib $lib.lib]
    if {![file exists $path]} { lappend missing lib/$lib.lib; continue }
    set cells [regexp -all -inline {cell \("(dcvs_\w+)"\)} [read_text $path]]
    foreach name {dcvs_s2d_1 dcvs_s2d_2 dcvs_s2d_4} {
        if {[lsearch -exact $cells $name] < 0} { lappend missing "$name in $lib" }
    }
}
harness::report [expr {[llength $missing] == 0}] "dcvs::library -drives {1 2 4} -corners {tt ss} on six cells, as typed" \
    [expr {[llength $missing] == 0 ? "built, extracted and characterised" : "missing [join $missing {, }]"}]

# ============================================================================
# Bad drives and corners
# ============================================================================

foreach {case arguments value} {
    "drive 3"   {-drives {1 3}}   3
    "corner ff" {-corners {tt ff}} ff
    "no drive"  {-drives {}}       drive
} {
    set folder [harness::folder bad]
    if {[catch {dcvs::library {*}$arguments -out $folder} message]} {
        harness::report [expr {[harness::names $message $value] && ![file exists $folder]}] \
            "library call with $case refused, nothing written" $message
    } else {
        harness::report 0 "library call with $case refused, nothing written" "built"
    }
}

harness::finish
