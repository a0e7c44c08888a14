# ----------------------------------------------------------------------------
# cell.tcl  dcvs::cell, one cell drawn and written
# ----------------------------------------------------------------------------

namespace eval dcvs {
    variable drives {1 2 4}
}

# ============================================================================
# Options
# ============================================================================

proc dcvs::parse_options {type arguments} {
    set options [dict create -drive 1 -grid {0.24 0.37} -offset 0.05 -out build]
    if {[llength $arguments] % 2 != 0} {
        error "dcvs: option '[lindex $arguments end]' has no value"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "dcvs: unknown option '$name' (known: [join [dict keys $options] {, }])"
        }
        dict set options $name $value
    }
    plan $type
    set drive [dict get $options -drive]
    if {$drive ni $dcvs::drives} {
        error "dcvs: drive '$drive' is not one of $dcvs::drives"
    }
    set offset [dict get $options -offset]
    if {![string is double -strict $offset]} {
        error "dcvs: offset '$offset' is not a number"
    }
    set grid [dict get $options -grid]
    if {$grid eq "auto"} {
        if {![info exists dcvs::grid_auto]} {
            error "dcvs: -grid auto needs the pitch study, which has not chosen a pair yet; give -grid {Px Py} or -grid off"
        }
        set grid $dcvs::grid_auto
        dict set options -grid $grid
    }
    if {$grid eq "off"} {
        dcvs::grid::check 0.24 0.37 0.0 0.0 $offset
    } else {
        if {[llength $grid] != 2} {
            error "dcvs: -grid '$grid' is neither auto, off nor a pair {Px Py}"
        }
        lassign $grid px py
        dcvs::grid::check $px $py 0.0 0.0 $offset
        if {![dict exists $dcvs::row_plan $py]} {
            error "dcvs: no row plan is drawn for Py = $py um yet (drawn: [join [dict keys $dcvs::row_plan] {, }])"
        }
    }
    return $options
}

proc dcvs::cell_name {type drive} {
    if {$type in {conb tap}} {
        return dcvs_${type}_1
    }
    return dcvs_${type}_${drive}
}

# ============================================================================
# Levels
# ============================================================================

proc dcvs::level {name} {
    variable levels
    if {[string is integer -strict $name]} {
        return [dcvs::grid::y $name]
    }
    if {[regexp {^y(-?[0-9.]+)$} $name -> value]} {
        return $value
    }
    if {![dict exists $levels $name]} {
        error "dcvs: unknown level '$name'"
    }
    return [dict get $levels $name]
}

# Named y levels of the row plan of the current Py
proc dcvs::row_levels {} {
    set rows [dict get $dcvs::row_plan $dcvs::grid::py]
    return [dict create \
        ncut    [dcvs::grid::y [dict get $rows ncut]] \
        pad     [dcvs::grid::y [dict get $rows pad]] \
        pcut    [dcvs::grid::y [dict get $rows pcut]] \
        channel [dict get $rows channel]]
}

proc dcvs::points_um {points} {
    set result {}
    foreach {column name} $points {
        lappend result [dcvs::grid::x $column] [level $name]
    }
    return $result
}

# ============================================================================
# Drawing
# ============================================================================

