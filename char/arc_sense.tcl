# ----------------------------------------------------------------------------
# arc_sense.tcl  timing_sense of each Liberty arc against its function
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] libparse.tcl]

namespace eval arcsense {}

# Liberty function over & | ! and parentheses as a Tcl expression on the
# array level; any other operator is refused rather than read loosely
proc arcsense::expression {text pins what} {
    set out ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|\S} $text] {
        switch -regexp -- $token {
            {^[01]$}     { append out $token }
            {^&$}        { append out " && " }
            {^\|$}       { append out " || " }
            {^[!()]$}    { append out $token }
            {^[A-Za-z_]} {
                if {$token ni $pins} { error "$what names $token, which is no input pin" }
                append out "\$level($token)"
            }
            default      { error "$what holds '$token'" }
        }
    }
    if {$out eq ""} { error "$what is empty" }
    set zeros [dict create]
    foreach pin $pins { dict set zeros $pin 0 }
    if {[catch {evaluate $out $zeros} message]} { error "$what does not parse: $message" }
    return $out
}

proc arcsense::evaluate {expression levels} {
    array set level $levels
    return [expr $expression]
}

# Literals of a condition A&!B_N as pin -> level
proc arcsense::condition {text pins what} {
    set literals [dict create]
    if {$text eq ""} { return $literals }
    foreach term [split $text &] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $term -> bang pin]} {
            error "$what holds the term '$term'"
        }
        if {$pin ni $pins} { error "$what names $pin, which is no input pin" }
        dict set literals $pin [expr {$bang eq "" ? 1 : 0}]
    }
    return $literals
}

# Input pairs of a cell: true rail -> complement rail or ""
proc arcsense::pairs {pins} {
    set pairs [dict create]
    foreach pin $pins {
        if {[string match *_N $pin] && [string range $pin 0 end-2] in $pins} continue
        dict set pairs $pin [expr {"${pin}_N" in $pins ? "${pin}_N" : ""}]
    }
    return $pairs
}

# A pair at one level: its true rail at value, its complement opposite
proc arcsense::set_pair {levelsName pairs true value} {
    upvar 1 $levelsName levels
    dict set levels $true $value
    set complement [dict get $pairs $true]
    if {$complement ne ""} { dict set levels $complement [expr {!$value}] }
}

# Sense of an expression when rail rises, its pair moving together, over
# every dual-rail state of the other pairs that meets the literals:
# positive_unate, negative_unate, non_unate, or none when it never moves
proc arcsense::sense {expression pairs related rail literals} {
    set others [lsearch -all -inline -not -exact [dict keys $pairs] $related]
    set rises 0
    set falls 0
    for {set mask 0} {$mask < (1 << [llength $others])} {incr mask} {
        set levels [dict create]
        foreach true $others bit [lsearch -all $others *] {
            set_pair levels $pairs $true [expr {($mask >> $bit) & 1}]
        }
        set match 1
        dict for {pin value} $literals {
            if {[dict get $levels $pin] != $value} { set match 0 }
        }
        if {!$match} continue
        set outputs {}
        foreach value {0 1} {
            set_pair levels $pairs $related [expr {$rail eq $related ? $value : !$value}]
            lappend outputs [evaluate $expression $levels]
        }
        lassign $outputs before after
        if {$after && !$before} { incr rises }
        if {$before && !$after} { incr falls }
    }
    if {$rises && $falls} { return non_unate }
    if {$rises} { return positive_unate }
    if {$falls} { return negative_unate }
    return none
}

# Every timing arc of a Liberty file against the function of its output;
# returns the number of arcs and a list of faults, and fails on a file it
# cannot read whole or that holds no arc
proc arcsense::check {path} {
    set library [libparse::library $path]
    set arcs 0
    set faults {}
    foreach cell [libparse::find $library group cell] {
        set name [lindex $cell 2 0]
        set inputs {}
        set outputs {}
        foreach pin [libparse::find [lindex $cell 3] group pin] {
            switch -- [libparse::simple [lindex $pin 3] direction] {
                input   { lappend inputs [lindex $pin 2 0] }
                output  { lappend outputs $pin }
                default { error "$name pin [lindex $pin 2 0] is neither input nor output" }
            }
        }
        set pairs [pairs $inputs]

        foreach pin $outputs {
            set output [lindex $pin 2 0]
            set body [lindex $pin 3]
            set timings [libparse::find $body group timing]
            if {[llength $timings] == 0} continue
            set function [libparse::simple $body function]
            if {$function eq ""} { error "$name/$output has timing arcs but no function" }
            set expression [expression $function $inputs "function of $name/$output"]

            foreach timing $timings {
                set group [lindex $timing 3]
                set rail [libparse::simple $group related_pin]
                set stated [libparse::simple $group timing_sense]
                set when [libparse::simple $group when]
                if {$rail ni $inputs} {
                    error "$name/$output has a timing arc from '$rail', which is no input pin"
                }
                if {$stated ni {positive_unate negative_unate non_unate}} {
                    error "$name/$output from $rail has timing_sense '$stated'"
                }
                set literals [condition $when $inputs "condition of $name/$output from $rail"]
                set arc "$name/$output from $rail[expr {$when ne "" ? " when $when" : ""}]"
                incr arcs

                set related ""
                dict for {true complement} $pairs {
                    if {$rail in [list $true $complement]} { set related $true }
                }
                set own [list $related [dict get $pairs $related]]
                if {[llength [lmap pin [dict keys $literals] { expr {$pin in $own ? $pin : [continue]} }]]} {
                    lappend faults "$arc: the condition fixes the arc's own input pair"
                    continue
                }
                set wanted [sense $expression $pairs $related $rail $literals]
                if {$wanted ne $stated} {
                    lappend faults "$arc: timing_sense $stated, the function gives $wanted"
                }
            }
        }
    }
    if {$arcs == 0} { error "$path holds no timing arc" }
    return [list $arcs $faults]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh char/arc_sense.tcl LIB ..."
        exit 2
    }
    set status 0
    foreach path $argv {
        if {[catch {arcsense::check $path} result]} {
            puts "$path: $result"
            set status 1
            continue
        }
        lassign $result arcs faults
        foreach fault $faults { puts "$path: $fault" }
        puts "$path: [llength $faults] of $arcs arcs differ from their function"
        if {[llength $faults]} { set status 1 }
    }
    exit $status
}
