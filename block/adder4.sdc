# ----------------------------------------------------------------------------
# adder4.sdc  a combinational block timed against a virtual clock
# ----------------------------------------------------------------------------
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
