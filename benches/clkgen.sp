bbg_clkgen clock bench: cp1 phases, bank phases and bank code registers

* CLK rises at 25.5 ns + k x 100 ns, so the banks swap at the fourth and every
* fourth rise after reset: 325.5, 725.5, 1125.5, 1525.5 and 1925.5 ns.
* register a takes the code at swaps 1, 3 and 5, register b at swaps 2 and 4

* supply, clock and reset
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)
Vrst rst_n 0 pwl(0 0 10n 0 11n {vdd})

* code [sign mag3 mag2 mag1 mag0], changed midway between clock edges:
* 00000, then 10101 at 150 ns, 01100 at 550, 01010 at 950, 10011 at 1350, 00011 at 1750
Vsign sign 0 pwl(0 0 150n 0 151n {vdd} 550n {vdd} 551n 0 1350n 0 1351n {vdd} 1750n {vdd} 1751n 0)
Vmag3 mag3 0 pwl(0 0 550n 0 551n {vdd} 1350n {vdd} 1351n 0)
Vmag2 mag2 0 pwl(0 0 150n 0 151n {vdd} 950n {vdd} 951n 0)
Vmag1 mag1 0 pwl(0 0 950n 0 951n {vdd})
Vmag0 mag0 0 pwl(0 0 150n 0 151n {vdd} 550n {vdd} 551n 0 1350n 0 1351n {vdd})

Xdut vdd 0 clk rst_n sign mag0 mag1 mag2 mag3 ph0 ph1 ph2 ph3
+ bka bka_b bkb bkb_b sa ma0 ma1 ma2 ma3 sb mb0 mb1 mb2 mb3 bbg_clkgen

* loads, a guess: the level shifter's inputs on the phases, the adder's switches on the bank phases
Cph0 ph0 0 200f
Cph1 ph1 0 200f
Cph2 ph2 0 200f
Cph3 ph3 0 200f
Cbka bka 0 100f
Cbkab bka_b 0 100f
Cbkb bkb 0 100f
Cbkbb bkb_b 0 100f

.control
set num_threads=1

* node voltages for the device voltage check, without the three inner nodes of each PSP instance
save nointernals
tran 0.1n 2u 0 20n
set filetype=binary
write voltages.raw allv

let half = 0.5*v(vdd)[0]
let tran_points = length(time)

* every edge time starts at -1 s, so an edge that was not found counts as lost
let lost = 0

* cp1 phases over 19 clock cycles; ph1 and ph2 start high
let n = 19
let gap01 = vector(n)
let gap10 = vector(n)
let width0 = vector(n)
let width1 = vector(n)
let skew02 = vector(2*n)
let skew13 = vector(2*n)
let k = 1
while k le n
  let i = k - 1
  let kn = k + 1
  let r0 = -1
  let f0 = -1
  let r1 = -1
  let f1 = -1
  let f1n = -1
  let r2 = -1
  let f2 = -1
  let r3 = -1
  let f3 = -1
  meas tran r0 when v(ph0)=half rise=k
  meas tran f0 when v(ph0)=half fall=k
  meas tran r1 when v(ph1)=half rise=k
  meas tran f1 when v(ph1)=half fall=k
  meas tran f1n when v(ph1)=half fall=kn
  meas tran r2 when v(ph2)=half rise=k
  meas tran f2 when v(ph2)=half fall=k
  meas tran r3 when v(ph3)=half rise=k
  meas tran f3 when v(ph3)=half fall=k
  let lost = lost + (r0 lt 0) + (f0 lt 0) + (r1 lt 0) + (f1 lt 0) + (f1n lt 0)
  let lost = lost + (r2 lt 0) + (f2 lt 0) + (r3 lt 0) + (f3 lt 0)
  let gap01[i] = r1 - f0
  let gap10[i] = r0 - f1
  let width0[i] = f0 - r0
  let width1[i] = f1n - r1
  let skew02[2*i] = abs(r0 - f2)
  let skew02[2*i+1] = abs(f0 - r2)
  let skew13[2*i] = abs(f1 - r3)
  let skew13[2*i+1] = abs(r1 - f3)
  let k = k + 1
end
let ph_gap01_min_ns = vecmin(gap01)*1e9
let ph_gap10_min_ns = vecmin(gap10)*1e9
let ph0_width_min_ns = vecmin(width0)*1e9
let ph1_width_min_ns = vecmin(width1)*1e9
let ph02_skew_max_ns = vecmax(skew02)*1e9
let ph13_skew_max_ns = vecmax(skew13)*1e9

* bank phases: bka falls and bkb rises at swaps 1, 3 and 5, bkb falls and bka rises at 2 and 4,
* and each complement makes the opposite edge
let fa = 0*vector(3) - 1
let rb = 0*vector(3) - 1
let rab = 0*vector(3) - 1
let fbb = 0*vector(3) - 1
let ra = 0*vector(2) - 1
let fb = 0*vector(2) - 1
let fab = 0*vector(2) - 1
let rbb = 0*vector(2) - 1
let k = 1
while k le 3
  let i = k - 1
  let t = -1
  meas tran t when v(bka)=half fall=k
  let fa[i] = t
  let t = -1
  meas tran t when v(bkb)=half rise=k
  let rb[i] = t
  let t = -1
  meas tran t when v(bka_b)=half rise=k
  let rab[i] = t
  let t = -1
  meas tran t when v(bkb_b)=half fall=k
  let fbb[i] = t
  if k le 2
    let t = -1
    meas tran t when v(bka)=half rise=k
    let ra[i] = t
    let t = -1
    meas tran t when v(bkb)=half fall=k
    let fb[i] = t
    let t = -1
    meas tran t when v(bka_b)=half fall=k
    let fab[i] = t
    let t = -1
    meas tran t when v(bkb_b)=half rise=k
    let rbb[i] = t
  end
  let k = k + 1
