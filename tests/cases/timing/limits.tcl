# OpenSTA: a case netlist's limits report at tt, written as the block's timing writes it.
# A second corner makes OpenSTA name the corner of each pin, as it does in the block's reports.
source flow/block/limits.tcl
define_corners tt ss
read_liberty -corner tt tests/cases/timing/limits.lib
read_liberty -corner ss tests/cases/timing/limits.lib
read_verilog $::env(NETLIST)
link_design $::env(TOP)
create_clock -name ports -period 1000
set_input_delay 0 -clock ports [all_inputs]
set_output_delay 0 -clock ports [all_outputs]
set_input_transition $::env(SLEW) [all_inputs]
set_load $::env(LOAD) [all_outputs]
# the block's SDC bounds its input ports as the driving INV_1 would
if {[info exists ::env(PORT_CAPACITANCE)]} {
    set_max_capacitance $::env(PORT_CAPACITANCE) [all_inputs]
}
report_limits tt $::env(OUT)
