# ----------------------------------------------------------------------------
# ranges.tcl  block timing with every arc inside its tables
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] char libparse.tcl]

namespace eval ranges {
    # timing tables whose indices bound an arc
    variable kinds {cell_rise cell_fall rise_transition fall_transition}

    # Liberty indices are read as text here and as single floats by OpenSTA,
    # so an end is passed only beyond this relative margin.
    variable margin 1e-5
}

# ============================================================================
# Liberty indices
# ============================================================================

# Ranges of every timing arc of a Liberty file:
# cell -> "related pin" -> {slew {low high} load {low high}}, in the
# library's units (ns and pF here). Where an arc has several tables, the
# narrowest range holds.
proc ranges::liberty {path} {
    variable kinds
    set library [libparse::library $path]
    set templates [libparse::templates $library]

    # OpenSTA reports slews in the first library's time unit and loads in
    # farads, so every file must state ns and pF
    set unit [libparse::find $library complex capacitive_load_unit]
    if {[libparse::simple $library time_unit] ne "1ns" || [llength $unit] != 1
        || [string tolower [lindex $unit 0 2]] ne {1.0 pf} && [string tolower [lindex $unit 0 2]] ne {1 pf}} {
        error "$path does not state its times in ns and its loads in pF"
    }

    set result [dict create]
    foreach cell [libparse::find $library group cell] {
        set name [lindex $cell 2 0]
        foreach pin [libparse::find [lindex $cell 3] group pin] {
            set pin_name [lindex $pin 2 0]
            foreach timing [libparse::find [lindex $pin 3] group timing] {
                set body [lindex $timing 3]
                set related [libparse::simple $body related_pin]
                if {$related eq ""} { error "a timing group of $name/$pin_name in $path has no related_pin" }
                foreach kind $kinds {
                    foreach table [libparse::find $body group $kind] {
                        set range [table_range $templates $table "$name/$pin_name from $related" $path]
                        set key [list $name "$related $pin_name"]
                        if {[dict exists $result {*}$key]} {
                            set range [narrower [dict get $result {*}$key] $range]
                        }
                        dict set result {*}$key $range
                    }
                }
            }
        }
    }
    if {[dict size $result] == 0} { error "$path holds no timing table" }
    return $result
}

# {slew {low high} load {low high}} of one table, from its template and
# any index of its own
proc ranges::table_range {templates table what path} {
    set template [lindex $table 2 0]
    if {![dict exists $templates $template]} {
        error "$what in $path uses template '$template', which the library does not define"
    }
    set spec [dict get $templates $template]
    set body [lindex $table 3]
    set range [dict create slew {} load {}]
    foreach axis {1 2} {
        set variable [dict get $spec variable_$axis]
        set values [libparse::index $body index_$axis]
        if {$values eq ""} { set values [dict get $spec index_$axis] }
        if {$variable eq ""} continue
        switch -- $variable {
            input_net_transition { set key slew }
            total_output_net_capacitance { set key load }
            default { error "template '$template' in $path has variable_$axis $variable" }
        }
        if {[llength $values] == 0} { error "$what in $path has no index_$axis" }
        set sorted [lsort -real $values]
        dict set range $key [list [lindex $sorted 0] [lindex $sorted end]]
    }
    if {[dict get $range slew] eq "" || [dict get $range load] eq ""} {
        error "$what in $path is not indexed by input transition and output load"
    }
    return $range
}

proc ranges::narrower {one two} {
    set result [dict create]
    foreach key {slew load} {
        lassign [dict get $one $key] low_one high_one
        lassign [dict get $two $key] low_two high_two
        dict set result $key [list [expr {max($low_one, $low_two)}] [expr {min($high_one, $high_two)}]]
    }
    return $result
}

# Message for a value outside {low high}, or "" inside it
proc ranges::outside {what value range unit} {
    variable margin
    lassign $range low high
    if {$value < $low * (1.0 - $margin)} {
        return [format "%s %.5g %s below the table's %g %s" $what $value $unit $low $unit]
    }
    if {$value > $high * (1.0 + $margin)} {
        return [format "%s %.5g %s above the table's %g %s" $what $value $unit $high $unit]
    }
    return ""
}

# ============================================================================
# Arcs of the design (inside OpenSTA)
# ============================================================================

