# ----------------------------------------------------------------------------
# adder4.sdc  a combinational block timed against a virtual clock
# ----------------------------------------------------------------------------
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]

# The ports see the balance bench's standard point, a 60 ps input
# transition and 5 fF on every output, because an ideal edge or an empty
# net lies below every table of the library.
set_input_transition 0.06 [all_inputs]
set_load 0.005 [all_outputs]
