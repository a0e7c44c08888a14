# ----------------------------------------------------------------------------
# sta.tcl  worst path of the adder block at tt and ss
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
define_corners tt ss
read_liberty -corner tt [file join $root lib oscascodegrid__tt_025C_1v80.lib]
read_liberty -corner ss [file join $root lib oscascodegrid__ss_100C_1v60.lib]
read_verilog [file join $root build block adder4.v]
link_design adder4
read_sdc [file join $root block adder4.sdc]
foreach corner {tt ss} {
    puts "== sta: worst path at $corner"
    report_checks -path_delay max -corner $corner -digits 3
}
