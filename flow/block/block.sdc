# The inverter chains are timed from the inputs to the outputs against a virtual clock, and the DLRTP_DICE
# master and slave pair against clk, which samples d as it rises. At 0.5 V an INV_1 stage takes about 10 ns
# at tt and 50 ns at ss, and a DLRTP_DICE write up to 400 ns at ss, so clk has a 2 us period.
create_clock -name ports -period 500
create_clock -name clk -period 2000 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_delay 0 -clock ports [get_ports {a0 a1 a2 a3}]
set_output_delay 0 -clock ports [get_ports {y0 y1 y2 y3 y4 y5 y6 y7}]
# d and reset_b come from a register on clk. The earliest they move is that register's clock-to-Q, taken
# as 200 ns (a DLRTP_DICE GATE to Q is 100 to 370 ns at tt and ss), which covers the master's GATE coming
# late through u_clk_b.
set_input_delay -max 0 -clock clk [get_ports {d reset_b}]
set_input_delay -min 200 -clock clk [get_ports {d reset_b}]
set_output_delay 0 -clock clk [get_ports q]

# ports driven and loaded as by one INV_1, whose max_capacitance bounds each input's net
set_input_transition 6 [all_inputs]
set_max_capacitance 0.05 [get_ports {a0 a1 a2 a3 clk d reset_b}]
set_load 0.0032 [all_outputs]
