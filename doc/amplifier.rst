Amplifier and bias
==================

The generator's amplifier is a two-stage Miller amplifier built from
``sg13_lv_nmos`` and ``sg13_lv_pmos`` only. Its first stage is a pair of NMOS
transistors with their sources on VSS and a PMOS mirror load. The second
stage is a PMOS output transistor driven from the high-impedance node CMP and
an NMOS output transistor driven by a feed-forward copy of the input current,
so the output sinks in class AB. The bias cell ``bbg_bias`` turns the 1 uA
reference current into the gate voltage VBIAS, which is both the amplifier's
non-inverting input and the reference that sets every current in the
amplifier.

In the generator, VAMP reaches the well node VPW through the bypass M5 in
forward bias (VPW = VAMP) or through the pump CP1 in reverse bias
(VPW = VAMP - VDD). VPW carries 100 pF to VSS and 1 uA flows into it. The
compensation capacitor CC = 3 pF runs from VPW to CMP. The adder's summing
node X drives INN, and the adder's noise gain of about 3 sets a feedback
factor of about 1/3.

Ports
-----

``bbg_bias VDD VSS IBIAS VBIAS``

=======  =========  ==========================================================
Port     Direction  Function
=======  =========  ==========================================================
VDD      supply     positive supply
VSS      supply     ground, sources and bulks of the NMOS devices
IBIAS    input      1 uA reference current flowing into the cell
VBIAS    output     gate voltage of one NMOS unit carrying the reference
=======  =========  ==========================================================

``bbg_amp VDD VSS INP INN VAMP CMP RST_N``

=======  =========  ==========================================================
Port     Direction  Function
=======  =========  ==========================================================
VDD      supply     positive supply
VSS      supply     ground, sources and bulks of the NMOS devices
INP      input      non-inverting input, tied to VBIAS
INN      input      inverting input, tied to the summing node X
VAMP     output     amplifier output, reaches VPW through M5 or CP1
CMP      analog     first-stage output, the Miller node for CC
RST_N    input      reset, active low; pulls VAMP to VSS
=======  =========  ==========================================================

Bias
----

IBIAS flows into the diode XMB1 (2u/4u), which XMB2 mirrors into the PMOS
diode XMB3. XMB4 mirrors that current into XMB5, a diode-connected NMOS of
exactly the unit size of the input pair (w=4u l=4.8u). VBIAS is therefore
the gate voltage at which one unit carries IBIAS, and every NMOS in the
amplifier whose gate sits at VBIAS, with its source on VSS, carries IBIAS
times its number of units. The bias draws three times IBIAS from its supply
when IBIAS is taken from the same supply.

Input stage
-----------

Each side of the pair is two units in parallel (XM1A and XM1B on INN, XM2A
and XM2B on INP), so each side carries 2 x IBIAS when INN equals VBIAS. The
loads XM3A, XM3B (diode) and XM4A, XM4B are PMOS units of w=4u l=2u.

The pair has no tail source. INP is held at VBIAS and the loop holds INN
within the offset of VBIAS, so the common-mode input never moves and the
replica in ``bbg_bias`` defines the pair current alone. A tail would add no
rejection here and would cap the current of each side at the tail current.
Without it, a large input step raises the INN side current exponentially
rather than steering a fixed current, which the sink path below relies on,
and the sources need no headroom (D1 sits at 0.39 V at ss_cold_low in run
S2).

Output stage and the class-AB sink
----------------------------------

XMP (w=36u l=2u, nine load units) is driven from CMP and sources current
into VAMP. XMN (w=16u l=2u) sinks current and is driven from D5, not from
CMP. The current into D5 is built as follows:

* XM5 (w=8u l=2u, the width of one load side) copies the INN side current.
* XMS (w=6u l=4.8u, 1.5 units, gate on INP) removes three quarters of the
  INP side current.
* The difference, 0.5 x IBIAS at balance, flows into the diode XM6
  (w=1u l=2u), which XMN mirrors with a ratio of 16.

