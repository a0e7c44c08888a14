# ----------------------------------------------------------------------------
# liberty.tcl  Liberty file of the characterised results
# ----------------------------------------------------------------------------

# Cell area in um2 from the SIZE of its committed LEF
proc char::lef_area {name} {
    set path [file join $::root lef $name.lef]
    if {![file readable $path]} { error "char: no LEF $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "char: $path has no SIZE"
    }
    return [expr {$width * $height}]
}

# Liberty condition of a state over both rails: A&!A_N&!B&B_N
proc char::condition {name state} {
    set terms {}
    foreach {input complement} [dict get [cell $name] inputs] {
        if {![dict exists $state $input]} continue
        set level [dict get $state $input]
        lappend terms [expr {$level ? $input : "!$input"}]
        if {$complement ne ""} {
            lappend terms [expr {$level ? "!$complement" : $complement}]
        }
    }
    return [join $terms &]
}

# Elementwise maximum of equal-length lists
proc char::table_max {tables} {
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        set result [lmap a $result b $table { expr {max($a, $b)} }]
    }
    return $result
}

proc char::values_text {values width indent} {
    set rows {}
    for {set i 0} {$i < [llength $values]} {incr i $width} {
        lappend rows "\"[join [lmap v [lrange $values $i [expr {$i + $width - 1}]] { format %.5f $v }] {, }]\""
    }
    return "values ( \\\n$indent[join $rows ", \\\n$indent"] ) ;"
}

proc char::table_group {kind template values width indent} {
    return [list "$indent$kind (\"$template\") \{" \
        "$indent    [values_text $values $width "$indent        "]" "$indent\}"]
}

# Timing and power groups of every arc into one output
proc char::output_arcs {name results output indent} {
    set info [cell $name]
    set lines {}
    set count [llength [dict get $info outputs]]
    set drive [dict get $info drive]
    set width [llength [cell_loads $name]]
    foreach {input complement} [dict get $info inputs] {
        # events of this input by side state: {up event down event}
        set sides [dict create]
        foreach event [dict get $results events] {
            if {[dict get $event input] ne $input} continue
            dict set sides [dict get $event side] [expr {[dict get $event to] ? "up" : "down"}] $event
        }
        set arcs {}
        dict for {side pair} $sides {
            if {![dict exists $pair up] || ![dict exists $pair down]} {
                error "char: $name input $input has no rising and falling event at side state $side"
            }
            set positive [dict get $pair up moves $output]
            dict lappend arcs $positive [list $side $pair]
        }
        if {[dict size $arcs] == 1} {
            # one sense: a single arc with the slowest side state
            set groups [list [list "" [lindex [dict keys $arcs] 0] [lindex [dict values $arcs] 0]]]
        } else {
            # The sense follows the side state, so each state gets an arc
            # of its own under that condition, unate in its own sense.
            set groups {}
            dict for {positive list} $arcs {
                foreach item $list {
                    lappend groups [list [lindex $item 0] $positive [list $item]]
                }
            }
        }
        foreach group $groups {
            lassign $group side positive items
            set rise_delay {}
            set fall_delay {}
            set rise_slope {}
            set fall_slope {}
            set rise_energy {}
            set fall_energy {}
            foreach item $items {
                set pair [lindex $item 1]
                set rising [dict get $pair [expr {$positive ? "up" : "down"}]]
                set falling [dict get $pair [expr {$positive ? "down" : "up"}]]
                lappend rise_delay [dict get $rising tables $output.delay]
                lappend rise_slope [dict get $rising tables $output.transition]
                lappend fall_delay [dict get $falling tables $output.delay]
                lappend fall_slope [dict get $falling tables $output.transition]
                lappend rise_energy [lmap e [dict get $rising tables energy] { expr {$e / $count} }]
                lappend fall_energy [lmap e [dict get $falling tables energy] { expr {$e / $count} }]
            }
            foreach rail [list $input $complement] flip {0 1} {
                if {$rail eq ""} continue
                set timing_sense [expr {$positive != $flip ? "positive_unate" : "negative_unate"}]
                lappend lines "${indent}timing () \{" \
                    "${indent}    related_pin : \"$rail\" ;" \
                    "${indent}    timing_sense : \"$timing_sense\" ;" \
                    "${indent}    timing_type : \"combinational\" ;"
                if {$side ne ""} {
                    lappend lines "${indent}    when : \"[condition $name $side]\" ;" \
                        "${indent}    sdf_cond : \"[condition $name $side]\" ;"
                }
                lappend lines {*}[table_group cell_rise delay_template_$drive [table_max $rise_delay] $width "$indent    "] \
                    {*}[table_group rise_transition delay_template_$drive [table_max $rise_slope] $width "$indent    "] \
                    {*}[table_group cell_fall delay_template_$drive [table_max $fall_delay] $width "$indent    "] \
                    {*}[table_group fall_transition delay_template_$drive [table_max $fall_slope] $width "$indent    "] \
                    "${indent}\}"
                lappend lines "${indent}internal_power () \{" \
                    "${indent}    related_pin : \"$rail\" ;"
                if {$side ne ""} {
                    lappend lines "${indent}    when : \"[condition $name $side]\" ;"
                }
                lappend lines {*}[table_group rise_power power_template_$drive [table_max $rise_energy] $width "$indent    "] \
                    {*}[table_group fall_power power_template_$drive [table_max $fall_energy] $width "$indent    "] \
                    "${indent}\}"
            }
        }
    }
    return $lines
}

