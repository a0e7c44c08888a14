# ----------------------------------------------------------------------------
# sizing.tcl  device widths of a cell type in sizing.tcl and its CDL
# ----------------------------------------------------------------------------

namespace eval char {
    # CDL device name pattern -> sizing role, first match wins
    variable roles {
        and2 {XT* tree_t XF* tree_f XL* load XNQ* inv_n XPQ* inv_p}
        ao21 {XT3 tree_b XT* tree_t XF* tree_f XL* load XNQ* inv_n XPQ* inv_p}
        xor2 {XT* tree XF* tree XB* tree XL* load XNQ* inv_n XPQ* inv_p}
        s2d  {XIN in_tree XIP in_p XT* tree XF* tree XL* load XNQ* inv_n XPQ* inv_p}
    }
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

# CDL text with each device's w= set from widths {role w ...}
proc char::cdl_with_widths {text type widths} {
    set out {}
    foreach line [split $text "\n"] {
        set words [regexp -inline -all {\S+} $line]
        if {[string match X* [lindex $words 0]]} {
            set role [role_of $type [lindex $words 0]]
            if {![dict exists $widths $role]} { error "char: no width for role $role of $type" }
            if {![regsub {\yw=[0-9.]+} $line "w=[width_text [dict get $widths $role]]" line]} {
                error "char: CDL line without w=: $line"
            }
        }
        lappend out $line
    }
    return [join $out "\n"]
}

# Writes widths {role w ...} of one type and drive into tcl/dcvs/sizing.tcl
# and into the CDL of that cell, both under root.
proc char::apply_widths {root type drive widths} {
    set path [file join $root tcl dcvs sizing.tcl]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pattern "(\n        $type \{\n(?:\[^\n\]*\n)*?            $drive \{)(\[^\}\]*)(\})"
    set entry [join [dict map {role w} $widths { width_text $w }] " "]
    if {![regsub $pattern $text "\\1$entry\\3" text]} {
        error "char: no entry for $type drive $drive in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel

    set cdl [file join $root cells dcvs_${type}_$drive.cdl]
    set channel [open $cdl]
    set text [read $channel]
    close $channel
    set channel [open $cdl w]
    puts -nonewline $channel [cdl_with_widths $text $type $widths]
    close $channel
}