At balance XMN therefore carries about 8 x IBIAS and XMP the same less the
1 uA load. When X rises, the INN side current grows and XMN sinks many
times its quiescent current. When X falls, the INN side current drops below
three quarters of the INP side current, XM6 turns off, XMN turns off, and M2
pulls CMP towards VSS so that XMP sources with its full gate drive.

Reset
-----

RST_N low drives the inverter XMI1/XMI2 to RST high. XMR1 pulls CMP to VDD,
so XMP is off. XMR2 pulls D5 to VSS, so XMN is off. XMR3 (w=4u l=0.13u)
pulls VAMP to VSS. The bias and the first stage keep running in reset.

Testbench
---------

``benches/amp.sp`` is an open-loop testbench of ``bbg_amp`` with
``bbg_bias`` in signoff's deck form. The amplifier runs from VDD and the
bias from a separate source of the same voltage. IBIAS is an ideal 1 uA
source from the bias supply, so ``ibias_ua`` includes it. RST_N is at VDD.
CC = 3 pF runs from VAMP to CMP, and VAMP carries 100 pF and 1 uA into it,
standing in for VPW through an ideal bypass. A voltage-controlled source
sets X = VBIAS + (VAMP - VDD/2) through a 1e9 H inductor, which closes the
loop at DC with VAMP at mid-supply. The AC drive enters X through 1 F. The
deck then changes parameters with ``alterparam`` and ``reset`` for the
held-output, free-output and reset cases. It probes ports only, as a run on
the extracted netlists requires. No layout existed to run it on them yet.

=====================  ======  ===============================================
Figure                 Unit    Condition
=====================  ======  ===============================================
``gain_db``            dB      open-loop gain from X to VAMP at 1 Hz
``offset_mv``          mV      V(X) - V(VBIAS) with the DC loop closed
``fc_khz``             kHz     frequency where the open-loop gain falls to 3
``pm_deg``             deg     180 less the phase lag of -A at ``fc_khz``
``iq_ua``              uA      VDD current of ``bbg_amp`` in the closed loop
``ibias_ua``           uA      bias supply current, IBIAS source included
``isink_ua``           uA      X = VBIAS + 100 mV, VAMP held at VDD/2
``isource_ua``         uA      X = VBIAS - 100 mV, VAMP held at VDD/2
``vout_low_mv``        mV      VAMP, X = VBIAS + 100 mV, 1 uA into VAMP
``vout_high_drop_mv``  mV      VDD - VAMP, X = VBIAS - 100 mV, 1 uA out
``reset_mv``           mV      VAMP, RST_N low, X = VBIAS, 1 uA into VAMP
=====================  ======  ===============================================

Runs
----

Every figure below names one of these runs. All are on the schematics;
no layout existed when they were made.

====  ========================================================================
Run   What was run
====  ========================================================================
S1    ``signoff sim signoff/bbg.toml amp --schematic --corner C`` for C in
      tt, ss_cold_low and ff_hot_high
S2    ngspice ``op`` of the same closed-loop circuit with the device
      quantities ``ids``, ``gm``, ``gds``, ``vth`` and ``cgg`` and the
      inner node voltages printed, at tt and at the MOS corners and
      temperatures of ss_cold_low and ff_hot_high, and of the two
      held-output cases at tt; device quantities can't be read on an
      extracted netlist, so this probe is kept out of the testbench
S3    ``signoff sim CONFIG amp --schematic --samples 200`` at all three
      corners, where CONFIG is ``signoff/bbg.toml`` plus a row on
      ``amp.offset_mv`` and one on ``amp.iq_ua`` with ``samples = 200``;
      200 mismatch samples a corner with signoff's fixed seed
S4    ngspice ``op`` of one ``sg13_lv_pmos`` w=4u l=2u at VSD = 0.6 V and
      VSG = 0.8 V and 1.2 V, and of one ``sg13_lv_nmos`` w=4u l=0.13u at
      VGS = 1.2 V and VDS = 1 mV, at tt and 27 C
