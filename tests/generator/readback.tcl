# ----------------------------------------------------------------------------
# readback.tcl  GDS read-back, cut grid findings and pitch limits
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]

set scratch [harness::start readback]

# ============================================================================
# Settings
# ============================================================================

set px         0.24
set py         0.37
set tolerance  0.05
set home       {0.48 0.74}
set placement  0.0005
set techfile   [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]

dcvs::grid::set_grid $px $py $tolerance

#   layer  GDS key
set keys {
    licon  66/44
    mcon   67/44
}

#   cut type    layer  paint under it
set cut_types {
    ndcontact  {licon  ndiffusion}
    polycont   {licon  poly}
    mcon       {mcon   {}}
}

# ============================================================================
# Layouts
# ============================================================================

# Writes a fresh cell holding one cut of the given type at each point.
proc write_cuts {name type points} {
    global scratch cut_types
    harness::fresh_cell $name

    set under [lindex [dict get $cut_types $type] 1]
    if {$under ne ""} {
        foreach {x y} $points {
            dcvs::paint_um $under [expr {$x - 0.2}] [expr {$y - 0.2}] \
                [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    foreach {x y} $points {
        dcvs::cut_um $type $x $y
    }

    set path [file join $scratch $name.gds]
    gds write $path
    return $path
}

# Empty when the layer holds one cut centred on each point and no other.
proc misplacement {rects key points} {
    global placement
    set centres {}
    set shown {}
    foreach {x1 y1 x2 y2} [dcvs::gds::dict_get $rects $key] {
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        lappend centres [list $cx $cy]
        lappend shown [format "(%.4f, %.4f)" $cx $cy]
    }
    set asked [expr {[llength $points] / 2}]
    if {[llength $centres] != $asked} {
        return "Magic wrote [llength $centres] cuts on $key, asked for $asked: [join $shown {, }]"
    }
    foreach {x y} $points {
        set hits 0
        foreach centre $centres {
            lassign $centre cx cy
            if {abs($cx - $x) <= $placement && abs($cy - $y) <= $placement} { incr hits }
        }
        if {$hits != 1} {
            return [format "Magic wrote no cut at (%.3f, %.3f) on %s: %s" $x $y $key [join $shown {, }]]
        }
    }
    return ""
}

proc summary {findings} {
    if {[llength $findings] == 0} { return "no finding" }
    return [join $findings {; }]
}

# The same rectangles with one layer's list in the opposite order
proc reversed {rects key} {
    set flipped {}
    foreach {x1 y1 x2 y2} [dcvs::gds::dict_get $rects $key] {
        set flipped [linsert $flipped 0 $x1 $y1 $x2 $y2]
    }
    dict set rects $key $flipped
    return $rects
}

# ============================================================================
# Offset tolerance
# ============================================================================

# Limits are 0.012 um in x and 0.0185 um in y on the default grid.
#   type        dx      dy      findings
set offsets {
    ndcontact   0.010   0       0
    ndcontact  -0.010   0       0
    ndcontact   0.015   0       1
    ndcontact  -0.015   0       1
    ndcontact   0       0.015   0
    ndcontact   0      -0.015   0
    ndcontact   0       0.020   1
    ndcontact   0      -0.020   1
    polycont    0.010   0       0
    polycont    0.015   0       1
    mcon        0.010   0       0
    mcon       -0.010   0       0
    mcon        0.015   0       1
    mcon       -0.015   0       1
    mcon        0       0.015   0
    mcon        0      -0.015   0
    mcon        0       0.020   1
    mcon        0      -0.020   1
}

set index 0
foreach {type dx dy expected} $offsets {
    incr index
    set layer [lindex [dict get $cut_types $type] 0]
    set key [dict get $keys $layer]
    lassign $home x y
    set x [expr {$x + $dx}]
    set y [expr {$y + $dy}]
    set axis [expr {$dx != 0 ? "x" : "y"}]
    set amount [format %+.3f [expr {$dx != 0 ? $dx : $dy}]]
    set label "$type $amount um off in $axis [expr {$expected ? "past" : "inside"}] tolerance"

    if {[catch {write_cuts offset$index $type [list $x $y]} path]} {
        harness::report 0 $label $path
        continue
    }
    set rects [dcvs::gds::read_rects $path]
    set wrong [misplacement $rects $key [list $x $y]]
    if {$wrong ne ""} {
        harness::report 0 $label $wrong
        continue
    }

    set findings [dcvs::gds::check_cell $path {} 1]
    if {$expected} {
        set ok [expr {[llength $findings] == 1 && [string match "$layer at *off grid*" [lindex $findings 0]]}]
    } else {
        set ok [expr {[llength $findings] == 0}]
    }
    harness::report $ok $label [summary $findings]
}

# ============================================================================
# Nearest-neighbour points
# ============================================================================

# Magic writes a layer's tiles in its own order whatever the painting order,
# so every layout is also checked with its cut list reversed.
#    label                 type       first        second       findings
set pairs {
    "licon x neighbours"   ndcontact  {0.48 0.74}  {0.72 0.74}  1
    "licon y neighbours"   ndcontact  {0.48 0.74}  {0.48 1.11}  1
    "licon diagonal"       ndcontact  {0.48 0.74}  {0.72 1.11}  0
    "mcon x neighbours"    mcon       {0.48 0.74}  {0.72 0.74}  1
    "mcon y neighbours"    mcon       {0.48 0.74}  {0.48 1.11}  1
    "mcon diagonal"        mcon       {0.48 0.74}  {0.72 1.11}  0
}

set index 0
foreach {label type first second expected} $pairs {
    set layer [lindex [dict get $cut_types $type] 0]
    set key [dict get $keys $layer]
    foreach order [list [concat $first $second] [concat $second $first]] {
        incr index
        set case [format "%s, (%.2f, %.2f) painted first" $label {*}[lrange $order 0 1]]

        if {[catch {write_cuts pair$index $type $order} path]} {
            harness::report 0 $case $path
            continue
        }
        set rects [dcvs::gds::read_rects $path]
        set wrong [misplacement $rects $key $order]
        if {$wrong ne ""} {
            harness::report 0 $case $wrong
            continue
        }

        set ok 1
        set details {}
        foreach {listing view} [list file $rects reversed [reversed $rects $key]] {
            set findings [dcvs::gds::grid_findings $view $key $layer]
            set neighbours [lsearch -all -inline -glob $findings "*neighbouring grid points*"]
            if {[llength $findings] != $expected || [llength $neighbours] != $expected} {
                set ok 0
            }
            lappend details "$listing order: [summary $findings]"
        }
        harness::report $ok $case [join $details {, }]
    }
}

# ============================================================================
# Gate widths
# ============================================================================

# and2 as draw_plan leaves it, in a fresh cell
harness::fresh_cell rbw
set and2_gds [file join $scratch rbw.gds]
set failed [catch {
    lassign [dcvs::draw_plan and2 1 1] cell_width devices
    gds write $and2_gds
} failure]

if {$failed} {
    harness::report 0 "and2 as drawn gives no finding" $failure
} elseif {[llength $devices] == 0} {
    harness::report 0 "and2 as drawn gives no finding" "draw_plan returned no devices"
} else {
    set findings [dcvs::gds::check_cell $and2_gds $devices 1]
    harness::report [expr {[llength $findings] == 0}] "and2 as drawn gives no finding" \
        "[llength $devices] devices, [summary $findings]"

    #   change  findings
    set changes {
        +0.002  0
        -0.002  0
        +0.003  1
        -0.003  1
        +0.050  1
    }
    set device [lindex $devices 0]
    set name [lindex $device 0]
    set drawn [lindex $device 6]
    foreach {change expected} $changes {
        set asked [expr {$drawn + $change}]
        set label [format "%s requested %.3f um over %.3f um drawn" $name $asked $drawn]
        set altered [lreplace $devices 0 0 [lreplace $device 6 6 $asked]]
        set findings [dcvs::gds::check_cell $and2_gds $altered 1]
        set message [format "device %s: drawn width %.3f um, requested %.3f um" $name $drawn $asked]
        if {$expected} {
            set ok [expr {$findings eq [list $message]}]
        } else {
            set ok [expr {[llength $findings] == 0}]
        }
        harness::report $ok $label [summary $findings]
    }
}

# ============================================================================
# Gate nets
# ============================================================================

# Findings that match a pattern
proc matching {findings pattern} {
    return [lsearch -all -inline -glob $findings $pattern]
}

# records of the drawn and2 whose gate net disagrees with the drawing, the
# load strip's two gates each way round
#   device  recorded  drawn
set swaps {
    P3.0    x_n       x
    P3.1    x         x_n
}

if {!$failed && [llength $devices] > 0} {
    foreach {name recorded drawn} $swaps {
        set label "$name recorded with gate $recorded over a drawn $drawn gate"
        set index [lsearch -index 0 $devices $name]
        if {$index < 0} {
            harness::report 0 $label "draw_plan returned no device $name"
            continue
        }
        set device [lindex $devices $index]
        set column [lindex $device 2]
        set altered [lreplace $devices $index $index [lreplace $device 3 3 $recorded]]
        set findings [dcvs::gds::check_cell $and2_gds $altered 1]
        set wanted "device $name at column $column: gate net $recorded in the plan, but its poly joins $drawn (*"
        harness::report [expr {[llength [matching $findings $wanted]] == 1}] $label [summary $findings]
    }

    # a gate record on a node column, and one whose extent holds no node cut
    set index [lsearch -index 0 $devices N0.1]
    set device [lindex $devices $index]
    lassign $device name kind column gate left right w lo hi
    set moved [lreplace $device 2 2 [expr {$column - 1}]]
    set findings [dcvs::gds::check_cell $and2_gds [lreplace $devices $index $index $moved] 1]
    harness::report [expr {[llength [matching $findings "device N0.1 at column [expr {$column - 1}]: no poly at its gate*"]] == 1}] \
        "N0.1 recorded on node column [expr {$column - 1}] has no gate poly" [summary $findings]

    # the poly end past the diffusion holds the gate but no cut
    set raised [lreplace $device 7 8 [expr {$hi + 0.01}] [expr {$hi + 0.12}]]
    set findings [dcvs::gds::check_cell $and2_gds [lreplace $devices $index $index $raised] 1]
    set missing [matching $findings "device N0.1: no diffusion cut on its * node at column *"]
    harness::report [expr {[llength $missing] == 2}] "N0.1 recorded above its diffusion finds no node cut" \
        [summary $findings]
}

# and2 drawn again, with li1 or poly changed before it is written. Every
# layout gets a cell of its own, because a cell written to GDS is never
# drawn again (see tests/generator/free.tcl).
proc changed_and2 {name change} {
    global scratch
    harness::fresh_cell $name
    lassign [dcvs::draw_plan and2 1 1] width devices
    set device [lsearch -inline -index 0 $devices N0.1]
    set x [dcvs::grid::x [lindex $device 2]]
    set pad [dcvs::level pad]
    set hi [lindex $device 8]
    set half [expr {$dcvs::li_width / 2.0}]
    set rail [expr {$dcvs::rail_width / 2.0}]
    set pad_lo [expr {$pad - $dcvs::cut / 2.0 - $dcvs::licon_poly_end}]
    switch -- $change {
        rail    { dcvs::paint_um locali [expr {$x - $half}] $rail [expr {$x + $half}] $pad }
        gap     { dcvs::paint_um locali [expr {$x - $half}] [expr {$rail + 0.005}] [expr {$x + $half}] $pad }
        cut     { dcvs::erase_um poly [expr {$x - 0.1}] [expr {$hi + 0.03}] [expr {$x + 0.1}] [expr {$pad_lo + 0.02}] }
    }
    set path [file join $scratch $name.gds]
    gds write $path
    return [list $path $devices]
}

# N0.1 is the B gate of the n tree at column 5, alone on its column.
#   cell     change  label                                                    findings
set changes {
    rbrail   rail    "B gate pad run in li1 onto the VGND rail"               {
        "device N0.1 at column 5: gate net B in the plan, but its poly joins VGND (*"
        "nets B and VGND are joined: *"
    }
    rbgap    gap     "B gate pad run in li1 to 0.005 um short of the VGND rail" {}
    rbcut    cut     "B gate poly cut from its pad"                           {
        "device N0.1 at column 5: its poly reaches no node or pin of its gate net B"
    }
}

foreach {cell change label patterns} $changes {
    if {[catch {changed_and2 $cell $change} made]} {
        harness::report 0 $label $made
        continue
    }
    lassign $made path drawn
    set findings [dcvs::gds::check_cell $path $drawn 1]
    set ok [expr {[llength $findings] == [llength $patterns]}]
    foreach pattern $patterns {
        if {[llength [matching $findings $pattern]] != 1} { set ok 0 }
    }
    harness::report $ok $label [summary $findings]
}

# ============================================================================
# Load strip swapped in the plan
# ============================================================================

# The gates of the and2 load strip exchanged in the topology, with its
# wiring left as it was: the build must stop at the read-back and write no
# GDS. Each build has a name of its own (drives 1, 2 and 4). Drives 2 and 4
# draw the core plan, whose load strip is swapped alike, and whose pads on
# the load gates are swapped with it, so that only the read-back can see
# that the wiring still joins each gate to the other net.
set saved [dict get $dcvs::topology and2]
set strips [dict get $saved strips]
set load [lsearch -index 2 $strips load]
set swapped [lreplace $strips $load $load {p 8 load {x_n x_n VPWR x x}}]
set core_strips [dict get $saved core strips]
set core_load [lsearch -index 2 $core_strips load]
set core_swapped [lreplace $core_strips $core_load $core_load \
    [list p [lindex $core_strips $core_load 1] load {x_n x_n VPWR x x}]]
set core_pads [dict get $saved core pads]
set gate [expr {[lindex $core_strips $core_load 1] + 1}]
set core_swapped_pads [dict replace $core_pads $gate [dict get $core_pads [expr {$gate + 2}]] \
    [expr {$gate + 2}] [dict get $core_pads $gate]]

#   drive  grid         plan     outcome
set builds {
    2      off          as-is    built
    1      {0.24 0.37}  swapped  refused
    4      off          swapped  refused
}

foreach {drive grid plan outcome} $builds {
    set out [harness::folder build$drive]
    set name dcvs_and2_$drive
    set label "$name [expr {$grid eq "off" ? "free" : "gridded"}] with the load strip $plan is $outcome"
    dict set dcvs::topology and2 strips [expr {$plan eq "swapped" ? $swapped : $strips}]
    dict set dcvs::topology and2 core strips [expr {$plan eq "swapped" ? $core_swapped : $core_strips}]
    dict set dcvs::topology and2 core pads [expr {$plan eq "swapped" ? $core_swapped_pads : $core_pads}]
    set refused [catch {dcvs::cell and2 -drive $drive -grid $grid -out $out} message]
    dict set dcvs::topology and2 $saved

    set folder [expr {$grid eq "off" ? [file join $out free gds] : [file join $out gds]}]
    set written [glob -nocomplain -directory $folder *.gds .*.gds]
    if {$outcome eq "built"} {
        harness::report [expr {!$refused && [llength $written] == 1}] $label $message
        continue
    }

    # the load gates where the fold of this drive puts them
    foreach strip [dict get [dcvs::plan and2 $drive] strips] {
        if {[lindex $strip 2 0] eq "load"} { set column0 [lindex $strip 1] }
    }
    set first [expr {$column0 + 1}]
    set second [expr {$column0 + 3}]
    set ok [expr {$refused && [string match "*$name failed its read-back check*" $message]
                  && [string match "*device P3.0 at column $first: gate net x_n in the plan, but its poly joins x (*" $message]
                  && [string match "*device P3.1 at column $second: gate net x in the plan, but its poly joins x_n (*" $message]
                  && [llength $written] == 0}]
    set detail [expr {$refused ? $message : "built $message"}]
    if {[llength $written] > 0} { append detail "; wrote [join $written {, }]" }
    harness::report $ok $label $detail
}

# ============================================================================
# Components
# ============================================================================

proc component_count {rects} {
    return [llength [lsort -unique [dict values [dcvs::gds::components $rects]]]]
}

#   label                                  rectangles                                       count
set joins {
    "li1 shapes sharing an edge"            {67/20 {0 0 1 1  1 0 2 1}}                      1
    "li1 shapes sharing an edge 0.005 long" {67/20 {0 0 1 1  1 0.995 2 2}}                  1
    "li1 shapes meeting at a corner"        {67/20 {0 0 1 1  1 1 2 2}}                      2
    "li1 shapes 0.005 um apart"             {67/20 {0 0 1 1  1.005 0 2 1}}                  2
    "li1 shape inside another"              {67/20 {0 0 3 3  1 1 2 2}}                      1
    "poly and li1 under a licon"            {66/20 {0 0 1 1} 67/20 {0 0 1 1} 66/44 {0.4 0.4 0.6 0.6}}      1
    "poly and li1 without a cut"            {66/20 {0 0 1 1} 67/20 {0 0 1 1}}              2
    "licon 0.005 um past the poly"          {66/20 {0 0 1 1} 67/20 {0 0 2 1} 66/44 {1.005 0.4 1.2 0.6}}  2
    "li1 and met1 under an mcon"            {67/20 {0 0 1 1} 68/20 {0 0 1 1} 67/44 {0.4 0.4 0.6 0.6}}      1
    "poly and met1 under an mcon"           {66/20 {0 0 1 1} 68/20 {0 0 1 1} 67/44 {0.4 0.4 0.6 0.6}}      2
    "poly and li1 over one diffusion"       {65/20 {0 0 2 1} 66/20 {0 0 0.5 1} 67/20 {1.5 0 2 1}}         2
}

# Every case also runs with each layer's list the other way round, because
# the shapes of one layer are swept in order of their left edge.
foreach {label rects wanted} $joins {
    set counts {}
    set flipped $rects
    foreach key [dict keys $rects] { set flipped [reversed $flipped $key] }
    foreach view [list $rects $flipped] {
        if {[catch {component_count $view} count]} { set count $count }
        lappend counts $count
    }
    harness::report [expr {$counts eq [list $wanted $wanted]}] "$label: $wanted component[expr {$wanted == 1 ? "" : "s"}]" \
        "file order and reversed: [join $counts {, }]"
}

# port labels as terminals
#   label                              labels                                   findings
set pins {
    "pin on its li1"                     {{67/5 A 0.5 0.5}}                       {}
    "pin beside every li1"               {{67/5 A 1.5 0.5}}                       {"pin A at (1.500, 0.500) lies on no li1"}
    "pin on met1 over no met1"           {{68/5 A 0.5 0.5}}                       {"pin A at (0.500, 0.500) lies on no met1"}
    "pins A and B on one li1"            {{67/5 A 0.2 0.5} {67/5 B 0.8 0.5}}      {"nets A and B are joined: A (pin A), B (pin B)"}
    "pins B and A on one li1"            {{67/5 B 0.2 0.5} {67/5 A 0.8 0.5}}      {"nets A and B are joined: B (pin B), A (pin A)"}
    "pin on a well label layer"          {{64/5 VPB 9.0 9.0}}                     {}
}
foreach {label labels wanted} $pins {
    if {[catch {dcvs::gds::connection_findings {67/20 {0 0 1 1}} $labels {}} findings]} {
        harness::report 0 $label $findings
        continue
    }
    harness::report [expr {$findings eq [lrange $wanted 0 end]}] $label [summary $findings]
}

# ============================================================================
# Stream writer
# ============================================================================

# GDS 8-byte excess-64 real
proc real8 {value} {
    if {$value == 0} { return [binary format W 0] }
    set sign 0
    if {$value < 0} {
        set sign 0x80
        set value [expr {-$value}]
    }
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [binary format W [expr {wide(round($value * 2.0 ** 56))}]]
    return "[binary format c [expr {$sign | ($exponent + 64)}]][string range $mantissa 1 end]"
}

proc record {type kind {body ""}} {
    return "[binary format Scc [expr {4 + [string length $body]}] $type $kind]$body"
}

proc ascii {text} {
    if {[string length $text] % 2} { append text "\0" }
    return $text
}

# A text element on layer/texttype at a point in nm; an empty name leaves
# out its STRING record.
proc text_element {layer type name x y} {
    set data [record 0x0c 0x00]
    append data [record 0x0d 0x02 [binary format S $layer]]
    append data [record 0x16 0x02 [binary format S $type]]
    append data [record 0x10 0x03 [binary format I2 [list $x $y]]]
    if {$name ne ""} { append data [record 0x19 0x06 [ascii $name]] }
    append data [record 0x11 0x00]
    return $data
}

# One library, one structure, one boundary on 66/44 and any further
# elements; coordinates in nm.
proc write_stream {path coordinates {elements ""}} {
    set stamp {2024 1 1 0 0 0 2024 1 1 0 0 0}
    set data ""
    append data [record 0x00 0x02 [binary format S 600]]
    append data [record 0x01 0x02 [binary format S12 $stamp]]
    append data [record 0x02 0x06 [ascii READBACK]]
    append data [record 0x03 0x05 "[real8 0.001][real8 1e-9]"]
    append data [record 0x05 0x02 [binary format S12 $stamp]]
    append data [record 0x06 0x06 [ascii shape]]
    append data [record 0x08 0x00]
    append data [record 0x0d 0x02 [binary format S 66]]
    append data [record 0x0e 0x02 [binary format S 44]]
    append data [record 0x10 0x03 [binary format I* $coordinates]]
    append data [record 0x11 0x00]
    append data $elements
    append data [record 0x07 0x00]
    append data [record 0x04 0x00]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

proc write_bytes {path data} {
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# ============================================================================
# Missing and garbled streams
# ============================================================================

# writer check: a plain rectangle reads back whole
set path [write_stream [file join $scratch square.gds] {0 0 170 0 170 170 0 170 0 0}]
if {[catch {dcvs::gds::read_rects $path} rects]} {
    harness::report 0 "rectangle from the test writer reads back" $rects
} else {
    set found [lmap value [dcvs::gds::dict_get $rects 66/44] {format %.3f $value}]
    harness::report [expr {[dict keys $rects] eq {66/44} && $found eq {0.000 0.000 0.170 0.170}}] \
        "rectangle from the test writer reads back" "read $rects"
}

# writer check: a text label reads back with its name and point
set square {0 0 170 0 170 170 0 170 0 0}
set path [write_stream [file join $scratch label.gds] $square [text_element 67 5 A 85 85]]
if {[catch {dcvs::gds::read_stream $path} stream]} {
    harness::report 0 "text label from the test writer reads back" $stream
} else {
    set found [lmap label [lindex $stream 1] {
        lassign $label key name x y
        format "%s %s %.3f %.3f" $key $name $x $y
    }]
    harness::report [expr {$found eq {{67/5 A 0.085 0.085}}}] "text label from the test writer reads back" \
        "read [lindex $stream 1]"
}

# a Magic stream cut short in the middle of its records
set whole [write_cuts whole ndcontact $home]
set channel [open $whole rb]
set stream [read $channel]
close $channel
set half [expr {([string length $stream] / 4) * 2}]

#    label                        path and its contents
set garbled [list \
    "missing file"                [file join $scratch absent.gds] \
    "record length 2"             [write_bytes [file join $scratch short.gds] [binary format SccS 2 0 2 600]] \
    "plain text"                  [write_bytes [file join $scratch text.gds] "this is not a stream file\n"] \
    "empty file"                  [write_bytes [file join $scratch empty.gds] ""] \
    "stream cut short"            [write_bytes [file join $scratch cut.gds] [string range $stream 0 [expr {$half - 1}]]] \
    "L-shaped 7-point boundary"   [write_stream [file join $scratch ell.gds] \
                                      {0 0 400 0 400 170 170 170 170 400 0 400 0 0}] \
    "diamond 5-point boundary"    [write_stream [file join $scratch diamond.gds] \
                                      {100 0 200 100 100 200 0 100 100 0}] \
    "crossed 5-point boundary"    [write_stream [file join $scratch crossed.gds] \
                                      {0 0 170 0 0 170 170 170 0 0}] \
    "text label without a string" [write_stream [file join $scratch nameless.gds] $square \
                                      [text_element 67 5 "" 85 85]] \
]

foreach {label path} $garbled {
    set case "read_rects refuses $label"
    if {![catch {dcvs::gds::read_rects $path} message]} {
        harness::report 0 $case "returned {$message}"
    } elseif {![string match "dcvs:*" $message] || ![harness::names $message $path]} {
        harness::report 0 $case "message does not name $path: $message"
    } else {
        harness::report 1 $case $message
    }
}

# ============================================================================
# Contact pitch limits
# ============================================================================

if {[catch {dcvs::grid::pitch_limits $techfile} limits]} {
    harness::report 0 "pitch limits from the kit tech file" $limits
} else {
    set ok [expr {[dict size $limits] == 2}]
    foreach {layer wanted} {licon 0.34 mcon 0.36} {
        if {![dict exists $limits $layer] || abs([dict get $limits $layer] - $wanted) > 1e-9} {
            set ok 0
        }
    }
    harness::report $ok "pitch limits from the kit tech file" "read $limits"
}

# copy of the tech file without the mcon.2 line
set channel [open $techfile]
set lines [split [read $channel] "\n"]
close $channel
set kept [lsearch -all -inline -not -glob $lines "*(mcon.2)*"]
set copy [file join $scratch no_mcon2.tech]
write_bytes $copy [join $kept "\n"]

if {[llength $lines] - [llength $kept] != 1} {
    harness::report 0 "pitch limits refuse a tech file without mcon.2" \
        "[expr {[llength $lines] - [llength $kept]}] lines name mcon.2, expected 1"
} elseif {![catch {dcvs::grid::pitch_limits $copy} message]} {
    harness::report 0 "pitch limits refuse a tech file without mcon.2" "returned {$message}"
} elseif {![string match "dcvs:*mcon*" $message]} {
    harness::report 0 "pitch limits refuse a tech file without mcon.2" "message does not name mcon: $message"
} else {
    harness::report 1 "pitch limits refuse a tech file without mcon.2" $message
}

set absent [file join $scratch absent.tech]
if {![catch {dcvs::grid::pitch_limits $absent} message]} {
    harness::report 0 "pitch limits refuse a missing tech file" "returned {$message}"
} elseif {![string match "dcvs:*" $message] || ![harness::names $message $absent]} {
    harness::report 0 "pitch limits refuse a missing tech file" "message does not name $absent: $message"
} else {
    harness::report 1 "pitch limits refuse a missing tech file" $message
}

harness::finish
quit -noprompt
