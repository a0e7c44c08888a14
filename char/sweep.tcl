# ----------------------------------------------------------------------------
# sweep.tcl  sizing sweep of the central cells for output balance
# ----------------------------------------------------------------------------
# tclsh char/sweep.tcl schematic ?DRIVE?   grid of widths on the schematics,
#                                          tt and ss
# tclsh char/sweep.tcl extracted ?DRIVE?   the best schematic points, built
#                                          and extracted by sign-off, tt and ss
# tclsh char/sweep.tcl apply ?DRIVE?       the best extracted point of each
#                                          type into sizing.tcl and the CDL
# DRIVE is 1 (the default), 2 or 4, and TYPE ... the types swept (all by
# default). The last table goes to char/sweep_<stage>.txt at drive 1 and
# char/sweep_<stage>_<drive>.txt else, where the rows of the other types stay.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {cells balance sizing} {
    source [file join $root char $part.tcl]
}

namespace eval sweep {
    variable all_types {and2 xor2 ao21 s2d maj3}
    variable types $all_types
    variable corners {tt {tt 1.80 25} ss {ss 1.60 100}}
    variable jobs 8
    if {[info exists ::env(SWEEP_JOBS)]} { set jobs $::env(SWEEP_JOBS) }

    variable drive 1

    # widths tried on the schematic, by drive and type; roles not named keep
    # the present widths. n widths stay within one finger (0.97 um); at
    # drives 2 and 4 an inverter width is that of each of its fingers, and a
    # core factor scales the other roles of drive 1 (tcl/dcvs/sizing.tcl).
    variable grids {
        1 {
            and2 {tree_f {0.55 0.65} load {0.42 0.50 0.55} inv_n {0.75 0.84 0.97}
                  inv_p {0.42} inv_p:l {0.17 0.19}}
            ao21 {tree_b {0.42 0.55 0.65 0.84} tree_t {0.84 0.97} tree_f {0.65 0.84 0.97}
                  load {0.50 0.55 0.65}}
            xor2 {pullup {0.42 0.50} load {0.75 0.84} inv_n {0.65 0.75} inv_p {0.60 0.67 0.75}}
            s2d  {pass_p {0.55 0.70 0.84} in_tree {0.42 0.60} inv_p {0.55 0.65} load {1.00 1.20}}
            maj3 {tree_t {0.84} tree_f {0.78 0.80} load {0.72 0.75 0.78} inv_n {0.75}
                  inv_p {0.48 0.50} inv_p:l {0.16 0.17}}
        }
        2 {
            and2 {core {1.75 2} load {1.25} inv_n {0.65 0.84} inv_p {0.84 0.95} inv_p:l {0.17 0.19}}
            ao21 {core {1.5 2} inv_n {0.84 0.97} inv_p {0.42 0.50} inv_p:l {0.17 0.19}}
            xor2 {load {0.84 0.92 1.00} inv_n {0.60 0.67 0.75 0.84} inv_p {0.42}}
            s2d  {core {1.5 2} inv_n {0.84 0.97} inv_p {0.42 0.50} inv_p:l {0.17 0.19}}
            maj3 {core {1.5 2} inv_n {0.65 0.75 0.84 0.97} inv_p {0.84 0.95} inv_p:l {0.17 0.19}}
        }
        4 {
            and2 {core {1.75 2} load {1.10} inv_n {0.84 0.97} inv_p {0.46 0.50 0.56} inv_p:l {0.17}}
            ao21 {core {2} load {1.10 1.25} inv_n {0.84 0.97} inv_p {0.42 0.50 0.56} inv_p:l {0.17 0.19}}
            xor2 {pullup {0.63 0.84} load {0.84 0.95} inv_n {0.75 0.84} inv_p {0.65 0.75}}
            s2d  {core {1.5 2} inv_n {0.84 0.97} inv_p {0.42 0.50} inv_p:l {0.19}}
            maj3 {core {1.5 2} inv_n {0.75 0.84 0.97} inv_p {0.50 0.55 0.65} inv_p:l {0.17 0.19}}
        }
    }
    # best schematic points of each type built and extracted
    variable keep 4
    if {[info exists ::env(SWEEP_KEEP)]} { set keep $::env(SWEEP_KEEP) }
}