S5    S1 and S3 on a copy of the schematics with the w=8u l=9.6u unit
      described under Limitations, outside the tree
====  ========================================================================

Results
-------

Schematic figures from run S1.

=====================  ======  =======  ===========  ===========
Figure                 Unit    tt       ss_cold_low  ff_hot_high
=====================  ======  =======  ===========  ===========
``gain_db``            dB      63.43    61.72        63.41
``offset_mv``          mV      -0.170   +0.782       -0.781
``fc_khz``             kHz     458.2    429.7        382.1
``pm_deg``             deg     69.2     71.8         67.9
``iq_ua``              uA      21.29    10.96        26.11
``ibias_ua``           uA      3.24     2.93         3.36
``isink_ua``           uA      119.0    124.8        93.4
``isource_ua``         uA      461.7    206.1        504.8
``vout_low_mv``        mV      1.14     0.90         1.79
``vout_high_drop_mv``  mV      0.78     0.95         1.64
``reset_mv``           mV      0.158    0.295        0.179
=====================  ======  =======  ===========  ===========

Design calculation
------------------

The hand figures are for tt. Small-signal quantities (gm, gds, VT) are read
from the operating point of run S2, and the figures they predict are
compared with runs S1 and S3, which measure them by other means.

Currents
~~~~~~~~

The ideal unit ratios give the design intent. The corrected column adds, to
each mirror, the error from its unequal drain voltages, (1 + dVDS x gds/ID)
with gds/ID averaged over the two devices, and for XMS the 8.4 mV lower
threshold of its 6 um wide channel against the 4 um unit (both from S2).

=========================  =====  =========  =============  ============
Branch                     Ratio  Ideal, uA  Corrected, uA  S2 at tt, uA
=========================  =====  =========  =============  ============
XMB2 and XMB3              1      1.00       1.11           1.11
XMB4 and XMB5 (VBIAS)      1      1.00       1.12           1.12
pair, each side            2      2.00       2.62           2.64
XM5, copy of the INN side  2      2.00       2.68           2.69
XMS                        1.5    1.50       1.95           1.95
XM6 (XM5 less XMS)         0.5    0.50       0.72           0.74
XMN                        8      8.0        13.7           14.3
XMP (XMN less 1 uA)        7      7.0        12.7           13.3
=========================  =====  =========  =============  ============

The amplifier's supply current is the pair, XM5 and XMP. The ideal ratios
give 13.0 uA and the corrected ones 20.7 uA, against ``iq_ua`` = 21.3 uA in
run S1 at tt. The ideal figure is 39 % low because XM6 carries the
difference of XM5 and XMS. Each mirror error of 1 to 17 % in those two
branches becomes a 47 % error in XM6, and the 21 % drain-voltage error of
the XMN mirror adds to it. The corrected figure is within 3 %. The bias draws
1 + 1.11 + 1.12 = 3.23 uA by hand against 3.24 uA (S1, tt).

The budget is 30 uA. Run S1 gives 26.1 uA at ff_hot_high, the highest
corner. Run S3 gives a mismatch sigma of 1.10, 0.92 and 0.94 uA at tt,
ss_cold_low and ff_hot_high, and a largest sample of 29.3 uA at
ff_hot_high. The same difference that makes the quiescent current hard to
predict makes it sensitive to mismatch of XM5, XMS and XM6.

Offset
~~~~~~

The systematic offset comes from the drain voltages of the two load
transistors. XMP runs at 0.74 uA per square against 0.66 uA per square in
the load, so CMP sits 8.7 mV (hand, from the PMOS gm/ID of 13.4 /V) below
D1, against 8.2 mV in S2. M4 then sources and M2 sinks different currents,
8.2 mV x 2 x (0.084 + 0.350) uS = 7.1 nA, which the pair cancels with
7.1 nA / 42.1 uS = 0.17 mV at the input. Run S1 gives -0.170 mV at tt.

