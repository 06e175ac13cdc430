# Yosys: link the structural RTL against our Liberty files and the black boxes below.
yosys -import
set platform [expr {[info exists ::env(PLATFORM)] ? $::env(PLATFORM) : "build/platform"}]
set out [expr {[info exists ::env(BLOCK_OUT)] ? $::env(BLOCK_OUT) : "build/block"}]

foreach lib [lsort [glob $platform/unflipped_rows__*.lib]] {
    read_liberty -lib $lib
}

# DLRTP_DICE has LEF but no Liberty yet, so its model gives only its ports and the netlist keeps it as a black box.
read_verilog -lib cells/DLRTP_DICE/DLRTP_DICE.v

read_verilog flow/block/inverter_chains.v
hierarchy -check -top inverter_chains
check -assert
stat
write_verilog -noattr $out/1_synth.v
