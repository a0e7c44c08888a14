# ----------------------------------------------------------------------------
# switch.tcl  switch-level walk of every legal state of a CDL
# ----------------------------------------------------------------------------
# tclsh char/switch.tcl [CELL ...] walks the CDL of each logic cell (all of
# them by default) through every legal input state and fails on a conducting
# path between a high and a low node, on a gate left undecided, and on an
# output that differs from the cell's function.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char cells.tcl]

namespace eval switch {}

# Devices {name kind drain gate source} of one subcircuit of a CDL file
proc switch::devices {path cell} {
    if {![file readable $path]} { error "switch: cannot read $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set devices {}
    set inside 0
    set ports {}
    foreach line [split $text "\n"] {
        set words [regexp -inline -all {\S+} $line]
        set first [string toupper [lindex $words 0]]
        if {$first eq ".SUBCKT"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} { set ports [lrange $words 2 end] }
            continue
        }
        if {!$inside} continue
        if {$first eq ".ENDS"} {
            if {[llength $devices] == 0} { error "switch: $cell in $path has no device" }
            return [list $ports $devices]
        }
        if {$first eq "" || [string index $first 0] eq "*"} continue
        if {[string index $first 0] ne "X" || [llength $words] < 6} {
            error "switch: unparsed line of $cell in $path: $line"
        }
        lassign $words name drain gate source bulk model
        if {[string match *nfet* $model]} {
            set kind n
        } elseif {[string match *pfet* $model]} {
            set kind p
        } else {
            error "switch: $name of $cell in $path is neither an nfet nor a pfet ($model)"
        }
        lappend devices [list $name $kind $drain $gate $source]
    }
    error "switch: no .SUBCKT $cell ending in .ENDS in $path"
}

# Root of a node in a union-find dict
proc switch::find {parents node} {
    while {[dict get $parents $node] ne $node} { set node [dict get $parents $node] }
    return $node
}

proc switch::same {a b} {
    if {[dict size $a] != [dict size $b]} { return 0 }
    dict for {key value} $a {
        if {![dict exists $b $key] || [dict get $b $key] != $value} { return 0 }
    }
    return 1
}

# Node levels of one state: driven is {node 0/1 ...} (supplies and inputs).
# Returns {levels fights undecided}, where a fight is a group of nodes that
# conducting devices join to both a high and a low driver, and undecided
# names the gates whose level the walk could not settle.
proc switch::walk {devices driven} {
    set levels $driven
    for {set pass 0} {$pass < [llength $devices] + 2} {incr pass} {
        # nodes joined by conducting devices
        set parents [dict create]
        foreach device $devices {
            foreach node [lrange $device 2 4] { dict set parents $node $node }
        }
        dict for {node level} $driven { dict set parents $node $node }
        foreach device $devices {
            lassign $device name kind drain gate source
            if {![dict exists $levels $gate]} continue
            if {[dict get $levels $gate] != ($kind eq "n")} continue
            set a [find $parents $drain]
            set b [find $parents $source]
            if {$a ne $b} { dict set parents $a $b }
        }

        # the level of each group from its drivers
        set groups [dict create]
        dict for {node level} $driven {
            dict lappend groups [find $parents $node] $level
        }
        set fights {}
        set next $driven
        dict for {node -} $parents {
            set root [find $parents $node]
            if {![dict exists $groups $root]} continue
            set found [lsort -unique [dict get $groups $root]]
            if {[llength $found] > 1} {
                if {$root ni $fights} { lappend fights $root }
                continue
            }
            dict set next $node [lindex $found 0]
        }
        if {[llength $fights] > 0} {
            set fights [lmap root $fights {
                lsort [lmap node [dict keys $parents] { expr {[find $parents $node] eq $root ? $node : [continue]} }]
            }]
            return [list $next $fights {}]
        }
        if {[same $next $levels]} break
        set levels $next
    }
    # a walk that never settles decides nothing
    if {![same $next $levels]} { return [list $levels {} [list "(no settled state)"]] }
    set undecided {}
    foreach device $devices {
        set gate [lindex $device 3]
        if {![dict exists $levels $gate] && $gate ni $undecided} { lappend undecided $gate }
    }
    return [list $levels {} [lsort $undecided]]
}

# Findings of a cell's CDL over every legal state: one message each
proc switch::check {path cell} {
    lassign [devices $path $cell] ports devices
    set info [char::cell $cell]
    set inputs [dict keys [dict get $info start]]
    set findings {}
    set count [expr {1 << [llength $inputs]}]
    for {set code 0} {$code < $count} {incr code} {
        set state {}
        set index 0
        foreach input $inputs {
            dict set state $input [expr {($code >> $index) & 1}]
            incr index
        }
        set driven [dict create VPWR 1 VPB 1 VGND 0 VNB 0]
        foreach {input complement} [dict get $info inputs] {
            dict set driven $input [dict get $state $input]
            if {$complement ne ""} { dict set driven $complement [expr {![dict get $state $input]}] }
        }
        foreach port [dict keys $driven] {
            if {$port ni $ports} { error "switch: $cell in $path has no port $port" }
        }
        lassign [walk $devices $driven] levels fights undecided
        set label [join [lmap {input level} $state { string cat $input = $level }] { }]
        foreach group $fights {
            lappend findings "$cell at $label: a conducting path joins a high and a low node through [join $group {, }]"
        }
        if {[llength $fights] > 0} continue
        if {[llength $undecided] > 0} {
            lappend findings "$cell at $label: the walk leaves the gates [join $undecided {, }] undecided"
            continue
        }
        dict for {output want} [char::evaluate $cell $state] {
            if {![dict exists $levels $output] || [dict get $levels $output] != $want} {
                set got [expr {[dict exists $levels $output] ? [dict get $levels $output] : "undriven"}]
                lappend findings "$cell at $label: $output is $got, its function gives $want"
            }
        }
    }
    return $findings
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cells $argv
    if {[llength $cells] == 0} { set cells [dict keys $char::cells] }
    set status 0
    foreach cell $cells {
        if {[catch {switch::check [file join $root cells $cell.cdl] $cell} findings]} {
            puts stderr $findings
            set status 1
            continue
        }
        if {[llength $findings] > 0} {
            foreach finding $findings { puts $finding }
            set status 1
        } else {
            puts "switch: $cell holds in every legal state"
        }
    }
    exit $status
}
