* DLRTP_DICE write, hold and reset
xdut d gate reset_b vgnd vgnd vpwr vpwr q DLRTP_DICE
vpwr vpwr 0 dc {vdd}
vgnd vgnd 0 0
cq q 0 2f

* phases, each checked at its end
*  1  reset with GATE low and Q = 1    Q = 0
*  2  release, then write 1            Q = 1
*  3  hold with D = 0                  Q = 1
*  4  write 0                          Q = 0
*  5  hold with D = 1                  Q = 0
*  6  write 1                          Q = 1
*  7  reset with GATE low and Q = 1    Q = 0
*  8  release, then write 1            Q = 1
*  9  reset with GATE high and D = 1   Q = 0
* 10  GATE low, then release, D = 1    Q = 0
* 11  write 1                          Q = 1
* At 0.5 V a gate delay reaches hundreds of ns at ss and sf, and the slowest settling time printed
* below is 1184 ns (write_0_ns at sf on the extracted netlist). Every write and reset is therefore given
* 3 us, and D changes 0.5 us after GATE falls, well after the enables have closed. Each hold keeps D
* opposite for 11 us.
.param edge = 10n
.param window = 3u
.param gap = 0.5u
.param hold = 11u
.param reset_1 = 2u
.param end_1 = {reset_1 + window}
.param write_2 = {end_1 + gap}
.param end_2 = {write_2 + window}
.param end_3 = {end_2 + gap + hold}
.param end_4 = {end_3 + window}
.param end_5 = {end_4 + gap + hold}
.param end_6 = {end_5 + window}
.param reset_7 = {end_6 + gap}
.param end_7 = {reset_7 + window}
.param write_8 = {end_7 + gap}
.param end_8 = {write_8 + window}
.param end_9 = {end_8 + window}
.param release_10 = {end_9 + gap}
.param end_10 = {release_10 + window}
.param end_11 = {end_10 + window}
.param stop = {end_11 + gap}

* stimulus
* The operating point is a transparent write of 1, and GATE falls at 1 us, so phase 1 clears a stored 1.
vgate gate 0 pwl(0 {vdd} 1u {vdd} {1u + edge} 0
+ {write_2} 0 {write_2 + edge} {vdd} {end_2} {vdd} {end_2 + edge} 0
+ {end_3} 0 {end_3 + edge} {vdd} {end_4} {vdd} {end_4 + edge} 0
+ {end_5} 0 {end_5 + edge} {vdd} {end_6} {vdd} {end_6 + edge} 0
+ {write_8} 0 {write_8 + edge} {vdd} {end_9} {vdd} {end_9 + edge} 0
+ {end_10} 0 {end_10 + edge} {vdd} {end_11} {vdd} {end_11 + edge} 0)
vd d 0 pwl(0 {vdd} {end_2 + gap} {vdd} {end_2 + gap + edge} 0
+ {end_4 + gap} 0 {end_4 + gap + edge} {vdd})
vreset reset_b 0 pwl(0 {vdd} {reset_1} {vdd} {reset_1 + edge} 0 {end_1} 0 {end_1 + edge} {vdd}
+ {reset_7} {vdd} {reset_7 + edge} 0 {end_7} 0 {end_7 + edge} {vdd}
+ {end_8} {vdd} {end_8 + edge} 0 {release_10} 0 {release_10 + edge} {vdd})

.csparam supply = {vdd}
.csparam edge = {edge}
.csparam stop = {stop}
.csparam end_1 = {end_1}
.csparam end_2 = {end_2}
.csparam end_3 = {end_3}
.csparam end_4 = {end_4}
.csparam end_5 = {end_5}
.csparam end_6 = {end_6}
.csparam end_7 = {end_7}
.csparam end_8 = {end_8}
.csparam end_9 = {end_9}
.csparam end_10 = {end_10}
.csparam end_11 = {end_11}
.csparam write_2 = {write_2}
.csparam reset_7 = {reset_7}
.csparam release_10 = {release_10}

.control
tran 10n $&stop

* phase-end checks
* meas prints its result, so it goes to /dev/null and only the figures below read as name = number.
* A probe that meas cannot read keeps the mid-rail value and counts as a miss.
compose checks values $&end_1 $&end_2 $&end_3 $&end_4 $&end_5 $&end_6
+ $&end_7 $&end_8 $&end_9 $&end_10 $&end_11
compose levels values 0 1 1 0 0 1 0 1 0 0 1
compose in_phase values 1 1 0 1 0
let failures = 0
let margin_mv = 1e6
let k = 0
while k lt length(checks)
  let when = checks[k]
  let missed = 0
  let j = 0
  foreach probe q xdut.x1 xdut.x2 xdut.x3 xdut.x4
    let expected = levels[k] * in_phase[j] + (1 - levels[k]) * (1 - in_phase[j])
    let seen = supply / 2
    meas tran seen find v($probe) at=$&when > /dev/null
    let margin = (2 * expected - 1) * (seen - supply / 2) - 0.4 * supply
    if margin lt 0
      let missed = 1
      echo miss: v($probe) reads $&seen V at $&when s where level $&expected is expected
    end
    if margin * 1000 lt margin_mv
      let margin_mv = margin * 1000
    end
    let j = j + 1
  end
  let failures = failures + missed
  let k = k + 1
end
print failures
print margin_mv

* release disturbance
* Releasing RESET_B with GATE low must leave Q = 0 while D = 1. The figure is the furthest any storage node
* strays from its level during phase 10.
let release_disturb_mv = 0
let j = 0
foreach probe xdut.x1 xdut.x2 xdut.x3 xdut.x4
  let stray = supply
  let low = 0
  if in_phase[j + 1]
    meas tran stray max v($probe) from=$&release_10 to=$&end_10 > /dev/null
  else
    meas tran low min v($probe) from=$&release_10 to=$&end_10 > /dev/null
    let stray = supply - low
  end
  if stray * 1000 gt release_disturb_mv
    let release_disturb_mv = stray * 1000
  end
  let j = j + 1
end
print release_disturb_mv

* settling times
* Each runs from the 50% point of the GATE or RESET_B edge to the moment, interpolated between time steps,
* after which all five nodes stay inside their bands for the rest of the phase. A node already inside its
* band adds nothing, and one that never arrives gives the whole phase.
compose starts values $&write_2 $&end_3 $&reset_7 $&end_8
compose finishes values $&end_2 $&end_4 $&end_7 $&end_9
compose rising values 1 0 0 0
let index = vector(length(time))
let k = 0
foreach figure write_1_ns write_0_ns reset_ns reset_gate_high_ns
  let start = starts[k] + edge / 2
  let phase = (time gt start) * (time lt finishes[k])
  let last = start
  let j = 0
  foreach probe q xdut.x1 xdut.x2 xdut.x3 xdut.x4
    let wave = v($probe)
    if rising[k] * in_phase[j] + (1 - rising[k]) * (1 - in_phase[j])
      let band = 0.9 * supply
      let outside = wave lt band
    else
      let band = 0.1 * supply
      let outside = wave gt band
    end
    let n = vecmax(index * outside * phase)
    if n gt 0
      let crossing = finishes[k]
      if phase[n + 1]
        let crossing = time[n] + (time[n + 1] - time[n]) * (band - wave[n]) / (wave[n + 1] - wave[n])
      end
      if crossing gt last
        let last = crossing
      end
    end
    let j = j + 1
  end
  let $figure = (last - start) * 1e9
  print $figure
  let k = k + 1
end
.endc
.end
