bbg_clkls block bench: vlow at six codes, vddaux, shifted phases, supply current, vlow during vpw slews

* vdd ramps up in 100 ns with the clocks running, so the run starts from all nodes at 0 V.
* vpw steps through six levels at 0.8 V/us, each held at least 400 ns and read over its
* last 200 ns, then slews from +0.375 to -0.400 V and back at 0.8 V/us
* window  level     read from
*   1     -0.400    0.8 us
*   2     -0.100    1.6 us
*   3     -0.025    2.1 us
*   4     +0.025    2.6 us
*   5     +0.100    3.1 us
*   6     +0.375    3.8 us

* supply
Vdd vdd 0 pwl(0 0 100n {vdd})

* clock generator phases, 0 to 1, period 100 ns, 0.6 ns edges. ph1 falls at 25 ns and ph0 rises
* 1 ns later, ph0 falls at 75 ns and ph1 rises 1 ns later, the clock generator's least gap.
* each complement overlaps its true phase by 0.3 ns at both edges, the largest skew its rows allow
Vf0 f0 0 pulse(0 1 25.7n 0.6n 0.6n 48.4n 100n)
Vf1 f1 0 pulse(1 0 24.7n 0.6n 0.6n 50.4n 100n)
Vf2 f2 0 pulse(1 0 26n 0.6n 0.6n 47.8n 100n)
Vf3 f3 0 pulse(0 1 24.4n 0.6n 0.6n 51n 100n)
Bph0 ph0 0 v = v(vdd) * v(f0)
Bph1 ph1 0 v = v(vdd) * v(f1)
Bph2 ph2 0 v = v(vdd) * v(f2)
Bph3 ph3 0 v = v(vdd) * v(f3)

* island well: an ideal source with 100 pF
Vpw vpw 0 pwl(0 0 100n -0.4 1u -0.4 1.375u -0.1 1.8u -0.1 1.894u -0.025 2.3u -0.025 2.363u 0.025
+ 2.8u 0.025 2.894u 0.1 3.3u 0.1 3.644u 0.375 4u 0.375 4.969u -0.4 5.2u -0.4 6.169u 0.375 6.4u 0.375)
Cpw vpw 0 100p

Xdut vdd 0 vpw vlow vddaux ph0 ph1 ph2 ph3 phl0 phl1 phl2 phl3 bbg_clkls

* downstream loads: the gates of cp1's switches on each shifted phase, the latches and drivers
* on vddaux, the generator's switching current into vlow, and the isolated well's junction to
* its ring, an estimate
Cl0 phl0 vlow 20f
Cl1 phl1 vlow 20f
Cl2 phl2 vlow 20f
Cl3 phl3 vlow 20f
Iaux vddaux vlow pwl(0 0 100n 0.2u)
Isw 0 vlow pwl(0 0 100n 1u)
Cwell vlow vdd 0.3p

.control
set num_threads=1

* node voltages for the device voltage check, without the three inner nodes of each PSP instance
save nointernals
tran 0.1n 6.4u 0 5n
set filetype=binary
write voltages.raw allv
let tran_points = length(time)
let vdd_v = v(vdd)[length(time) - 1]
let half = 0.5 * vdd_v
let aux = v(vddaux) - v(vlow)
let gp = v(xdut.gp) - v(vlow)
let gn = v(xdut.gn) - v(vlow)
let errp = v(vlow) - v(vpw)
let errn = v(vlow)
let lost = 0

* vlow against the rail that the selector has chosen, from the mean gate levels over each window
compose starts values 0.8u 1.6u 2.1u 2.6u 3.1u 3.8u
let errors = vector(6)
let aux_means = vector(6)
let k = 0
while k lt 6
  let t0 = starts[k]
  let t1 = t0 + 200n
  let aux_mean = -1
  let gp_mean = -1
  let gn_mean = -1
  let ep = 0
  let en = 0
  meas tran aux_mean avg aux from=t0 to=t1
  meas tran gp_mean avg gp from=t0 to=t1
  meas tran gn_mean avg gn from=t0 to=t1
  meas tran ep avg errp from=t0 to=t1
  meas tran en avg errn from=t0 to=t1
  let on_p = gp_mean gt 0.5 * aux_mean
  let on_n = gn_mean gt 0.5 * aux_mean
  let lost = lost + (on_p eq on_n) + (aux_mean lt 0)
  let errors[k] = 1000 * (on_p * ep + on_n * en)
  let aux_means[k] = aux_mean
  let k = k + 1
end
let vlow_error_m400_mv = errors[0]
let vlow_error_m100_mv = errors[1]
let vlow_error_m025_mv = errors[2]
let vlow_error_p025_mv = errors[3]
let vlow_error_p100_mv = errors[4]
let vlow_error_p375_mv = errors[5]
let vlow_error_max_mv = vecmax(abs(errors))

* vddaux above vlow: the least window mean and the least instant, in percent of vdd, and
* the least instant in volts
let vddaux_mean_min_pct = 100 * vecmin(aux_means) / vdd_v
let aux_low = 2
let k = 0
while k lt 6
  let t0 = starts[k]
  let t1 = t0 + 200n
  let low = -1
  meas tran low min aux from=t0 to=t1
  let aux_low = (low lt aux_low) ? low : aux_low
  let k = k + 1
end
let vddaux_min_pct = 100 * aux_low / vdd_v
let vddaux_min_v = aux_low
meas tran aux_high max aux from=500n to=6.4u
let vddaux_max_v = aux_high