# Input capacitance in pF of one rail: rise, fall, both at the table's centre
proc char::pin_caps {name results rail} {
    variable slews
    set width [llength [cell_loads $name]]
    set centre [expr {([llength $slews] / 2) * $width + $width / 2}]
    set rise {}
    set fall {}
    foreach event [dict get $results events] {
        if {![dict exists $event tables $rail.cap]} continue
        set value [lindex [dict get $event tables $rail.cap] $centre]
        # a complement rail moves against its true rail
        set rising [expr {[dict get $event to] == ([string match *_N $rail] ? 0 : 1)}]
        if {$rising} { lappend rise $value } else { lappend fall $value }
    }
    if {[llength $rise] == 0 || [llength $fall] == 0} { error "char: no charge measured on $rail" }
    set rise [expr {[tcl::mathop::+ {*}$rise] / [llength $rise]}]
    set fall [expr {[tcl::mathop::+ {*}$fall] / [llength $fall]}]
    return [list $rise $fall [expr {($rise + $fall) / 2.0}]]
}

proc char::pg_pins {ports} {
    set lines {}
    foreach {pin type voltage} {VGND primary_ground VGND VNB pwell VNB VPB nwell VPB VPWR primary_power VPWR} {
        if {$pin ni $ports} continue
        lappend lines "        pg_pin (\"$pin\") \{" "            pg_type : \"$type\" ;" \
            "            voltage_name : \"$voltage\" ;"
        if {$type in {pwell nwell}} {
            lappend lines "            physical_connection : \"device_layer\" ;"
        } elseif {$type eq "primary_ground" && "VNB" in $ports} {
            lappend lines "            related_bias_pin : \"VNB\" ;"
        } elseif {$type eq "primary_power" && "VPB" in $ports} {
            lappend lines "            related_bias_pin : \"VPB\" ;"
        }
        lappend lines "        \}"
    }
    return $lines
}

proc char::logic_cell_lines {name results} {
    set info [cell $name]
    set lines [list "    cell (\"$name\") \{" \
        "        area : [format %.4f [lef_area $name]] ;"]
    set total 0.0
    foreach item [dict get $results leakage] {
        lassign $item state power
        lappend lines "        leakage_power () \{" \
            "            value : [format %.6f $power] ;" \
            "            when : \"[condition $name $state]\" ;" "        \}"
        set total [expr {$total + $power}]
    }
    lappend lines "        cell_leakage_power : [format %.6f [expr {$total / [llength [dict get $results leakage]]}]] ;"
    lappend lines {*}[pg_pins [dict get $info ports]]
    foreach {input complement} [dict get $info inputs] {
        foreach rail [list $input $complement] {
            if {$rail eq ""} continue
            lassign [pin_caps $name $results $rail] rise fall both
            lappend lines "        pin (\"$rail\") \{" "            direction : \"input\" ;" \
                "            capacitance : [format %.6f $both] ;" \
                "            rise_capacitance : [format %.6f $rise] ;" \
                "            fall_capacitance : [format %.6f $fall] ;" \
                "            related_power_pin : \"VPWR\" ;" "            related_ground_pin : \"VGND\" ;" \
                "        \}"
        }
    }
    foreach output [dict get $info outputs] {
        lappend lines "        pin (\"$output\") \{" "            direction : \"output\" ;" \
            "            function : \"[dict get $info liberty $output]\" ;" \
            "            related_power_pin : \"VPWR\" ;" "            related_ground_pin : \"VGND\" ;" \
            {*}[output_arcs $name $results $output "            "] "        \}"
    }
    lappend lines "    \}"
    return $lines
}

