# ----------------------------------------------------------------------------
# sta.tcl  worst path of the adder block at tt and ss
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block ranges.tcl]

set libraries [list \
    tt [file join $root lib oscascodegrid__tt_025C_1v80.lib] \
    ss [file join $root lib oscascodegrid__ss_100C_1v60.lib]]
exit [ranges::time_block $libraries [file join $root build block adder4.v] adder4 \
    [file join $root block adder4.sdc]]
