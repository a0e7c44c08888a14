# ----------------------------------------------------------------------------
# write_bench.tcl  writes benches/balance.sp for sign-off
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {cells balance} {
    source [file join $root char $part.tcl]
}
set channel [open [file join $root benches balance.sp] w]
puts $channel [char::bench_deck]
close $channel
