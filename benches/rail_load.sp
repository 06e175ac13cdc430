* TAP and FILL_1: DC current and capacitance that each adds to the rails
xtap tgnd tpwr TAP
xfill fgnd fgnd fpwr fpwr FILL_1
vtpwr tpwr 0 dc {vdd} ac 1
vtgnd tgnd 0 0
vfpwr fpwr 0 dc {vdd} ac 1
vfgnd fgnd 0 0
.control
op
let tap_current_pa = abs(i(vtpwr)) * 1e12
let fill_current_pa = abs(i(vfpwr)) * 1e12
print tap_current_pa
print fill_current_pa
ac lin 1 1meg 1meg
let tap_rail_cap_ff = abs(imag(i(vtpwr))) / (2 * pi * 1e6) * 1e15
let fill_rail_cap_ff = abs(imag(i(vfpwr))) / (2 * pi * 1e6) * 1e15
print tap_rail_cap_ff
print fill_rail_cap_ff
.endc
.end
