# The inverter chains are timed from the inputs to the outputs against a virtual clock. The DLRTP_DICE pair
# has no Liberty yet, so its paths are not timed, and clk is an input like any other.
# At 0.5 V an INV_1 stage takes about 10 ns at tt and 50 ns at ss.
create_clock -name ports -period 500
set_input_delay 0 -clock ports [all_inputs]
set_output_delay 0 -clock ports [all_outputs]

# ports driven and loaded as by one INV_1
set_input_transition 6 [all_inputs]
set_load 0.0032 [all_outputs]