At the extremes the same mechanism is larger. XMP's current comes from the
difference XM5 - XMS and changes much more than the load current across the
corners (4.9, 13.3 and 17.3 uA against 1.01, 1.32 and 1.45 uA per load unit
at ss_cold_low, tt and ff_hot_high, S2). CMP then sits 32 mV above D1 at
ss_cold_low and 26 mV below it at ff_hot_high (S2), and run S1 gives
+0.78 and -0.78 mV.

The random offset follows from the kit's ngspice mismatch parameters for the
low-voltage MOS devices: ``delvto_mm`` = 3.9 mV um for the NMOS and 2.2 mV um
for the PMOS, applied to every device as sigma(dVT) = delvto_mm / sqrt(W L)
with W L in um2. ``factuo_mm`` (0.5 % um and 0.33 % um) scales the current
factor the same way, and ``dw_mm`` = 4 nm and ``dl_mm`` = 2 nm vary each
device's width and length. A side of two units has 1/sqrt(2) of a unit's
sigma, and the difference of two sides has sqrt(2) of a side's, so the pair
of sides has the sigma of one unit. The load is referred to the input by
gm3/gm1 = 17.7 uS / 21.1 uS = 0.84 per unit (S2).

====================================  ========  ========  ============
Contribution                          W L, um2  Unit, mV  At input, mV
====================================  ========  ========  ============
pair, NMOS 4u/4.8u, 2 a side          19.2      0.890     0.890
load, PMOS 4u/2u, 2 a side            8         0.778     0.654
current factor, W and L, both sides   see text  see text  0.151
output stage                          see text  see text  0.105
====================================  ========  ========  ============

The current-factor terms are (dI/I) / (gm/ID) with gm/ID = 16.0 /V for the
pair. The output stage term is the XMN current error of about 6 %
(0.87 uA, from XM5, XMS and the 1u/2u XM6) divided by the gm of XMP and by
the first-stage gain gm1 / (gds2 + gds4) = 48. The sum in quadrature is
sigma(Vos) = 1.12 mV. Run S3 gives 1.11, 1.06 and 1.17 mV at tt,
ss_cold_low and ff_hot_high.

The target is sigma(Vos) = 1 mV, so that three sigma through the noise gain
of 3 stays within the 9 mV mismatch budget at VPW. The present sizes miss
it by 11 % (hand) and 6 to 17 % (S3), which gives 10.1 mV at VPW by hand.
The pair is the larger term, and its unit is fixed by XMB5.

Gain, crossover and phase margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With X driving INN alone, the INN side delivers gm1 vx to CMP through the
mirror, where gm1 = 42.1 uS is the gm of one side (S2). The sink path
delivers K gm1 vx directly to VAMP, with

K = (gm5 / gm3) x gmn / (gm6 + gds at D5) = 1.02 x 216.3 / 13.1 = 16.9.

XMN's gate is not driven from VAMP or CMP, so only XMP's gm takes part in
the output pole. Neglecting the poles at D1 and D5, the open-loop gain is

A(s) = -(gm1 / (s CC)) (1 + s (K - 1) CC / gmp) / (1 + s CL / gmp)

above the dominant pole, and at DC

A0 = (gm1 / G2) (gmp / G1 + K)

with G1 = gds2 + gds4 = 0.87 uS at CMP and G2 = gds(XMP) + gds(XMN) =
5.94 uS at VAMP.

==========================================  ========  ============
Quantity                                    Hand      S1 at tt
==========================================  ========  ============
A0                                          63.6 dB   63.4 dB
fu = gm1 / (2 pi CC)                        2.23 MHz  not measured
output pole gmp / (2 pi CL)                 273 kHz   not measured
feed-forward zero gmp / (2 pi (K - 1) CC)   574 kHz   not measured
fc, where the gain is 3                     480 kHz   458 kHz
phase margin at fc                          69.5 deg  69.2 deg
==========================================  ========  ============