proc dcvs::draw_plan {type drive gridded} {
    variable levels
    set plan [plan $type $drive]
    set levels [row_levels]
    set sites [dict get $plan sites]
    # a filler is as many sites wide as its drive number
    if {$sites eq "drive"} { set sites $drive }
    set width [expr {$sites * $dcvs::site_width}]
    set dcvs::grid::colmap {}
    set dcvs::free [expr {!$gridded}]
    if {!$gridded && [llength [dict get $plan strips]] > 0} {
        lassign [dcvs::place::columns $type $drive] columns width
        set dcvs::grid::colmap $columns
    }

    # devices from the gencell
    set devices {}
    set strips {}
    set index 0
    foreach strip [dict get $plan strips] {
        lassign $strip kind col0 roles sequence bottom
        set widths [lmap role $roles { width $type $drive $role }]
        set lengths [lmap role $roles { length $type $drive $role }]
        set cut_y [dict get $levels [expr {$kind eq "n" ? "ncut" : "pcut"}]]
        set made [draw_strip_devices $kind $col0 $widths $sequence $cut_y [string toupper $kind]$index. $bottom $lengths]
        lappend devices {*}$made
        set extents [lmap device $made { lrange $device 7 8 }]
        lappend strips [list $kind $col0 $sequence $extents $cut_y [lmap device $made { lindex $device 9 }] \
            [lmap device $made { lindex $device 10 }]]
        incr index
    }

    # an empty selection moved in Magic garbles mask hints set later
    if {[llength $devices] > 0} {
        unstage_devices
    }

    # gencell cuts, li1 and met1 go
    box values 0 [internal -1.0] [internal $width] [internal [expr {$dcvs::row_height + 1.0}]]
    foreach type_name {ndcontact pdcontact polycont mcon locali metal1} {
        erase $type_name
    }

    set tap_rows {}
    if {[dict exists $plan taps]} {
        foreach {kind column name} [dict get $plan taps] {
            lappend tap_rows $kind [level $name]
        }
    }
    draw_wells $width $tap_rows
    draw_frame $width
    if {[dict exists $plan taps]} {
        foreach {kind column name} [dict get $plan taps] {
            draw_tap $kind [dcvs::grid::x $column] [level $name]
        }
    }

    # node diffusion, cuts and their li1
    set node_cuts [dict create]
    foreach strip $strips {
        lassign $strip kind col0 sequence extents cut_y lengths shifts
        foreach node [draw_strip_nodes $kind $col0 $sequence $extents $cut_y [expr {!$gridded}] $lengths $shifts] {
            lassign $node column net x cuts
            dict set node_cuts $kind,$column [list $net $cuts]
            li_contact $x $cut_y
            set half [expr {$dcvs::li_width / 2.0}]
            foreach cy $cuts {
                li_contact $x $cy
                paint_um locali [expr {$x - $half}] [expr {min($cy, $cut_y)}] [expr {$x + $half}] [expr {max($cy, $cut_y)}]
            }
            if {$net eq "VGND"} {
                paint_um locali [expr {$x - $half}] 0 [expr {$x + $half}] $cut_y
            } elseif {$net eq "VPWR"} {
                paint_um locali [expr {$x - $half}] $cut_y [expr {$x + $half}] $dcvs::row_height
            }
        }
    }

    # gate columns: one pad each, shared by the n and p gates of one net
    set columns [dict create]
    foreach device $devices {
        lassign $device name kind column gate left right w lo hi l shift
        if {[dict exists $columns $column]} {
            set known [dict get $columns $column net]
            if {$known ne $gate} {
                error "dcvs: $type gate column $column carries both $known and $gate"
            }
        } else {
            dict set columns $column net $gate
            dict set columns $column ranges {}
        }
        dict with columns $column {
            lappend ranges [list [expr {$lo - $dcvs::poly_end}] [expr {$hi + $dcvs::poly_end}] $l $shift]
        }
    }
    set pads [plan_pads $plan]
    dict for {column net} $pads {
        if {[dict exists $columns $column] && [dict get $columns $column net] ne $net} {
            error "dcvs: $type pad at column $column is $net over a [dict get $columns $column net] gate"
        }
    }
    dict for {column net} $pads {
        set ranges {}
        if {[dict exists $columns $column]} {
            set ranges [dict get $columns $column ranges]
        }
        draw_gate_column $column [level [pad_level $plan $column]] $ranges
    }
    if {[dict exists $plan poly]} {
        foreach {net points} [dict get $plan poly] {
            path_um poly $dcvs::gate_length [points_um $points]
        }
    }

    # wiring
    foreach {net points} [dict get $plan li] {
        path_um locali $dcvs::li_width [points_um $points] \
            [list [dict get $levels ncut] [dict get $levels pcut]]
        if {!$gridded} {
            free_li_fill $net $points $node_cuts
        }
    }
    foreach {net points} [dict get $plan m1] {
        path_um metal1 $dcvs::m1_width [points_um $points] \
            [list [dict get $levels pad] [dict get $levels pcut]] \
            [expr {$dcvs::cut / 2.0 + $dcvs::mcon_m1_end}]
    }
    foreach {column name} [dict get $plan mcon] {
        m1_contact [dcvs::grid::x $column] [level $name]
    }

    # ports in the schematic's order
    set index 1
    set half [expr {$dcvs::li_width / 2.0}]
    set pad_h [expr {$dcvs::cut / 2.0 + $dcvs::li_end}]
    foreach {name class} [dict get $plan ports] {
        switch -- $class {
            input {
                set found 0
                dict for {column net} $pads {
                    if {$net ne $name} continue
                    set x [dcvs::grid::x $column]
                    set y [level [pad_level $plan $column]]
                    port_label $name $index locali [expr {$x - $half}] [expr {$y - $pad_h}] \
                        [expr {$x + $half}] [expr {$y + $pad_h}] input signal
                    set found 1
                }
                if {!$found} { error "dcvs: $type input $name has no gate" }
            }
            output {
                set points [points_um [dict get $plan pins $name]]
                lassign $points x1 y1 x2 y2
                port_label $name $index locali [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                    [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}] output signal
            }
            power - ground {
                draw_supply_port $name $index $class $width
            }
        }
        incr index
    }
    return [list $width $devices]
}

