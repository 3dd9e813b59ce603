stand-in for the whole generator: two clock generators, the amplifier and its bias

* 795 transistors: two bbg_clkgen (386 each), bbg_amp (18) and bbg_bias (5), against
* about 800 expected for the whole generator. Both clock generators run from one clock,
* and the amplifier holds VAMP in a loop with a noise gain of 3, as in the generator.

* supply, clock and reset
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vclk clk 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)
Vrst rst_n 0 pwl(0 0 10n 0 11n {vdd})

* code as in the clock bench
Vsign sign 0 pwl(0 0 150n 0 151n {vdd} 550n {vdd} 551n 0 1350n 0 1351n {vdd} 1750n {vdd} 1751n 0)
Vmag3 mag3 0 pwl(0 0 550n 0 551n {vdd} 1350n {vdd} 1351n 0)
Vmag2 mag2 0 pwl(0 0 150n 0 151n {vdd} 950n {vdd} 951n 0)
Vmag1 mag1 0 pwl(0 0 950n 0 951n {vdd})
Vmag0 mag0 0 pwl(0 0 150n 0 151n {vdd} 550n {vdd} 551n 0 1350n 0 1351n {vdd})

* two clock generators, each with the clock bench's loads
Xclk1 vdd 0 clk rst_n sign mag0 mag1 mag2 mag3 p10 p11 p12 p13
+ a1 ab1 b1 bb1 sa1 ma10 ma11 ma12 ma13 sb1 mb10 mb11 mb12 mb13 bbg_clkgen
Xclk2 vdd 0 clk rst_n sign mag0 mag1 mag2 mag3 p20 p21 p22 p23
+ a2 ab2 b2 bb2 sa2 ma20 ma21 ma22 ma23 sb2 mb20 mb21 mb22 mb23 bbg_clkgen
C10 p10 0 200f
C11 p11 0 200f
C12 p12 0 200f
C13 p13 0 200f
C14 a1 0 100f
C15 ab1 0 100f
C16 b1 0 100f
C17 bb1 0 100f
C20 p20 0 200f
C21 p21 0 200f
C22 p22 0 200f
C23 p23 0 200f
C24 a2 0 100f
C25 ab2 0 100f
C26 b2 0 100f
C27 bb2 0 100f

* amplifier and bias, VAMP into 100 pF with 1 uA, X from a divider to mid-supply
Iib vdd ibias 1u
Xbias vdd 0 ibias vbias bbg_bias
Xamp vdd 0 vbias x vamp cmp rst_n bbg_amp
Rf vamp x 200k
Rg x mid 100k
Cc vamp cmp 3p
Cl vamp 0 100p
Il 0 vamp 1u

.control
set num_threads=1
tran 0.1n 2u 0 20n
let tran_points = length(time)
print tran_points
meas tran vamp_end_v find v(vamp) at=2u
.endc

.end