end
let lost = lost + 3*mean(fa lt 0) + 3*mean(rb lt 0) + 3*mean(rab lt 0) + 3*mean(fbb lt 0)
let lost = lost + 2*mean(ra lt 0) + 2*mean(fb lt 0) + 2*mean(fab lt 0) + 2*mean(rbb lt 0)
let gap_ab = rb - fa
let gap_ba = ra - fb
let width_b = fb - rb[0,1]
let width_a = fa[1,2] - ra
let skew_a1 = abs(rab - fa)
let skew_a2 = abs(fab - ra)
let skew_b1 = abs(fbb - rb)
let skew_b2 = abs(rbb - fb)
let bank_gap_ab_min_ns = vecmin(gap_ab)*1e9
let bank_gap_ba_min_ns = vecmin(gap_ba)*1e9
let bank_width_min_ns = 1e9*((vecmin(width_a) lt vecmin(width_b)) ? vecmin(width_a) : vecmin(width_b))
let bank_width_max_ns = 1e9*((vecmax(width_a) gt vecmax(width_b)) ? vecmax(width_a) : vecmax(width_b))
let bka_skew_max_ns = 1e9*((vecmax(skew_a1) gt vecmax(skew_a2)) ? vecmax(skew_a1) : vecmax(skew_a2))
let bkb_skew_max_ns = 1e9*((vecmax(skew_b1) gt vecmax(skew_b2)) ? vecmax(skew_b1) : vecmax(skew_b2))

* register edges: first crossing of each output that changes, counted from the
* start of its bank's amplification and taken against the end of it
let edges = vector(17)
let j = 0
let start = 12n
let leave = fa[0]
foreach out sa ma2 ma0
  let tq = -1
  meas tran tq when v($out)=half cross=1 td=start
  let lost = lost + (tq lt 0)
  let edges[j] = tq - leave
  let j = j + 1
end
let start = ra[0]
let leave = fa[1]
foreach out sa ma3 ma2 ma1 ma0
  let tq = -1
  meas tran tq when v($out)=half cross=1 td=start
  let lost = lost + (tq lt 0)
  let edges[j] = tq - leave
  let j = j + 1
end
let start = ra[1]
let leave = fa[2]
foreach out ma3 ma0
  let tq = -1
  meas tran tq when v($out)=half cross=1 td=start
  let lost = lost + (tq lt 0)
  let edges[j] = tq - leave
  let j = j + 1
end
let start = rb[0]
let leave = fb[0]
foreach out mb3 mb2
  let tq = -1
  meas tran tq when v($out)=half cross=1 td=start
  let lost = lost + (tq lt 0)
  let edges[j] = tq - leave
  let j = j + 1
end
let start = rb[1]
let leave = fb[1]
foreach out sb mb3 mb2 mb1 mb0
  let tq = -1
  meas tran tq when v($out)=half cross=1 td=start
  let lost = lost + (tq lt 0)
  let edges[j] = tq - leave
  let j = j + 1
end
let reg_edge_min_ns = vecmin(edges)*1e9
let reg_edge_max_ns = vecmax(edges)*1e9

* both codes read as numbers midway through each bank phase and at the end
let code_a = 16*(v(sa) gt half) + 8*(v(ma3) gt half) + 4*(v(ma2) gt half) + 2*(v(ma1) gt half) + (v(ma0) gt half)
let code_b = 16*(v(sb) gt half) + 8*(v(mb3) gt half) + 4*(v(mb2) gt half) + 2*(v(mb1) gt half) + (v(mb0) gt half)
compose check_at values 300n 700n 1100n 1500n 1900n 1990n
compose want_a values 0 21 21 10 10 3
compose want_b values 0 0 12 12 19 19
let wrong = 0
let j = 0
while j lt 6
  let at = check_at[j]
  let got_a = -1
  let got_b = -1
  meas tran got_a find code_a at=at
  meas tran got_b find code_b at=at
  let wrong = wrong + (abs(got_a - want_a[j]) gt 0.5) + (abs(got_b - want_b[j]) gt 0.5)
  let j = j + 1
end
let codes_ok = wrong eq 0

* figures only from a run that found every edge
if lost eq 0
  print tran_points
  print ph_gap01_min_ns ph_gap10_min_ns ph0_width_min_ns ph1_width_min_ns
  print ph02_skew_max_ns ph13_skew_max_ns
  print bank_gap_ab_min_ns bank_gap_ba_min_ns bank_width_min_ns bank_width_max_ns
  print bka_skew_max_ns bkb_skew_max_ns
  print reg_edge_min_ns reg_edge_max_ns
  print codes_ok
else
  echo "clock bench: $&lost edges not found, no figures"
end
.endc

.end
