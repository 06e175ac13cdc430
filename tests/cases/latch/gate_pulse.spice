* DLRTP_DICE GATE pulse: closed on {held}, D moves to {wanted}, then one GATE pulse high must store it
.lib "{library}" {process}
.temp {temp}
.include "{netlist}"
xlatch d gate reset_b 0 0 vpwr vpwr q DLRTP_DICE
vpwr vpwr 0 {supply}
vreset reset_b 0 {supply}
vgate gate 0 pwl(0 {supply} {close_begin} {supply} {close_end} 0 {rise_begin} 0 {rise_end} {supply} {fall_begin} {supply} {fall_end} 0)
vd d 0 pwl(0 {d_before} {turn_begin} {d_before} {turn_end} {d_after})
cq q 0 {load}
.option klu method=gear
.control
tran {step} {stop} 0 {step}
meas tran q_low min v(q) from={check_begin} to={check_end}
meas tran q_high max v(q) from={check_begin} to={check_end}
echo "pulse $&q_low $&q_high"
quit
.endc
.end