* shifted phases in the -0.400 and +0.375 V windows: each high level 2 ns before its fall,
* each low level's distance from vlow 2 ns before its rise, over two periods. phl0 and phl3 are high from about
* 25 to 75 ns of each period, phl1 and phl2 from about 75 to 125 ns
let high_least = 2
let low_most = 0
compose high_at values 73n 73n 123n 123n
compose low_at values 123n 123n 73n 73n
foreach t0 700n 3700n
  let j = 0
  foreach phase phl0 phl3 phl1 phl2
    let k = 0
    while k lt 2
      let th = $t0 + k * 100n + high_at[j]
      let tl = $t0 + k * 100n + low_at[j]
      let vh = -1
      let vl = 1
      let vw = 0
      meas tran vh find v($phase) at=th
      meas tran vl find v($phase) at=tl
      meas tran vw find v(vlow) at=th
      let high_least = ((vh - vw) lt high_least) ? (vh - vw) : high_least
      let low_most = (abs(vl - vw) gt low_most) ? abs(vl - vw) : low_most
      let k = k + 1
    end
    let j = j + 1
  end
end
let phase_high_min_pct = 100 * high_least / vdd_v
let phase_high_min_v = high_least
let phase_low_max_mv = 1000 * low_most
let dip = v(vlow) - (v(phl0) lt v(phl1)) * v(phl0) - (v(phl0) ge v(phl1)) * v(phl1)
let dip23 = v(vlow) - (v(phl2) lt v(phl3)) * v(phl2) - (v(phl2) ge v(phl3)) * v(phl3)
let dip01_max = -1
let dip23_max = -1
meas tran dip01_max max dip from=500n to=6.4u
meas tran dip23_max max dip23 from=500n to=6.4u
let phase_dip_max_mv = 1000 * ((dip01_max gt dip23_max) ? dip01_max : dip23_max)

* non-overlap of the shifted phl0 and phl1, and skew of phl2 and phl3 to them, at vlow + vdd/2,
* over the first window's two periods
meas tran vlow_m400 avg v(vlow) from=800n to=1u
let level = vlow_m400 + half
let gaps01 = vector(2)
let gaps10 = vector(2)
let skews = vector(8)
let k = 0
while k lt 2
  let td = 800n + k * 100n
  let r0 = -1
  let f0 = -1
  let r1 = -1
  let f1 = -1
  let r2 = -1
  let f2 = -1
  let r3 = -1
  let f3 = -1
  meas tran f1 when v(phl1)=level fall=1 td=td
  meas tran r0 when v(phl0)=level rise=1 td=td
  meas tran f0 when v(phl0)=level fall=1 td=td
  meas tran r1 when v(phl1)=level rise=1 td=td
  meas tran f2 when v(phl2)=level fall=1 td=td
  meas tran r2 when v(phl2)=level rise=1 td=td
  meas tran r3 when v(phl3)=level rise=1 td=td
  meas tran f3 when v(phl3)=level fall=1 td=td
  let lost = lost + (r0 lt 0) + (f0 lt 0) + (r1 lt 0) + (f1 lt 0)
  let lost = lost + (r2 lt 0) + (f2 lt 0) + (r3 lt 0) + (f3 lt 0)
  let gaps10[k] = r0 - f1
  let gaps01[k] = r1 - f0
  let skews[4*k] = abs(f2 - r0)
  let skews[4*k+1] = abs(r2 - f0)
  let skews[4*k+2] = abs(r3 - f1)
  let skews[4*k+3] = abs(f3 - r1)
  let k = k + 1
end
let ph_gap01_min_ns = 1e9 * vecmin(gaps01)
let ph_gap10_min_ns = 1e9 * vecmin(gaps10)
let ph_skew_max_ns = 1e9 * vecmax(skews)

* vdd current in the -0.400 V window: the charge each phase delivers on its rising side, which
* the clock generator draws from vdd, and the cell's own vdd pin
let drawn = (-i(bph0) + abs(i(bph0)) - i(bph1) + abs(i(bph1)) - i(bph2) + abs(i(bph2)) - i(bph3) + abs(i(bph3))) / 2
let idd_phases = -1
let idd_pin = 0
meas tran idd_phases avg drawn from=800n to=1u
meas tran idd_pin avg i(vdd) from=800n to=1u
let idd_mean_ua = 1e6 * (idd_phases - idd_pin)

* vlow above the lower of vpw and vss, from 600 ns on, after the start from 0 V has settled
let excess = v(vlow) - (v(vpw) - abs(v(vpw))) / 2
let excess_max = -1
meas tran excess_max max excess from=600n to=6.4u
let vlow_excess_max_mv = 1000 * excess_max

* figures only from a run in which every window chose one rail and every edge was found
if lost eq 0
  print tran_points
  print vlow_error_m400_mv vlow_error_m100_mv vlow_error_m025_mv
  print vlow_error_p025_mv vlow_error_p100_mv vlow_error_p375_mv vlow_error_max_mv
  print vddaux_mean_min_pct vddaux_min_pct vddaux_min_v vddaux_max_v
  print phase_high_min_pct phase_high_min_v phase_low_max_mv phase_dip_max_mv
  print ph_gap01_min_ns ph_gap10_min_ns ph_skew_max_ns
  print idd_mean_ua vlow_excess_max_mv
else
  echo "clock level shifter bench: $&lost windows or edges undecided, no figures"
end
.endc

.end
