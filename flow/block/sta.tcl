# OpenSTA: the routed block at tt, ss and ff, with the parasitics that OpenROAD extracted.
set platform [expr {[info exists ::env(PLATFORM)] ? $::env(PLATFORM) : "build/platform"}]
set out [expr {[info exists ::env(BLOCK_OUT)] ? $::env(BLOCK_OUT) : "build/block"}]
source $platform/config.tcl
source flow/block/limits.tcl

define_corners tt ss ff
read_liberty -corner tt $platform_lib(tt_025C_0v50)
read_liberty -corner ss $platform_lib(ss_025C_0v50)
read_liberty -corner ff $platform_lib(ff_025C_0v50)
read_verilog $out/6_final.v
link_design inverter_chains
read_sdc flow/block/block.sdc
read_spef $out/6_final.spef

# setup and hold of every corner, the DLRTP_DICE pair's latch checks among them
check_setup -verbose
foreach corner {tt ss ff} {
    report_checks -corner $corner -path_delay max -to [get_ports y*] -fields {slew cap input_pins} -digits 6 \
        > $out/sta_$corner.rpt
    report_checks -corner $corner -path_delay min -to [get_pins {u_master/D u_master/RESET_B u_slave/D u_slave/RESET_B}] \
        -fields {slew cap input_pins} -digits 6 > $out/hold_$corner.rpt
    report_checks -corner $corner -path_delay max -to [get_pins u_slave/D] -fields {slew cap input_pins} -digits 6 \
        > $out/latch_$corner.rpt
    report_checks -corner $corner -path_delay max -format summary
    report_checks -corner $corner -path_delay min -format summary
    report_limits $corner $out/limits_$corner.rpt
}
