bbg_amp open-loop testbench with bbg_bias

* rhold frees VAMP (1e12) or holds it at mid-supply (1m), so one netlist
* serves the loop, the held-output and the free-output cases
.param dx=0 kloop=1 rhold=1e12 ileak=1u rst=1

* supplies, the bias on its own source
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vmid mid 0 {vdd/2}
Iib vddb ibias 1u

Xbias vddb 0 ibias vbias bbg_bias
Xdut vdd 0 vbias x vamp cmp rstn bbg_amp
Vrst rstn 0 {rst*vdd}

* load as seen at VPW through the bypass
Cc vamp cmp 3p
Cl vamp 0 100p
Il 0 vamp {ileak}
Rhold vamp hold {rhold}
Vhold hold mid 0

* dc loop through the inductor, ac into X through the capacitor
Eloop xe vbias vamp mid {kloop}
Vdx xd xe {dx}
Lloop xd x 1e9
Cin x xac 1
Vac xac 0 dc 0 ac 1

.control
set num_threads=1

* closed dc loop
op
let offset_mv = (v(x) - v(vbias))*1e3
let iq_ua = -i(vdd)*1e6
let ibias_ua = -i(vddb)*1e6
print offset_mv iq_ua ibias_ua

ac dec 50 0.1 100meg
let a = v(vamp)/v(x)
let amag = mag(a)
let lag = -cph(-a)*180/pi
meas ac gain_db find vdb(a) at=1
meas ac fc_hz when amag=3 fall=1
meas ac lag_deg find lag at=fc_hz
let fc_khz = fc_hz/1e3
let pm_deg = 180 - lag_deg
print fc_khz pm_deg

* output held at mid-supply
alterparam kloop=0
alterparam rhold=1m
alterparam ileak=0
alterparam dx=0.1
reset
op
let isink_ua = -i(vhold)*1e6
print isink_ua

alterparam dx=-0.1
reset
op
let isource_ua = i(vhold)*1e6
print isource_ua

* output free, 1 uA into or out of VAMP
alterparam rhold=1e12
alterparam dx=0.1
alterparam ileak=1u
reset
op
let vout_low_mv = v(vamp)*1e3
print vout_low_mv

alterparam dx=-0.1
alterparam ileak=-1u
reset
op
let vout_high_drop_mv = (v(vdd) - v(vamp))*1e3
print vout_high_drop_mv

* reset asserted
alterparam dx=0
alterparam ileak=1u
alterparam rst=0
reset
op
let reset_mv = v(vamp)*1e3
print reset_mv
.endc

.end
