# ----------------------------------------------------------------------------
# lef.tcl  supply ports written with their met1 shapes first
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. harness.tcl]
set scratch [harness::start lef]
set cases [file join $harness::root tests cases lef]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# layers of one pin's port, in the order written
proc port_layers {text pin} {
    if {![regexp "PIN $pin\\y(.*?)END $pin\\y" $text -> body]} { return {} }
    return [regexp -all -inline {LAYER (\S+)} $body]
}

# ============================================================================
# Reordered supply, untouched signal
# ============================================================================

set path [file join $scratch li_first.lef]
file copy [file join $cases li_first.lef] $path
dcvs::supply_met1_first $path
set text [read_text $path]
set vgnd [port_layers $text VGND]
harness::report [expr {$vgnd eq {{LAYER met1} met1 {LAYER li1} li1}}] "VGND port starts with met1" $vgnd
set signal [port_layers $text A]
harness::report [expr {$signal eq {{LAYER li1} li1 {LAYER met1} met1}}] "signal pin A keeps its order" $signal
set before [regexp -all {RECT} [read_text [file join $cases li_first.lef]]]
set after [regexp -all {RECT} $text]
harness::report [expr {$before == $after}] "every RECT kept" "$before before, $after after"

# ============================================================================
# Garbled ports
# ============================================================================

foreach {name pattern} {shape_first "before its first LAYER" cut_short "ends inside a PORT"} {
    set path [file join $scratch $name.lef]
    file copy [file join $cases $name.lef] $path
    if {![catch {dcvs::supply_met1_first $path} message]} {
        harness::report 0 "$name.lef refused" "rewritten without error"
    } else {
        harness::report [string match "*$pattern*" $message] "$name.lef refused" $message
    }
}

# ============================================================================
# Library
# ============================================================================

foreach path [glob -nocomplain [file join $harness::root lef dcvs_*_?.lef]] {
    set text [read_text $path]
    foreach pin {VPWR VGND} {
        set layers [port_layers $text $pin]
        harness::report [expr {[lindex $layers 1] eq "met1"}] \
            "[file rootname [file tail $path]] $pin starts with met1" [lindex $layers 1]
    }
}

harness::finish
quit -noprompt