# A free node may hold several cuts, and their li1 then runs beside a path
# of the same net that leaves the node along its cut row for the next column
# and turns there. The placement keeps no space between li1 of one net, so
# the gap between the two is filled as far as the cuts reach in the
# direction of the turn.
proc dcvs::free_li_fill {net points node_cuts} {
    variable levels
    set half [expr {$dcvs::li_width / 2.0}]
    set reach [expr {$dcvs::cut / 2.0 + $dcvs::li_end}]
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i + 1 < $count} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] c1 l1 c2 l2
        if {$l1 ne $l2 || $l1 ni {ncut pcut} || $c1 == $c2} continue
        set kind [expr {$l1 eq "ncut" ? "n" : "p"}]
        # the node at one end, and the turn at the other end's column
        foreach {node other turn} [list $c1 $c2 [expr {$i + 2}] $c2 $c1 [expr {$i - 1}]] {
            if {![dict exists $node_cuts $kind,$node] || $turn < 0 || $turn >= $count} continue
            lassign [dict get $node_cuts $kind,$node] node_net cuts
            if {$node_net ne $net} continue
            lassign [lrange $points [expr {2 * $turn}] [expr {2 * $turn + 1}]] c3 l3
            if {$c3 != $other} continue
            set y [level $l1]
            set y3 [level $l3]
            if {$y3 > $y} {
                set far [expr {min([tcl::mathfunc::max {*}$cuts] + $reach, $y3)}]
                if {$far <= $y + $reach} continue
                set lo $y
                set hi $far
            } else {
                set far [expr {max([tcl::mathfunc::min {*}$cuts] - $reach, $y3)}]
                if {$far >= $y - $reach} continue
                set lo $far
                set hi $y
            }
            set x1 [dcvs::grid::x $node]
            set x2 [dcvs::grid::x $other]
            paint_um locali [expr {min($x1, $x2) - $half}] $lo [expr {max($x1, $x2) + $half}] $hi
        }
    }
}

proc dcvs::draw_supply_port {name index class width} {
    set half [expr {$dcvs::rail_width / 2.0}]
    switch -- $name {
        VPWR {
            port_label VPWR $index metal1 0 [expr {$dcvs::row_height - $half}] $width \
                [expr {$dcvs::row_height + $half}] bidirectional power
        }
        VGND {
            port_label VGND $index metal1 0 [expr {-$half}] $width $half bidirectional ground
        }
        VPB {
            port_label VPB $index nwell 0 [expr {$dcvs::row_height - 0.1}] 0.2 \
                $dcvs::row_height bidirectional power
        }
        VNB {
            port_label VNB $index pwell 0 0 0.2 0.1 bidirectional ground
        }
    }
}

