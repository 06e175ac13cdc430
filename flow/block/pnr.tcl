# OpenROAD: place and route the block on unflipped_rows_12t, from build/block/1_synth.v.
set platform [expr {[info exists ::env(PLATFORM)] ? $::env(PLATFORM) : "build/platform"}]
set out [expr {[info exists ::env(BLOCK_OUT)] ? $::env(BLOCK_OUT) : "build/block"}]
source $platform/config.tcl

# floorplan, in sites and rows
# A row of one tap pitch and a site keeps only its two end taps, so every row has the free sites that the
# widest cell may take. Six rows put the cells at about half of the core.
set core_sites [expr {$platform_tap_pitch_sites + 1}]
set core_rows 6
set margin_sites 10
set margin_rows 1

read_lef $platform_lef
read_liberty $platform_lib(tt_025C_0v50)
read_verilog $out/1_synth.v
link_design inverter_chains

set x0 [expr {$margin_sites * $platform_site_width}]
set y0 [expr {$margin_rows * $platform_row_height}]
set x1 [expr {$x0 + $core_sites * $platform_site_width}]
set y1 [expr {$y0 + $core_rows * $platform_row_height}]
initialize_floorplan -site $platform_site \
    -die_area [list 0 0 [expr {$x1 + $x0}] [expr {$y1 + $y0}]] -core_area [list $x0 $y0 $x1 $y1]
source $platform/tracks.tcl

# taps and power
source $platform/tapcell.tcl
source $platform/pdn.tcl

# placement
global_placement -skip_io
place_pins -hor_layers met3 -ver_layers met2
global_placement
detailed_placement
check_placement -verbose

# routing
set_routing_layers -signal met1-met3
global_route -congestion_iterations 50
detailed_route -droute_end_iter 20 -or_seed 1 -verbose 0
set violations [detailed_route_num_drvs]
if {$violations > 0} {
    error "detailed_route left $violations violations"
}

# fill
filler_placement $platform_fill
check_placement -verbose

# The fillers come after pdn.tcl's global connection, so connect their rails again for the powered netlist.
global_connect

# results
write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog $out/6_final.v
write_verilog -include_pwr_gnd $out/6_final_powered.v
extract_parasitics -ext_model_file $platform_rcx_rules
write_spef $out/6_final.spef
report_design_area

exec klayout -b -r flow/platform/stream.py -rd in_def=$out/6_final.def -rd lef=$platform_lef \
    -rd layer_map=$platform_layer_map -rd cells_gds=$platform_gds -rd out=$out/6_final.gds >@ stdout 2>@ stderr
