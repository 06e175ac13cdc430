* DLRTP_DICE setup sweep: D rises at fixed times before GATE's last fall, one run a time
.lib "{library}" tt
.temp 25
.include "{netlist}"
xlatch d gate reset_b 0 0 vpwr vpwr q DLRTP_DICE
vpwr vpwr 0 {supply}
vreset reset_b 0 {supply}
vgate gate 0 pwl(0 {supply} {shut_begin} {supply} {shut_end} 0 {open_begin} 0 {open_end} {supply} {close_begin} {supply} {close_end} 0)
vd d 0 pwl(0 0 1 0)
cq q 0 {load}
.option klu
.control
foreach middle {d_times}
  let start = $middle - {data_ramp} / 2
  let end = start + {data_ramp}
  alter @vd[pwl] = [ 0 0 $&start 0 $&end {supply} ]
  tran 0.1n {stop} 0 2n
  meas tran early find v(q) at={early}
  meas tran late find v(q) at={late}
  echo "sweep $middle $&early $&late"
  destroy all
end
quit
.endc
.end
