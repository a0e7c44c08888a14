# ----------------------------------------------------------------------------
# bad_input.tcl  refused generator options write nothing
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]

harness::start bad_input

# ============================================================================
# Refused calls
# ============================================================================

# Each row: label, the value the message must name, arguments after -out.
set refused {
    "unknown type nand7"                 nand7    {nand7 -drive 1}
    "unknown option -colour"             -colour  {and2 -colour red}
    "drive 3"                            3        {and2 -drive 3}
    "drive 0"                            0        {and2 -drive 0}
    "drive x"                            x        {and2 -drive x}
    "grid {0.25 0.37}, Px off the site"  0.25     {and2 -grid {0.25 0.37}}
    "grid {0.48 0.37}, 2*Px past site"   0.48     {and2 -grid {0.48 0.37}}
    "grid {0.24 0.36}, Py off the row"   0.36     {and2 -grid {0.24 0.36}}
    "grid {0.24 0.185}, sub-lattice"     0.185    {and2 -grid {0.24 0.185} -offset 0.05}
    "offset 0.093 past the bound"        0.093    {and2 -offset 0.093}
    "offset -0.01"                       -0.01    {and2 -offset -0.01}
    "offset not a number"                half     {and2 -offset half}
    "option with no value"               -drive   {and2 -drive}
}

proc refused_case {label value arguments} {
    set out [harness::folder out]
    file mkdir $out
    set type [lindex $arguments 0]
    set options [lrange $arguments 1 end]
    set failed [catch {dcvs::cell $type -out $out {*}$options} message]
    set left [harness::entries $out]

    if {!$failed} {
        harness::report 0 $label "accepted, returned '$message'"
    } elseif {![string match "dcvs:*" $message]} {
        harness::report 0 $label "not a dcvs error: $message"
    } elseif {![harness::names $message $value]} {
        harness::report 0 $label "message does not name '$value': $message"
    } elseif {[llength $left] > 0} {
        harness::report 0 $label "left [join $left {, }]"
    } else {
        harness::report 1 $label
    }
    return $message
}

foreach {label value arguments} $refused {
    refused_case $label $value $arguments
}

# ============================================================================
# -grid auto with and without the pitch study's choice
# ============================================================================

set chosen ""
if {[info exists dcvs::grid_auto]} {
    set chosen $dcvs::grid_auto
    unset dcvs::grid_auto
}
set message [refused_case "grid auto before the study has chosen" auto {and2 -grid auto}]
harness::report [regexp -nocase {\m(yet|not available)\M} $message] "grid auto says it is not available yet" $message
if {$chosen eq ""} {
    harness::report 0 "the pitch study's choice is loaded" "no dcvs::grid_auto; tcl/dcvs/grid_auto.tcl is missing"
} else {
    set dcvs::grid_auto $chosen
    set out [harness::folder auto]
    if {[catch {dcvs::cell and2 -drive 1 -grid auto -out $out} name]} {
        harness::report 0 "grid auto builds dcvs_and2_1 on the chosen pair" $name
    } else {
        harness::report [file exists [file join $out gds $name.gds]] "grid auto builds dcvs_and2_1 on the chosen pair" $chosen
    }
}

# ============================================================================
# Tolerance just inside the bound
# ============================================================================

set out [harness::folder inside]
if {[catch {dcvs::cell and2 -drive 1 -offset 0.09 -out $out} name]} {
    harness::report 0 "offset 0.09 builds dcvs_and2_1" $name
} else {
    set missing {}
    foreach view {gds/dcvs_and2_1.gds mag/dcvs_and2_1.mag lef/dcvs_and2_1.lef} {
        if {![file exists [file join $out $view]]} { lappend missing $view }
    }
    if {$name ne "dcvs_and2_1"} {
        harness::report 0 "offset 0.09 builds dcvs_and2_1" "returned '$name'"
    } elseif {[llength $missing] > 0} {
        harness::report 0 "offset 0.09 builds dcvs_and2_1" "missing [join $missing {, }]"
    } else {
        harness::report 1 "offset 0.09 builds dcvs_and2_1"
    }
}

harness::finish
quit -noprompt
