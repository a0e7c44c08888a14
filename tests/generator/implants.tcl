# ----------------------------------------------------------------------------
# implants.tcl  implant bands and tap stripes in the written GDS
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]

set scratch [harness::start implants]

# ============================================================================
# Expected bands along a vertical line through the cell
# ============================================================================

# cell  type  nsdm intervals                      psdm intervals
set expected {
    dcvs_tap_1  tap   {{0 0.41} {1.07 1.66} {2.26 2.92}}  {{0.41 1.07} {1.66 2.26} {2.92 3.33}}
    dcvs_and2_1 and2  {{0 1.66}}                          {{1.66 3.33}}
    dcvs_xor2_1 xor2  {{0 1.66}}                          {{1.66 3.33}}
}

proc same_intervals {found wanted} {
    if {[llength $found] != [llength $wanted]} { return 0 }
    foreach a $found b $wanted {
        foreach u $a v $b {
            if {abs($u - $v) > 0.001} { return 0 }
        }
    }
    return 1
}

# The tap keeps three rectangles in each implant only when the mask hints
# survive Magic's handling of long cell names.
foreach {name type nsdm psdm} $expected {
    if {[catch {dcvs::cell $type -out $scratch} made]} {
        harness::report 0 "$name builds" $made
        continue
    }
    set rects [dcvs::gds::read_rects [file join $scratch gds $name.gds]]
    set x 0.48
    foreach {label key wanted} [list nsdm 93/44 $nsdm psdm 94/20 $psdm areaid 81/4 {{0 3.33}}] {
        set found [lmap piece [dcvs::gds::cross_y [dcvs::gds::dict_get $rects $key] $x] {
            lmap value $piece {format %.3f $value}
        }]
        harness::report [same_intervals $found $wanted] "$name $label at x = $x" "found $found"
    }
}

# ============================================================================
# Bands of a cell loaded back from its .mag
# ============================================================================

set folder [file join $scratch mag]
foreach {name type nsdm psdm} $expected {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    if {[catch {load [file join $folder $name]} message]} {
        harness::report 0 "$name loads from its .mag" $message
        continue
    }
    set path [file join $scratch $name.reloaded.gds]
    gds write $path
    set rects [dcvs::gds::read_rects $path]
    foreach {label key wanted} [list nsdm 93/44 $nsdm psdm 94/20 $psdm] {
        set found [lmap piece [dcvs::gds::cross_y [dcvs::gds::dict_get $rects $key] 0.48] {
            lmap value $piece {format %.3f $value}
        }]
        harness::report [same_intervals $found $wanted] "$name $label after a .mag reload" "found $found"
    }
}

harness::finish
quit -noprompt
