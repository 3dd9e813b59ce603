bbg_clkls start-up bench: power-up with clk stopped, clk started, clk stopped again, vpw at -0.4 and 0 V

* two cells share the phases: xa with vpw at -0.400 V, xb with vpw at 0 V. vdd ramps up in
* 10 us with clk stopped low, so ph1 and ph2 follow vdd and ph0 and ph3 stay low. clk runs
* 30 periods from 12 us and stops at 15 us, and the run ends 5 us later

* supply
Vdd vdd 0 pwl(0 0 10u {vdd})

* clock generator phases as in the block bench, 0 to 1, for 30 periods
Vf0 f0 0 pulse(0 1 12.0257u 0.6n 0.6n 48.4n 100n 30)
Vf1 f1 0 pulse(1 0 12.0247u 0.6n 0.6n 50.4n 100n 30)
Vf2 f2 0 pulse(1 0 12.026u 0.6n 0.6n 47.8n 100n 30)
Vf3 f3 0 pulse(0 1 12.0244u 0.6n 0.6n 51n 100n 30)
Bph0 ph0 0 v = v(vdd) * v(f0)
Bph1 ph1 0 v = v(vdd) * v(f1)
Bph2 ph2 0 v = v(vdd) * v(f2)
Bph3 ph3 0 v = v(vdd) * v(f3)

Vpwa vpwa 0 -0.4
Vpwb vpwb 0 0
Cpwa vpwa 0 100p
Cpwb vpwb 0 100p
Xa vdd 0 vpwa vlowa auxa ph0 ph1 ph2 ph3 pa0 pa1 pa2 pa3 bbg_clkls
Xb vdd 0 vpwb vlowb auxb ph0 ph1 ph2 ph3 pb0 pb1 pb2 pb3 bbg_clkls

* the block bench's loads; the currents into vlow and out of vddaux flow only while clk runs
Ca0 pa0 vlowa 20f
Ca1 pa1 vlowa 20f
Ca2 pa2 vlowa 20f
Ca3 pa3 vlowa 20f
Cb0 pb0 vlowb 20f
Cb1 pb1 vlowb 20f
Cb2 pb2 vlowb 20f
Cb3 pb3 vlowb 20f
Iauxa auxa vlowa pwl(0 0 12u 0 12.01u 0.2u 15u 0.2u 15.01u 0)
Iauxb auxb vlowb pwl(0 0 12u 0 12.01u 0.2u 15u 0.2u 15.01u 0)
Iswa 0 vlowa pwl(0 0 12u 0 12.01u 1u 15u 1u 15.01u 0)
Iswb 0 vlowb pwl(0 0 12u 0 12.01u 1u 15u 1u 15.01u 0)
Cwella vlowa vdd 0.3p
Cwellb vlowb vdd 0.3p

.control
set num_threads=1

* node voltages for the device voltage check, without the three inner nodes of each PSP instance
save nointernals
tran 0.1n 20u 0 5n
set filetype=binary
write voltages.raw allv
let tran_points = length(time)

* vlow above the lower of vpw and vss, in each cell over the whole run
let excess_a = v(vlowa) - (v(vpwa) - abs(v(vpwa))) / 2
let excess_b = v(vlowb) - (v(vpwb) - abs(v(vpwb))) / 2
let top_a = -1
let top_b = -1
meas tran top_a max excess_a from=0 to=20u
meas tran top_b max excess_b from=0 to=20u
let vlow_excess_max_mv = 1000 * ((top_a gt top_b) ? top_a : top_b)

* vddaux above vlow at the end of the clocked part, in percent of vdd
let aux_a = -1
let aux_b = -1
let span_a = v(auxa) - v(vlowa)
let span_b = v(auxb) - v(vlowb)
meas tran aux_a avg span_a from=14.8u to=15u
meas tran aux_b avg span_b from=14.8u to=15u
let vdd_v = v(vdd)[length(time) - 1]
let vddaux_clocked_pct = 100 * ((aux_a lt aux_b) ? aux_a : aux_b) / vdd_v

if (aux_a gt 0) & (aux_b gt 0)
  print tran_points vlow_excess_max_mv vddaux_clocked_pct
else
  echo "clock level shifter start-up bench: vddaux did not rise, no figures"
end
.endc

.end
