# ----------------------------------------------------------------------------
# sizing.tcl  device widths of a cell type in sizing.tcl and its CDL
# ----------------------------------------------------------------------------

namespace eval char {
    # CDL device name pattern -> sizing role, first match wins
    variable roles {
        and2 {XT* tree_t XF* tree_f XL* load XNQ* inv_n XPQ* inv_p}
        ao21 {XT3 tree_b XT6 tree_b XT* tree_t XF* tree_f XU* pullup XL* load XNQ* inv_n XPQ* inv_p}
        xor2 {XT* tree XF* tree XB* tree XU* pullup XL* load XNQ* inv_n XPQ* inv_p}
        maj3 {XT* tree_t XF* tree_f XU* pullup XL* load XNQ* inv_n XPQ* inv_p}
        s2d  {XIN* in_tree XIP* in_p XGN* pass_n XGP* pass_p XT* tree XF* tree XL* load XNQ* inv_n XPQ* inv_p}
    }
}

# Sizes of a type at one drive are {role w ... role:l l ...}: a width for
# every role, and a channel length for each role drawn longer than the
# minimum.

namespace eval char {
    variable min_length 0.15
}

# A width as the CDL and sizing.tcl write it: 0.84, 0.425, 1.00
proc char::width_text {w} {
    set text [format %.3f $w]
    regsub {0$} $text {} text
    return $text
}

proc char::role_of {type device} {
    variable roles
    if {![dict exists $roles $type]} { error "char: no sizing roles for type '$type'" }
    foreach {pattern role} [dict get $roles $type] {
        if {[string match $pattern $device]} { return $role }
    }
    error "char: device $device of $type has no sizing role"
}

# Sizes of a type and drive with the width of every role spelled out: a
# drive-2 or drive-4 entry that holds a core factor gives the core roles
# their finger widths from drive 1 of the sizing table under root.
proc char::expand_sizes {root type drive sizes} {
    if {$drive == 1 || ![dict exists $sizes core]} {
        return $sizes
    }
    namespace eval ::dcvs {}
    foreach part {topology sizing} {
        uplevel #0 [list source [file join $root tcl dcvs $part.tcl]]
    }
    set widths {}
    dict for {key value} $sizes {
        if {![string match *:l $key]} { dict set widths $key $value }
    }
    dict set ::dcvs::sizing $type $drive $widths
    set expanded $sizes
    foreach role [dict keys [dict get $::dcvs::sizing $type 1]] {
        if {![dict exists $expanded $role]} {
            dict set expanded $role [::dcvs::width $type $drive $role]
        }
    }
    dict unset expanded core
    return $expanded
}

# CDL text with each device's w= and l= set from its role's sizes
proc char::cdl_with_widths {text type sizes} {
    variable min_length
    set out {}
    foreach line [split $text "\n"] {
        set words [regexp -inline -all {\S+} $line]
        if {[string match X* [lindex $words 0]]} {
            set role [role_of $type [lindex $words 0]]
            if {![dict exists $sizes $role]} { error "char: no width for role $role of $type" }
            if {![regsub {\yw=[0-9.]+} $line "w=[width_text [dict get $sizes $role]]" line]} {
                error "char: CDL line without w=: $line"
            }
            set length [expr {[dict exists $sizes $role:l] ? [dict get $sizes $role:l] : $min_length}]
            if {![regsub {\yl=[0-9.]+} $line "l=[width_text $length]" line]} {
                error "char: CDL line without l=: $line"
            }
        }
        lappend out $line
    }
    return [join $out "\n"]
}

# The entry of a type and drive in one table of tcl/dcvs/sizing.tcl text,
# the table being the first after the line that opens it
proc char::set_entry {text table type drive entry path} {
    set start [string first "variable $table \{" $text]
    if {$start < 0} { error "char: no table $table in $path" }
    set head [string range $text 0 [expr {$start - 1}]]
    set tail [string range $text $start end]
    set pattern "(\n        $type \{\n(?:\[^\n\]*\n)*?            $drive \{)(\[^\}\]*)(\})"
    if {![regsub $pattern $tail "\\1$entry\\3" tail]} {
        error "char: no $table entry for $type drive $drive in $path"
    }
    return $head$tail
}

# Writes sizes of one type and drive into tcl/dcvs/sizing.tcl and into the
# CDL of that cell, both under root.
proc char::apply_widths {root type drive sizes} {
    set path [file join $root tcl dcvs sizing.tcl]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set widths {}
    set lengths {}
    dict for {key value} $sizes {
        if {[string match *:l $key]} {
            lappend lengths [string range $key 0 end-2] [width_text $value]
        } elseif {$key eq "core"} {
            lappend widths core [expr {$value + 0}]
        } else {
            lappend widths $key [width_text $value]
        }
    }
    set text [set_entry $text sizing $type $drive [join $widths " "] $path]
    set text [set_entry $text lengths $type $drive [join $lengths " "] $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel

    set cdl [file join $root cells dcvs_${type}_$drive.cdl]
    set channel [open $cdl]
    set text [read $channel]
    close $channel
    set channel [open $cdl w]
    puts -nonewline $channel [cdl_with_widths $text $type [expand_sizes $root $type $drive $sizes]]
    close $channel
}
