# ----------------------------------------------------------------------------
# suite.tcl  result lines and scratch folder of a tclsh test suite
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set count 0

# Scratch folder of the suite, under DCVS_TEST_SCRATCH as tests/run sets it
proc suite_start {name} {
    set ::suite $name
    set base [expr {[info exists ::env(DCVS_TEST_SCRATCH)] ? $::env(DCVS_TEST_SCRATCH) : "/tmp"}]
    set folder [file join $base $name.[pid]]
    file mkdir $folder
    return $folder
}

proc report {ok what {detail ""}} {
    incr ::count
    puts "[expr {$ok ? "PASS" : "FAIL"}] $::suite: $what[expr {$detail ne "" ? " ($detail)" : ""}]"
    flush stdout
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}
