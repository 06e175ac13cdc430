# OpenROAD: an empty floorplan with the platform's taps, written as DEF.
read_lef $::env(LEF)
read_verilog tests/cases/timing/one_inverter.v
link_design one_inverter
initialize_floorplan -site $::env(SITE) -die_area $::env(DIE) -core_area $::env(CORE)
source $::env(TAPCELL)
write_def $::env(OUT)