proc sweep::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc sweep::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Present sizes {role w ... role:l l ...} of a type at the sweep's drive
proc sweep::present {type} {
    variable drive
    uplevel #0 [list source [file join $::root tcl dcvs sizing.tcl]]
    if {![dict exists $::dcvs::sizing $type $drive]} {
        error "sweep: no drive $drive entry for $type in sizing.tcl"
    }
    set sizes [dict get $::dcvs::sizing $type $drive]
    if {[dict exists $::dcvs::lengths $type $drive]} {
        dict for {role length} [dict get $::dcvs::lengths $type $drive] { dict set sizes $role:l $length }
    }
    return $sizes
}

proc sweep::cell {type} {
    variable drive
    return dcvs_${type}_$drive
}

proc sweep::table {stage} {
    variable drive
    if {$drive == 1} { return [file join $::root char sweep_$stage.txt] }
    return [file join $::root char sweep_${stage}_$drive.txt]
}

# Every point of the type's grid, as widths {role w ...} over the present ones
proc sweep::points {type} {
    variable grids
    variable drive
    set points [list [present $type]]
    set partial {{}}
    dict for {role values} [dict get $grids $drive $type] {
        set grown {}
        foreach point $partial {
            foreach value $values { lappend grown [concat $point [list $role $value]] }
        }
        set partial $grown
    }
    foreach point $partial {
        lappend points [dict merge [present $type] $point]
    }
    return [lsort -unique $points]
}

proc sweep::header {corner netlists} {
    variable corners
    lassign [dict get $corners $corner] process vdd temp
    set lines [list ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process" \
        ".param vdd=$vdd" ".temp $temp" ".option reltol=1e-4"]
    foreach netlist $netlists { lappend lines ".include $netlist" }
    return $lines
}

# Runs every deck of a folder, jobs at a time, one thread each; a run that
# fails or prints no figure is an error naming its deck.
proc sweep::run_decks {folder} {
    variable jobs
    set decks [glob -nocomplain -directory $folder *.sp]
    if {[llength $decks] == 0} { error "sweep: no deck in $folder" }
    char::one_thread $folder
    exec sh -c "cd $folder && ls *.sp | xargs -P $jobs -I DECK sh -c 'timeout 600 ngspice -b DECK > DECK.log 2>&1 || echo \"failed DECK\" >> failed'"
    if {[file exists [file join $folder failed]]} {
        error "sweep: [read_file [file join $folder failed]]"
    }
    set figures [dict create]
    foreach deck $decks {
        set found 0
        set corner [lindex [split [file tail $deck] _] 0]
        foreach line [split [read_file $deck.log] "\n"] {
            if {[regexp {^(dcvs_\w+)_(skew|risefall)_pct = ([-0-9.eE+]+)$} $line -> label kind value]} {
                dict set figures [list $corner $label] $kind $value
                set found 1
            } elseif {[regexp {^(dcvs_\w+)_(tplh|tphl)_ps = ([-0-9.eE+]+)$} $line -> label kind value]} {
                dict set figures [list $corner $label] $kind $value
            }
        }
        if {!$found} { error "sweep: $deck printed no figure" }
    }
    return $figures
}

# Table rows {type widths tt_skew tt_risefall ss_skew ss_risefall score
# tt_slowest ss_slowest}, best first within each type; the slowest delays
# in ps show the drive ladder beside the balance
proc sweep::rows {figures keys_of} {
    variable types
    set rows {}
    foreach type $types {
        set cell [cell $type]
        set typed {}
        dict for {point keys} [dict get $keys_of $type] {
            set values {}
            foreach corner {tt ss} {
                set key [dict get $keys $corner]
                foreach kind {skew risefall} {
                    if {![dict exists $figures $key $kind]} { error "sweep: no $kind figure for $key" }
                    lappend values [format %.1f [dict get $figures $key $kind]]
                }
            }
            set slowest {}
            foreach corner {tt ss} {
                set key [dict get $keys $corner]
                foreach kind {tplh tphl} {
                    if {![dict exists $figures $key $kind]} { error "sweep: no $kind figure for $key" }
                }
                lappend slowest [format %.1f [expr {max([dict get $figures $key tplh], [dict get $figures $key tphl])}]]
            }
            lappend typed [list $type $point {*}$values [format %.1f [tcl::mathfunc::max {*}$values]] {*}$slowest]
        }
        lappend rows {*}[lsort -real -index 6 $typed]
    }
    return $rows
}

# rows of the types swept, with the rows of the other types kept from the
# table at path, in the order of every type
proc sweep::merged {path rows} {
    variable types
    variable all_types
    set kept {}
    if {[file exists $path]} {
        foreach row [read_table $path] {
            if {[lindex $row 0] ni $types} { lappend kept $row }
        }
    }
    set result {}
    foreach type $all_types {
        foreach row [concat $kept $rows] {
            if {[lindex $row 0] eq $type} { lappend result $row }
        }
    }
    return $result
}

proc sweep::write_table {path title rows} {
    set lines [list "# $title" \
        "# generated by char/sweep.tcl; worse of skew and rise/fall over tt and ss, in percent" \
        "# type widths tt_skew tt_risefall ss_skew ss_risefall worst tt_slowest_ps ss_slowest_ps"]
    foreach row $rows { lappend lines [list {*}$row] }
    write_file $path "[join $lines \n]\n"
}

proc sweep::read_table {path} {
    set rows {}
    foreach line [split [read_file $path] "\n"] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} count] || $count ni {7 9}} { error "sweep: unparsed line in $path: $line" }
        lappend rows $line
    }
    if {[llength $rows] == 0} { error "sweep: $path holds no row" }
    return $rows
}