proc char::tie_cell_lines {name info} {
    set lines [list "    cell (\"$name\") \{" "        area : [format %.4f [lef_area $name]] ;"]
    lappend lines {*}[pg_pins [dict get $info ports]]
    dict for {output level} [dict get $info outputs] {
        lappend lines "        pin (\"$output\") \{" "            direction : \"output\" ;" \
            "            function : \"$level\" ;" \
            "            related_power_pin : \"VPWR\" ;" "            related_ground_pin : \"VGND\" ;" \
            "        \}"
    }
    lappend lines "    \}"
    return $lines
}

proc char::write_liberty {path corner cells} {
    variable corners
    variable slews
    variable ties
    set info [dict get $corners $corner]
    set vdd [dict get $info vdd]
    set name [dict get $info lib]
    set lines [list \
        "/* $name: oscascodegrid at [dict get $info process], [dict get $info vdd] V, [dict get $info temp] C */" \
        "/* generated by char/char.tcl from the netlists of signoff extract */" \
        "library (\"$name\") \{" \
        "    technology (\"cmos\") ;" "    delay_model : \"table_lookup\" ;" \
        "    time_unit : \"1ns\" ;" "    voltage_unit : \"1V\" ;" "    current_unit : \"1mA\" ;" \
        "    pulling_resistance_unit : \"1kohm\" ;" "    leakage_power_unit : \"1nW\" ;" \
        "    capacitive_load_unit (1.0, \"pf\") ;" \
        "    input_threshold_pct_rise : 50.0 ;" "    input_threshold_pct_fall : 50.0 ;" \
        "    output_threshold_pct_rise : 50.0 ;" "    output_threshold_pct_fall : 50.0 ;" \
        "    slew_lower_threshold_pct_rise : 20.0 ;" "    slew_lower_threshold_pct_fall : 20.0 ;" \
        "    slew_upper_threshold_pct_rise : 80.0 ;" "    slew_upper_threshold_pct_fall : 80.0 ;" \
        "    slew_derate_from_library : 1.0 ;" \
        "    nom_process : 1.0 ;" "    nom_voltage : $vdd ;" "    nom_temperature : [dict get $info temp] ;" \
        "    default_operating_conditions : \"$corner\" ;" \
        "    operating_conditions (\"$corner\") \{" "        process : 1.0 ;" "        voltage : $vdd ;" \
        "        temperature : [dict get $info temp] ;" "        tree_type : \"balanced_tree\" ;" "    \}" \
        "    voltage_map (\"VPWR\", $vdd) ;" "    voltage_map (\"VPB\", $vdd) ;" \
        "    voltage_map (\"VGND\", 0.0) ;" "    voltage_map (\"VNB\", 0.0) ;"]

    # one pair of templates a drive, with that drive's loads
    set drives [lsort -integer -unique [lmap cell [dict keys $cells] { dict get [cell $cell] drive }]]
    foreach drive $drives {
        set loads [drive_loads $drive]
        lappend lines \
            "    lu_table_template (\"delay_template_$drive\") \{" \
            "        variable_1 : input_net_transition ;" "        variable_2 : total_output_net_capacitance ;" \
            "        index_1 (\"[join $slews {, }]\") ;" "        index_2 (\"[join $loads {, }]\") ;" "    \}" \
            "    power_lut_template (\"power_template_$drive\") \{" \
            "        variable_1 : input_transition_time ;" "        variable_2 : total_output_net_capacitance ;" \
            "        index_1 (\"[join $slews {, }]\") ;" "        index_2 (\"[join $loads {, }]\") ;" "    \}"
    }
    dict for {cell results} $cells {
        lappend lines {*}[logic_cell_lines $cell $results]
    }
    dict for {cell description} $ties {
        lappend lines {*}[tie_cell_lines $cell $description]
    }
    lappend lines "\}"
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}