The simple estimate fc = gm1 / (2 pi 3 CC) = 745 kHz is 63 % above the
simulation, and taking the output pole as (gmp + gmn) / (2 pi CL) = 617 kHz
without the zero gives a phase margin of 40 deg. Both fail because the
output pole, set by XMP alone, lies below the crossover and the feed-forward
zero through XMN restores the phase there. The full expression is within
5 % of fc and 0.3 deg of the phase margin. The omitted poles at D1
(about 14 MHz with about 0.39 pF) and D5 (about 9.5 MHz with about 0.22 pF),
estimated from the S2 gate capacitances, each cost less than 3 deg at fc.

Output currents and swing
~~~~~~~~~~~~~~~~~~~~~~~~~

With X 100 mV above VBIAS, the pair unit rises from 1.32 uA by a factor of
3.9 in the EKV interpolation, taking the inversion coefficient 1.6 from the
gm/ID of 16.0 /V and a slope factor of 1.3. XM5 then carries 10.5 uA, XMS
keeps 1.95 uA, XM6 carries 8.5 uA and XMN 16 x 8.5 x 1.04 = 141 uA. Run S1
gives ``isink_ua`` = 119 uA at tt. The 18 % difference comes from the
pair, which rises by a factor of 3.47 rather than 3.9 in S2 (4.58 uA), and
from XMS, which rises to 2.11 uA as D5 climbs to 0.52 V. The slope factor
of 1.3 is assumed, not read from the kit.

With X 100 mV below VBIAS, XM6 is off and CMP falls to 8.8 mV (S2), so XMP
has VSG = 1.19 V. A square law with mobility reduction,
ID = (kp / 2)(W / L) Vov^2 / (1 + theta Vov), fitted to the two points of
run S4 (16.8 uA and 52.1 uA for the 4u/2u unit, VT = 0.351 V), gives
kp = 101 uA/V2 and theta = 0.46 /V, and 460 uA for XMP. Run S1 gives
``isource_ua`` = 462 uA at tt. At ss_cold_low the drive falls with VDD
(206 uA), and at ff_hot_high it rises to 505 uA.

With 1 uA drawn out of VAMP, XMP is in its linear region with
R = (1 + theta Vov) / (kp (W / L) Vov) = 905 ohm, so VDD - VAMP is
0.91 mV by hand against 0.78 mV (S1, tt). The pull-down case has XMN in its
linear region with 1 uA into VAMP, and ``vout_low_mv`` is 1.14 mV at tt and
1.79 mV at ff_hot_high (S1).

In reset, XMR3 alone holds VAMP. Run S4 gives it 158 ohm at VGS = 1.2 V,
so 1 uA leaves 0.158 mV, and ``reset_mv`` is 0.158 mV (S1, tt). At
ss_cold_low, with 0.9 V of gate drive, it is 0.295 mV.

Limitations
-----------

The mismatch offset is above its target at every corner (1.06 to 1.17 mV
against 1 mV, S3). A unit of w=8u l=9.6u in place of w=4u l=4.8u, in the
four pair transistors, in XMB5 and in XMS (then w=12u l=9.6u), keeps the
unit ratios and divides the pair's term by 2. The hand sum is then 0.81 mV.
Run S5 gave a sigma of 0.78, 0.74 and 0.85 mV at tt, ss_cold_low and
ff_hot_high, and every ``amp`` row met at the three corners, the closest
being ``offset_mv`` = +0.91 mV at ss_cold_low. The gate capacitance on X
grows fourfold, from about 0.21 pF to about 0.85 pF (four times the S2
``cgg`` of the two INN units), which the adder's noise gain must allow
for.

The quiescent current is set by a difference of two mirror currents, so it
is 1.6 times the ideal ratios and has less than 1 uA of margin to 30 uA in
the worst mismatch sample at ff_hot_high (S3).
