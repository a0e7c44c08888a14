# ----------------------------------------------------------------------------
# libparse.tcl  groups and attributes of a Liberty file
# ----------------------------------------------------------------------------

namespace eval libparse {}

# Tokens of a Liberty text, comments and line continuations dropped
proc libparse::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    foreach token [regexp -all -inline {"[^"]*"|[][(){}:;,]|[^\s"(){}:;,\[\]]+} $text] {
        lappend tokens $token
    }
    return $tokens
}

# Parse tree of a Liberty text: a list of statements, each
# {group NAME ARGS BODY}, {simple NAME VALUE} or {complex NAME ARGS}
proc libparse::parse {text path} {
    set tokens [tokens $text]
    set at 0
    set body [statements $tokens at $path]
    if {$at < [llength $tokens]} {
        error "[lindex $tokens $at] without its group in $path"
    }
    return $body
}

proc libparse::statements {tokens atName path} {
    upvar 1 $atName at
    set body {}
    while {$at < [llength $tokens] && [lindex $tokens $at] ne "\}"} {
        set name [lindex $tokens $at]
        set next [lindex $tokens [expr {$at + 1}]]
        if {$next eq ":"} {
            set value [lindex $tokens [expr {$at + 2}]]
            if {[lindex $tokens [expr {$at + 3}]] ne ";"} {
                error "attribute $name in $path has no closing semicolon"
            }
            lappend body [list simple $name [string trim $value \"]]
            incr at 4
        } elseif {$next eq "("} {
            set args {}
            set at [expr {$at + 2}]
            while {$at < [llength $tokens] && [lindex $tokens $at] ne ")"} {
                set token [lindex $tokens $at]
                if {$token ne ","} { lappend args [string trim $token \"] }
                incr at
            }
            if {$at >= [llength $tokens]} { error "$name ( in $path is never closed" }
            incr at
            set after [lindex $tokens $at]
            if {$after eq "\{"} {
                incr at
                set inner [statements $tokens at $path]
                if {[lindex $tokens $at] ne "\}"} { error "group $name ([join $args ,]) in $path is never closed" }
                incr at
                lappend body [list group $name $args $inner]
            } elseif {$after eq ";"} {
                incr at
                lappend body [list complex $name $args]
            } else {
                error "$name ([join $args ,]) in $path is followed by '$after'"
            }
        } else {
            error "unparsed token '$name' in $path"
        }
    }
    return $body
}

# Statements of one kind under a body
proc libparse::find {body kind {name ""}} {
    set found {}
    foreach statement $body {
        if {[lindex $statement 0] eq $kind && ($name eq "" || [lindex $statement 1] eq $name)} {
            lappend found $statement
        }
    }
    return $found
}

proc libparse::simple {body name} {
    set found [find $body simple $name]
    if {[llength $found] == 0} { return "" }
    return [lindex $found 0 2]
}

# Numbers of an index attribute: "0.001, 0.003" or several quoted parts
proc libparse::index {body name} {
    set found [find $body complex $name]
    if {[llength $found] == 0} { return "" }
    set numbers [split [string map {" " ""} [join [lindex $found 0 2] ,]] ,]
    set numbers [lsearch -all -inline -not -exact $numbers ""]
    foreach number $numbers {
        if {![string is double -strict $number]} { error "$name holds '$number', not a number" }
    }
    return $numbers
}

# Body of the library group of a Liberty file
proc libparse::library {path} {
    if {![file readable $path]} { error "cannot read Liberty file $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set library [find [parse $text $path] group library]
    if {[llength $library] != 1} { error "$path holds no library group" }
    return [lindex $library 0 3]
}

# Table templates of a library body: name -> variable_1, variable_2,
# index_1, index_2
proc libparse::templates {library} {
    set templates [dict create]
    foreach kind {lu_table_template power_lut_template} {
        foreach template [find $library group $kind] {
            set body [lindex $template 3]
            dict set templates [lindex $template 2 0] [dict create \
                variable_1 [simple $body variable_1] variable_2 [simple $body variable_2] \
                index_1 [index $body index_1] index_2 [index $body index_2]]
        }
    }
    return $templates
}
