# OpenSTA: every pin of the design against its max_transition and max_capacitance at one corner.
# report_check_types gives the worst pin alone unless -max_count allows every pin.
proc report_limits {corner path} {
    set count [expr {[llength [get_pins -hierarchical *]] + [llength [get_ports *]]}]
    report_check_types -max_slew -max_capacitance -corner $corner -verbose -max_count [expr {max($count, 1)}] \
        -digits 6 > $path
}