# ============================================================================
# Stages
# ============================================================================

# Each deck holds a share of the points, every point a renamed copy of the
# cell, because loading the models takes most of a short run.
proc sweep::schematic {scratch} {
    variable types
    variable jobs
    set keys_of [dict create]
    set entries {}
    set netlists {}
    set index 0
    foreach type $types {
        set cell [cell $type]
        set cdl [read_file [file join $::root cells $cell.cdl]]
        foreach point [points $type] {
            incr index
            set subckt ${cell}_p$index
            set netlist [file join $scratch $subckt.cdl]
            set text [char::cdl_with_widths $cdl $type [char::expand_sizes $::root $type $sweep::drive $point]]
            if {![regsub -nocase "(\\.SUBCKT\\s+)$cell\\y" $text "\\1$subckt" text]} {
                error "sweep: no .SUBCKT $cell in its CDL"
            }
            write_file $netlist $text
            lappend entries [list $cell $subckt $subckt]
            lappend netlists $netlist
            foreach corner {tt ss} {
                dict set keys_of $type $point $corner [list $corner $subckt]
            }
        }
    }
    set share [expr {int(ceil([llength $entries] / double($jobs / 2)))}]
    set decks 0
    for {set first 0} {$first < [llength $entries]} {incr first $share} {
        set last [expr {$first + $share - 1}]
        foreach corner {tt ss} {
            write_file [file join $scratch ${corner}_$first.sp] [char::balance_deck \
                [lrange $entries $first $last] [header $corner [lrange $netlists $first $last]]]
            incr decks
        }
    }
    puts "sweep: [llength $entries] points in $decks schematic decks"
    set rows [rows [run_decks $scratch] $keys_of]
    write_table [table schematic] "schematic stage, drive $sweep::drive" [merged [table schematic] $rows]
    return $rows
}

