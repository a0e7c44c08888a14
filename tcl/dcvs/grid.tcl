# ----------------------------------------------------------------------------
# grid.tcl  virtual contact grid, admissibility and snapping
# ----------------------------------------------------------------------------

namespace eval dcvs::grid {
    variable px 0.24
    variable py 0.37
    variable x0 0.0
    variable y0 0.0
    variable tol 0.05
    variable on 1
    variable limits {}
    variable colmap {}
}

# ============================================================================
# Contact pitch limits from the tech file
# ============================================================================

# Width plus spacing of each contact layer, in um, read from the DRC section
# of the sky130A Magic tech file (rules licon.1/2 and mcon.1/2).
proc dcvs::grid::pitch_limits {{techfile ""}} {
    variable limits
    if {$techfile eq "" && [dict size $limits] > 0} {
        return $limits
    }
    if {$techfile eq ""} {
        set techfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    }
    if {![file readable $techfile]} {
        error "dcvs: tech file $techfile cannot be read"
    }
    set channel [open $techfile]
    set text [read $channel]
    close $channel

    # join continuation lines
    regsub -all {\\\n} $text " " text

    set found [dict create]
    foreach line [split $text "\n"] {
        foreach {layer rule kind} {licon licon.1 width licon licon.2 spacing mcon mcon.1 width mcon mcon.2 spacing} {
            if {[string first "($rule)" $line] < 0} continue
            set words [regexp -inline -all {\S+} $line]
            if {[lindex $words 0] ne $kind} continue
            set value [expr {$kind eq "width" ? [lindex $words 2] : [lindex $words 3]}]
            if {![string is double -strict $value]} {
                error "dcvs: unparsed rule line in $techfile: $line"
            }
            set key $layer.$kind
            if {![dict exists $found $key] || [dict get $found $key] < $value} {
                dict set found $key $value
            }
        }
    }
    foreach key {licon.width licon.spacing mcon.width mcon.spacing} {
        if {![dict exists $found $key]} {
            error "dcvs: rule $key not found in $techfile"
        }
    }
    set result [dict create \
        licon [expr {([dict get $found licon.width] + [dict get $found licon.spacing]) / 1000.0}] \
        mcon  [expr {([dict get $found mcon.width] + [dict get $found mcon.spacing]) / 1000.0}]]
    if {$techfile eq [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]} {
        set limits $result
    }
    return $result
}

# ============================================================================
# Admissibility
# ============================================================================

proc dcvs::grid::on_5nm {value} {
    set steps [expr {$value / 0.005}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

proc dcvs::grid::multiple_of {whole part} {
    set ratio [expr {$whole / $part}]
    return [expr {abs($ratio - round($ratio)) < 1e-6 && round($ratio) >= 1}]
}

# Largest tolerance (exclusive) that keeps both sub-lattices printable.
proc dcvs::grid::tolerance_bound {px py} {
    set limit 0.0
    dict for {layer value} [pitch_limits] {
        if {$value > $limit} { set limit $value }
    }
    set spread [expr {min(sqrt($px*$px + $py*$py), 2.0*$px, 2.0*$py)}]
    return [expr {(1.0 - $limit / $spread) / 2.0}]
}

# Raises an error naming the bad value; returns nothing when the grid holds.
proc dcvs::grid::check {px py {x0 0.0} {y0 0.0} {tol 0.05}} {
    foreach {name value} [list Px $px Py $py x0 $x0 y0 $y0 tolerance $tol] {
        if {![string is double -strict $value]} {
            error "dcvs: $name '$value' is not a number"
        }
    }
    if {$px <= 0 || $py <= 0} {
        error "dcvs: pitch pair {$px $py} must be positive"
    }
    foreach {name value} [list Px $px Py $py x0 $x0] {
        if {![on_5nm $value]} {
            error "dcvs: $name = $value um is off the 0.005 um manufacturing grid"
        }
    }
    if {![multiple_of $dcvs::site_width $px]} {
        error "dcvs: Px = $px um does not divide the site width $dcvs::site_width um"
    }
    if {2.0 * $px > $dcvs::site_width + 1e-9} {
        error "dcvs: Px = $px um puts the rail mcons of neighbouring sites on nearest-neighbour points (2·Px must not exceed $dcvs::site_width um)"
    }
    if {![multiple_of [expr {2.0 * $x0 + $px}] $px]} {
        error "dcvs: x0 = $x0 um is not a multiple of Px/2, so a mirror about y moves the grid"
    }
    if {![multiple_of $dcvs::row_height $py]} {
        error "dcvs: Py = $py um does not divide the row height $dcvs::row_height um"
    }
    if {abs($y0) > 1e-9} {
        error "dcvs: y0 = $y0 um; the rail centre lines must be grid rows (y0 = 0)"
    }
    if {![multiple_of [expr {$dcvs::pin_offset - $x0}] $px] && abs($dcvs::pin_offset - $x0) > 1e-9} {
        error "dcvs: the li1 pin tracks at x = $dcvs::pin_offset + k*$dcvs::pin_pitch um are not grid columns for Px = $px, x0 = $x0"
    }
    set bound [tolerance_bound $px $py]
    if {$bound <= 0} {
        error "dcvs: pitch pair {$px $py} leaves a sub-lattice pitch under the contact limit"
    }
    if {$tol < 0 || $tol >= $bound} {
        error [format "dcvs: offset tolerance %s is outside \[0, %.4f) for the pitch pair {%s %s}" $tol $bound $px $py]
    }
}

proc dcvs::grid::set_grid {px py tol {x0 0.0}} {
    check $px $py $x0 0.0 $tol
    set dcvs::grid::px $px
    set dcvs::grid::py $py
    set dcvs::grid::x0 $x0
    set dcvs::grid::tol $tol
    set dcvs::grid::on 1
}

# ============================================================================
# Coordinates
# ============================================================================

# A free build places its columns by the rules and sets colmap to them.
proc dcvs::grid::x {column} {
    variable px
    variable x0
    variable colmap
    if {[dict size $colmap] > 0} {
        if {![dict exists $colmap $column]} {
            error "dcvs: column $column has no place in the free build"
        }
        return [dict get $colmap $column]
    }
    return [expr {$x0 + $column * $px}]
}

proc dcvs::grid::y {row} {
    variable py
    variable y0
    return [expr {$y0 + $row * $py}]
}

# Offset of a point from its nearest grid point, in pitches.
proc dcvs::grid::offset {x y} {
    variable px
    variable py
    variable x0
    variable y0
    set column [expr {round(($x - $x0) / $px)}]
    set row    [expr {round(($y - $y0) / $py)}]
    set dx [expr {($x - $x0 - $column * $px) / $px}]
    set dy [expr {($y - $y0 - $row * $py) / $py}]
    return [list $column $row $dx $dy]
}
