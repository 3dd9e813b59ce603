bbg_clkls selector trip bench: vpw at which the comparator changes the rail, rising and falling

* the clock level shifter is held still: vddaux comes from an ideal source at 0.85 vdd, about
* the block bench's lowest vddaux above vlow, and each phase and its shifted copy are tied
* to vlow (phl0, phl1) or to vddaux (phl2, phl3), where every switch of the shifter is off.
* vdd ramps up in 100 ns and vpw to -60 mV, then vpw rises to +60 mV from 1 us to 11 us and
* falls back by 21 us, 12 mV/us, so that a comparator delay of 250 ns moves a trip point by
* 3 mV. the time step is held to 5 ns: with 20 ns, 14 of 20 mismatch samples stopped at a
* trip with "timestep too small"

Vdd vdd 0 pwl(0 0 100n {vdd})
Vpw vpw 0 pwl(0 0 100n -0.06 1u -0.06 11u 0.06 21u -0.06)
Vaux vddaux 0 pwl(0 0 100n {0.85 * vdd})
Xdut vdd 0 vpw vlow vddaux vlow vlow vddaux vddaux vlow vlow vddaux vddaux bbg_clkls

.control
set num_threads=1

* node voltages for the device voltage check, without the three inner nodes of each PSP instance
save nointernals
tran 0.1n 21u 0 5n
set filetype=binary
write voltages.raw allv
let tran_points = length(time)
let half = 0.425 * v(vdd)[length(time) - 1]
let gp = v(xdut.gp) - v(vlow)
let gn = v(xdut.gn) - v(vlow)

* vpw leaves the vpw side on the way up and the vss side on the way down; each switch must
* change once in each direction
let up_p = -1
let up_n = -1
let down_p = -1
let down_n = -1
meas tran up_p when gp=half fall=1 td=1u
meas tran up_n when gn=half rise=1 td=1u
meas tran down_n when gn=half fall=1 td=11u
meas tran down_p when gp=half rise=1 td=11u
let lost = (up_p lt 0) + (up_n lt 0) + (down_p lt 0) + (down_n lt 0)
let lost = lost + (up_p gt 11u) + (up_n gt 11u)
let vpw_up = -1
let vpw_down = 1
meas tran vpw_up find v(vpw) at=up_p
meas tran vpw_down find v(vpw) at=down_p
let trip_up_mv = 1000 * vpw_up
let trip_down_mv = 1000 * vpw_down
let hysteresis_mv = trip_up_mv - trip_down_mv

* both switches never on together: the least time from one switch opening to the other closing
let break_up = up_n - up_p
let break_down = down_p - down_n
let break_ns = 1e9 * ((break_up lt break_down) ? break_up : break_down)

if lost eq 0
  print tran_points trip_up_mv trip_down_mv hysteresis_mv break_ns
else
  echo "clock level shifter trip bench: $&lost switch edges not found, no figures"
end
.endc

.end