proc sweep::extracted {scratch} {
    variable types
    variable keep
    set best [dict create]
    variable drive
    foreach row [read_table [table schematic]] {
        set type [lindex $row 0]
        if {$type ni $types} continue
        if {[dict exists $best $type] && [llength [dict get $best $type]] >= $keep} continue
        dict lappend best $type [lindex $row 1]
    }
    foreach type $types {
        if {![dict exists $best $type]} { error "sweep: the schematic table has no row of $type" }
        set present [present $type]
        if {$present ni [dict get $best $type]} { dict lappend best $type $present }
    }

    # one copy of the project for each rank, holding that rank of every type
    set keys_of [dict create]
    set ranks [tcl::mathfunc::max {*}[lmap type $types { llength [dict get $best $type] }]]
    for {set rank 0} {$rank < $ranks} {incr rank} {
        set copy [file join $scratch copy$rank]
        exec rsync -a --exclude build --exclude .git $::root/ $copy/
        set cells {}
        foreach type $types {
            set points [dict get $best $type]
            if {$rank >= [llength $points]} continue
            char::apply_widths $copy $type $drive [lindex $points $rank]
            lappend cells [cell $type]
        }
        exec make -C $copy -j$sweep::jobs CELLS=$cells cells >& [file join $copy build.log]
        exec sh -c "cd $copy && signoff extract signoff/dcvs.toml $cells" >& [file join $copy extract.log]
        foreach type $types {
            set points [dict get $best $type]
            if {$rank >= [llength $points]} continue
            set netlist [file join $copy build extracted [cell $type].spice]
            if {![file exists $netlist]} { error "sweep: no extracted netlist $netlist" }
            lappend entries($rank) [list [cell $type] [cell $type] [cell $type]_r$rank]
            lappend netlists($rank) $netlist
            foreach corner {tt ss} {
                dict set keys_of $type [lindex $points $rank] $corner [list $corner [cell $type]_r$rank]
            }
        }
        foreach corner {tt ss} {
            write_file [file join $scratch ${corner}_r$rank.sp] \
                [char::balance_deck $entries($rank) [header $corner $netlists($rank)]]
        }
    }
    set rows [rows [run_decks $scratch] $keys_of]
    write_table [table extracted] "extracted stage, drive $sweep::drive" [merged [table extracted] $rows]
    return $rows
}

# Writes the best extracted point of each type into sizing.tcl and the CDL
proc sweep::apply {} {
    variable drive
    set done {}
    foreach row [read_table [table extracted]] {
        set type [lindex $row 0]
        if {$type in $done || $type ni $sweep::types} continue
        char::apply_widths $::root $type $drive [lindex $row 1]
        lappend done $type
        puts "sweep: $type takes [lindex $row 1] (worst [lindex $row 6] %)"
    }
}

# ============================================================================
# Main
# ============================================================================

set stage [lindex $argv 0]
set sweep::drive [expr {[llength $argv] > 1 ? [lindex $argv 1] : 1}]
if {[llength $argv] > 2} { set sweep::types [lrange $argv 2 end] }
if {$stage ni {schematic extracted apply} || ![dict exists $sweep::grids $sweep::drive]
    || [llength [lmap type $sweep::types { expr {$type in $sweep::all_types ? [continue] : $type} }]] > 0} {
    puts stderr "usage: tclsh char/sweep.tcl schematic|extracted|apply ?1|2|4 ?TYPE ...??"
    exit 2
}
if {$stage eq "apply"} {
    sweep::apply
    exit 0
}

# a scratch folder for each set of types, so that sweeps of other types at
# the same drive may run beside it
set scratch [file join $root build sweep $stage$sweep::drive[join [concat {} $sweep::types] _]]
file delete -force $scratch
file mkdir $scratch
set started [clock seconds]
set rows [sweep::$stage $scratch]
foreach type $sweep::types {
    set first [lsearch -index 0 -inline $rows $type]
    puts "sweep: best $type [lindex $first 1] worst [lindex $first 6] %"
}
puts "sweep: $stage stage took [expr {[clock seconds] - $started}] s"