# Faults of one corner: every cell arc that OpenSTA times, with the input
# slews of its pin and the load of its output net at that corner against
# the tables of the corner's Liberty file. An arc from a pin held constant,
# or one that constants leave without a sense, is not timed. Returns the
# count of arcs and one line per pin and value outside, with its arcs.
proc ranges::faults {corner tables} {
    set scene [sta::find_scene $corner]
    if {$scene eq "NULL"} { error "no corner $corner" }
    set found [dict create]
    set arcs 0
    foreach instance [get_cells *] {
        set cell [get_property $instance ref_name]
        set name [get_full_name $instance]
        foreach pin [get_pins -of_objects $instance] {
            if {[sta::pin_sim_logic_value $pin] in {0 1}} continue
            foreach vertex [$pin vertices] {
                set edges [$vertex out_edge_iterator]
                while {[$edges has_next]} {
                    set edge [$edges next]
                    if {[$edge role] eq "wire" || [$edge sim_timing_sense] eq "none"} continue
                    set from_port [[$edge from_pin] port_name]
                    set to [$edge to_pin]
                    set to_port [$to port_name]
                    set arc "$from_port to $to_port"
                    incr arcs
                    if {![dict exists $tables $cell "$from_port $to_port"]} {
                        dict lappend found "$name/$to_port ($cell) at $corner: no table of the arc" $arc
                        continue
                    }
                    set range [dict get $tables $cell "$from_port $to_port"]
                    foreach transition {rise fall} {
                        foreach min_max {min max} {
                            set slew [string trim [$vertex slew_scenes_string $transition [list $scene] $min_max 0 6]]
                            if {![string is double -strict $slew]} {
                                dict lappend found "$name/$from_port ($cell) at $corner: no $transition slew known ($slew)" $arc
                                continue
                            }
                            set message [outside "$transition slew" $slew [dict get $range slew] ns]
                            if {$message ne ""} {
                                dict lappend found "$name/$from_port ($cell) at $corner: $message" $arc
                            }
                        }
                    }
                    set net [$to net]
                    if {$net eq "NULL"} {
                        dict lappend found "$name/$to_port ($cell) at $corner: drives no net" $arc
                        continue
                    }
                    foreach min_max {min max} {
                        set load [expr {[$net capacitance $scene $min_max] * 1e12}]
                        set message [outside load $load [dict get $range load] pF]
                        if {$message ne ""} {
                            dict lappend found "$name/$to_port ($cell) at $corner: $message" $arc
                        }
                    }
                }
                $edges finish
            }
        }
    }
    if {$arcs == 0} { error "no timed arc in the design at $corner" }
    set faults {}
    dict for {message list} $found {
        set list [lsort -unique $list]
        lappend faults "$message, on [llength $list] arc[expr {[llength $list] == 1 ? "" : "s"}] ([join $list {, }])"
    }
    return [list $arcs [lsort $faults]]
}

# ============================================================================
# Block
# ============================================================================

# Reads the design with one Liberty file per corner ({corner path ...}),
# reports the worst path of each corner and checks every arc against its
# tables. Returns the exit status: 0 when every arc lies inside, 1 else.
proc ranges::time_block {libraries netlist top sdc} {
    set tables [dict create]
    foreach {corner path} $libraries {
        if {[catch {liberty $path} result]} {
            puts "sta: $result"
            return 1
        }
        dict set tables $corner $result
    }
    foreach path [list $netlist $sdc] {
        if {![file readable $path]} {
            puts "sta: cannot read $path"
            return 1
        }
    }
    define_corners {*}[dict keys $libraries]
    foreach {corner path} $libraries {
        read_liberty -corner $corner $path
    }
    read_verilog $netlist
    link_design $top
    read_sdc $sdc

    foreach corner [dict keys $libraries] {
        puts "== sta: worst path at $corner"
        report_checks -path_delay max -corner $corner -digits 3
    }

    set status 0
    foreach corner [dict keys $libraries] {
        lassign [faults $corner [dict get $tables $corner]] arcs faults
        foreach fault $faults { puts "sta: $fault" }
        if {[llength $faults] > 0} {
            puts "== sta: [llength $faults] pins outside their tables at $corner, over $arcs arcs"
            set status 1
        } else {
            puts "== sta: every one of $arcs arcs inside its tables at $corner"
        }
    }
    return $status
}
