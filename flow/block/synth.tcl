# Yosys: link the structural RTL against our Liberty files.
yosys -import
set platform [expr {[info exists ::env(PLATFORM)] ? $::env(PLATFORM) : "build/platform"}]
set out [expr {[info exists ::env(BLOCK_OUT)] ? $::env(BLOCK_OUT) : "build/block"}]

foreach lib [lsort [glob $platform/unflipped_rows__*.lib]] {
    read_liberty -lib $lib
}

read_verilog flow/block/inverter_chains.v
hierarchy -check -top inverter_chains
check -assert
stat
write_verilog -noattr $out/1_synth.v