# Magic 8.3 saves the mask hint properties with no rectangles, although it
# reads them back from a .mag that holds them, so they are written in here.
# The .mag is in internal units (magscale 1 2), as the hints are.
proc dcvs::fill_mag_hints {path} {
    variable hints
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {\nmagscale 1 2\n} $text]} {
        error "dcvs: $path is not in internal units, so its mask hints cannot be written"
    }
    foreach {name value} $hints {
        if {![string match MASKHINTS_* $name]} continue
        set line "string $name\n"
        if {[string first $line $text] < 0} {
            error "dcvs: $path holds no empty $name line to fill"
        }
        set text [string map [list $line "string $name $value\n"] $text]
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# OpenROAD keeps a pin only when the first layer of its port is one that the
# technology LEF defines, so the met1 shapes of every supply port are moved
# ahead of its li1 shapes. Magic writes them in layer order.
proc dcvs::supply_met1_first {path} {
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set out {}
    set supply 0
    set in_port 0
    foreach line $lines {
        set words [regexp -inline -all {\S+} $line]
        if {[lindex $words 0] eq "PIN"} {
            set supply 0
        } elseif {[lindex $words 0] eq "USE" && [lindex $words 1] in {POWER GROUND}} {
            set supply 1
        }
        if {$supply && [lindex $words 0] eq "PORT"} {
            set in_port 1
            set groups {}
            lappend out $line
            continue
        }
        if {$in_port} {
            if {[lindex $words 0] eq "END"} {
                set first {}
                set rest {}
                foreach group $groups {
                    if {[lindex [regexp -inline -all {\S+} [lindex $group 0]] 1] eq "met1"} {
                        lappend first {*}$group
                    } else {
                        lappend rest {*}$group
                    }
                }
                lappend out {*}$first {*}$rest $line
                set in_port 0
            } elseif {[lindex $words 0] eq "LAYER"} {
                lappend groups [list $line]
            } elseif {[llength $groups] == 0} {
                error "dcvs: $path has a port shape before its first LAYER: $line"
            } else {
                lset groups end [concat [lindex $groups end] [list $line]]
            }
            continue
        }
        lappend out $line
    }
    if {$in_port} {
        error "dcvs: $path ends inside a PORT"
    }
    set channel [open $path w]
    puts -nonewline $channel [join $out "\n"]
    close $channel
}

# ============================================================================
# dcvs::cell
# ============================================================================

proc dcvs::cell {type args} {
    set options [parse_options $type $args]
    set drive [dict get $options -drive]
    set grid [dict get $options -grid]
    set out [dict get $options -out]
    set gridded [expr {$grid ne "off"}]
    if {$gridded} {
        dcvs::grid::set_grid {*}$grid [dict get $options -offset]
    } else {
        dcvs::grid::set_grid 0.24 0.37 [dict get $options -offset]
    }
    set name [cell_name $type $drive]
    # a free build goes into the free/ folder of the output, as make puts it
    if {!$gridded} { set out [file join $out free] }

    random seed 1
    snap internal
    # A fresh cell in memory, never a .mag of the same name on the search
    # path. It is drawn under a short name and renamed before it is written,
    # because Magic 8.3 drops all but the first rectangle of a mask hint set
    # on a cell whose name is eight characters or longer.
    foreach old [list $name dcvsw] {
        if {[lsearch -exact [cellname list allcells] $old] >= 0} {
            cellname delete $old
        }
    }
    cellname create dcvsw
    load dcvsw
    set made [draw_plan $type $drive $gridded]
    lassign $made width devices

    set_hints
    cellname rename dcvsw $name
    property LEFclass CORE
    property LEFsite $dcvs::site_name
    property LEFsymmetry "X Y"
    select top cell

    # write to a scratch name, read back, then move into place
    foreach folder {gds mag lef} { file mkdir [file join $out $folder] }
    set gds [file join $out gds $name.gds]
    set scratch [file join $out gds .$name.gds]
    gds write $scratch
    set findings [dcvs::gds::check_cell $scratch $devices $gridded]
    if {[llength $findings] > 0} {
        file delete -force $scratch
        error "dcvs: $name failed its read-back check:\n  [join $findings "\n  "]"
    }
    file rename -force $scratch $gds
    lef write [file join $out lef $name.lef]
    supply_met1_first [file join $out lef $name.lef]
    # save with a path renames the cell, so save from inside the folder
    set here [pwd]
    cd [file join $out mag]
    save $name
    cd $here
    fill_mag_hints [file join $out mag $name.mag]
    return $name
}
