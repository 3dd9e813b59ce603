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
RST_N    input      reset, active low, pulls VAMP to VSS
=======  =========  ==========================================================

Bias
----

IBIAS flows into the diode XMB1 (w=1.2u l=4u), which XMB2 mirrors into the
PMOS diode XMB3 (w=4.6u l=4u). XMB4 mirrors that current into XMB5, a
diode-connected NMOS of exactly the unit size of the input pair
(w=5.2u l=8.3u). VBIAS is therefore
the gate voltage at which one unit carries IBIAS, and every NMOS in the
amplifier whose gate sits at VBIAS, with its source on VSS, carries IBIAS
times its number of units. The bias draws three times IBIAS from its supply
when IBIAS is taken from the same supply.

Input stage
-----------

Each side of the pair is two units in parallel (XM1A and XM1B on INN, XM2A
and XM2B on INP), so each side carries 2 x IBIAS when INN equals VBIAS. The
loads XM3A, XM3B (diode) and XM4A, XM4B are PMOS units of w=4.8u l=3.2u.
All sizes of both cells are written by ``jinzu size amp`` (Amplifier sizing).

The pair has no tail source. INP is held at VBIAS and the loop holds INN
within the offset of VBIAS, so the common-mode input never moves and the
replica in ``bbg_bias`` defines the pair current alone. A tail would add no
rejection here and would cap the current of each side at the tail current.
Without it, a large input step raises the INN side current exponentially
rather than steering a fixed current, which the sink path below relies on,
and the sources need no headroom (D1 sat at 0.39 V at ss_cold_low in run S1,
on the earlier sizes).

The two INN units load X with 0.525 pF at tt by the tables (run Z1 of
Amplifier sizing), which the adder's noise gain must allow for. This capacitance limits the size of the
pair unit (see Sizing history).

Output stage and the class-AB sink
----------------------------------

XMP (w=36u l=2u ng=9) is driven from CMP and sources current into VAMP.
XMN (w=16u l=2u ng=8) sinks current and is driven from D5, not from CMP. The
current into D5 is built as follows:

* XM5 (w=9.6u l=3.2u ng=4, the width of one load side) copies the INN side
  current.
* XMS (w=10.4u l=11.1u ng=2, 1.5 units in fingers of the unit's 5.2 um
  width, gate on INP) removes three quarters of the INP side current.
* The difference, 0.5 x IBIAS at balance, flows into the diode XM6
  (w=1u l=2u), which XMN mirrors with a ratio of 16.

By the unit ratios XMN carries 8 x IBIAS at balance and XMP the same less
the 1 uA load. The mirror errors roughly double both (see Currents), and the
width of XMP is chosen for the current it actually carries, so that its
current per square and its VSG stay close to those of the load. When X
rises, the INN side current grows and XMN sinks many times its quiescent
current. When X falls, the INN side current drops below three quarters of
the INP side current, XM6 turns off, XMN turns off, and M2 pulls CMP towards
VSS so that XMP sources with its full gate drive.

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
the extracted netlists requires.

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

Every figure below names one of these runs. E2 is on the present sizes,
written by ``jinzu size amp`` (run Z1 of Amplifier sizing). E1, S1 and S2
are on the earlier sizes of the hand calculation (pair unit w=6u l=7.2u, load
unit w=6u l=3u, XMN w=14u ng=7, XMP w=44u ng=11, XMB1 to XMB4 w=2u l=4u), on
which the design calculation below was made. H1 to H3 are on still earlier or
candidate sizes and are quoted under Sizing history only.

====  ========================================================================
Run   What was run
====  ========================================================================
E2    ``signoff sim signoff/bbg.toml amp``: the ``amp`` bench on the
      extracted netlists of the present sizes at tt, ss_cold_low and
      ff_hot_high, with ``amp_offset_mismatch`` over 100 mismatch samples at
      tt and signoff's fixed seeds; the cell areas from ``signoff run
      signoff/bbg.toml --only drc,lvs,pex`` on the same layouts
E1    ``signoff run signoff/bbg.toml`` from the project's root: the ``amp``
      bench on the extracted netlists of ``bbg_bias`` and ``bbg_amp`` at tt,
      ss_cold_low and ff_hot_high, the row ``amp_offset_mismatch`` with 100
      mismatch samples at tt and signoff's fixed seeds, and the cell areas
S1    ngspice ``op`` of the bench's closed-loop circuit on the schematics
      with the device quantities ``ids``, ``gm``, ``gds``, ``vth`` and
      ``cgg`` and the inner node voltages printed, at tt and at the MOS
      corners and temperatures of ss_cold_low and ff_hot_high, and of the
      two held-output cases at tt. Device quantities can't be read on an
      extracted netlist, so this probe is kept out of the testbench.
S2    ngspice ``op`` of one ``sg13_lv_pmos`` w=4u l=2u at VSD = 0.6 V and
      VSG = 0.8 V and 1.2 V, and of one ``sg13_lv_nmos`` w=4u l=0.13u at
      VGS = 1.2 V and VDS = 1 mV, at tt and 27 C
H1    ``signoff sim CONFIG amp --schematic --samples 200`` at all three
      corners on the earlier sizes, where CONFIG is ``signoff/bbg.toml``
      plus a row on ``amp.offset_mv`` and one on ``amp.iq_ua`` with
      ``samples = 200``
H2    ``signoff sim CONFIG amp --schematic --samples 100`` at tt on the
      schematics with each candidate's sizes, and the same bench at
      ff_hot_high where a figure there is quoted
H3    the nominal corners and H1 on a copy of the schematics, outside the
      tree, with a pair unit of w=8u l=9.6u and the earlier load
====  ========================================================================

Results
-------

Figures from run E2 on the extracted netlists of the present sizes. In the
same run, ``amp_offset_mismatch`` gives a mean of +0.04 mV and a sigma of
0.797 mV over 100 samples at tt, so mean less and plus three sigma are
-2.35 mV and +2.43 mV against the limits of -3 and +3 mV. The cell areas are
268.5 um2 for ``bbg_bias`` and 2191.5 um2 for ``bbg_amp``. The figures of
run E1 on the earlier sizes follow each for comparison.

=====================  ======  =================  =================  =================
Figure                 Unit    tt, E2 (E1)        ss_cold_low        ff_hot_high
=====================  ======  =================  =================  =================
``gain_db``            dB      64.70 (65.60)      62.39 (63.33)      64.81 (65.63)
``offset_mv``          mV      -0.033 (+0.052)    +0.546 (+0.613)    -0.497 (-0.343)
``fc_khz``             kHz     430.4 (448.8)      431.9 (428.9)      351.2 (374.0)
``pm_deg``             deg     67.1 (63.5)        68.7 (65.7)        66.3 (62.7)
``iq_ua``              uA      23.05 (21.92)      13.86 (12.51)      26.91 (26.12)
``ibias_ua``           uA      3.21 (3.24)        2.97 (2.93)        3.30 (3.36)
``isink_ua``           uA      109.9 (110.5)      118.0 (118.0)      86.2 (86.4)
``isource_ua``         uA      460.2 (564.8)      205.5 (252.0)      502.6 (618.1)
``vout_low_mv``        mV      1.20 (1.26)        0.93 (0.99)        1.89 (2.00)
``vout_high_drop_mv``  mV      0.78 (0.64)        0.96 (0.78)        1.78 (1.28)
``reset_mv``           mV      0.158 (0.158)      0.295 (0.295)      0.179 (0.179)
=====================  ======  =================  =================  =================

Design calculation
------------------

This calculation was made on the earlier sizes listed under Runs, and its
figures are theirs. ``jinzu size amp`` repeats it from the device tables for
the present sizes, and Amplifier sizing compares its figures with run E2.
The hand figures are for tt unless a corner is named. Small-signal
quantities (gm, gds, VT, cgg) are read from the operating point of run S1,
and the figures they predict are compared with run E1, which measures them
by other means. At tt, S1 on the schematics and E1 on the extracted
netlists give the same offset (0.052 mV) and ``iq_ua`` (21.92 uA).

Currents
~~~~~~~~

The ideal unit ratios give the design intent. The corrected column adds, to
each mirror, the error from its unequal drain voltages, (1 + dVDS x gds/ID)
with gds/ID averaged over the two devices, and the threshold differences
read from S1 times gm/ID. XM5's 3 um fingers have a threshold 1.0 mV lower
than the 6u/3u load unit, XMS's 9.6 um channel 5.2 mV lower than the
7.2 um unit, and XMN 3.0 mV lower than XM6.

=========================  =====  =========  =============  ============
Branch                     Ratio  Ideal, uA  Corrected, uA  S1 at tt, uA
=========================  =====  =========  =============  ============
XMB2 and XMB3              1      1.00       1.11           1.11
XMB4 and XMB5 (VBIAS)      1      1.00       1.12           1.12
pair, each side            2      2.00       2.60           2.61
XM5, copy of the INN side  2      2.00       2.67           2.76
XMS                        1.5    1.50       1.87           1.87
XM6 (XM5 less XMS)         0.5    0.50       0.81           0.89
XMN                        7      7.0        13.2           14.9
XMP (XMN less 1 uA)        6      6.0        12.2           13.9
=========================  =====  =========  =============  ============

The amplifier's supply current is the pair, XM5 and XMP. The ideal ratios
give 12.0 uA and the corrected ones 20.0 uA, against ``iq_ua`` = 21.92 uA in
run E1 at tt. The ideal figure is 45 % low because XM6 carries the
difference of XM5 and XMS, so a mirror error of a few percent in either
becomes a large error in XM6, and XMN's drain sits 0.28 V above XM6's. The
corrected figure is 9 % low. Most of that comes from XM5, whose diode
partner runs at VSD = 0.45 V, close to saturation, where the averaged gds/ID
underestimates the error. XM5's 3 % error becomes 10 % in XM6. The bias
draws 1 + 1.11 + 1.12 = 3.23 uA by hand against 3.24 uA (E1, tt).

The budget is 30 uA. Run E1 gives 26.1 uA at ff_hot_high, the highest
corner. Over its 100 samples at tt, ``iq_ua`` has a sigma of 0.92 uA and a
largest sample of 24.4 uA (read from the sample logs of E1).

Offset
~~~~~~

The systematic offset comes from the drain voltages of the two load sides.
CMP sits one VSG of XMP below VDD and D1 one VSG of the load. With gm/ID
constant, the two differ by ln(J_P / J_L) / (gm/ID), where J_P and J_L are
the currents per square of XMP (22 squares) and of a load unit (2 squares),
and gm/ID is the load's. M4 then sources and M2 sinks different currents,
dV x (gds2 + gds4), which the pair cancels with an input offset of that
current divided by gm1, the gm of one side. At ff_hot_high the reset switch
XMR1 (w=1u l=0.13u) leaks 7.65 nA into CMP (S1), which the pair must also
cancel. At the other corners it leaks less than 0.03 nA.

=========================  =========  ===========  ===========
Quantity                   tt         ss_cold_low  ff_hot_high
=========================  =========  ===========  ===========
J_P, uA per square (S1)    0.633      0.289        0.785
J_L, uA per square (S1)    0.654      0.507        0.719
gm/ID of the load (S1)     13.4 /V    17.2 /V      10.8 /V
V(CMP) - V(D1), hand       +2.4 mV    +32.7 mV     -8.2 mV
V(CMP) - V(D1), S1         +2.9 mV    +28.8 mV     -6.4 mV
gds2 + gds4, both units    0.741 uS   0.918 uS     0.617 uS
gm1                        42.1 uS    43.7 uS      33.8 uS
offset, hand               +0.042 mV  +0.688 mV    -0.376 mV
``offset_mv``, E1          +0.052 mV  +0.613 mV    -0.343 mV
=========================  =========  ===========  ===========

Without the XMR1 leakage the ff_hot_high figure would be -0.150 mV, less
than half of E1's, so that leakage sets the offset at the hot corner.

The random offset follows from the kit's ngspice mismatch parameters for the
low-voltage MOS devices: ``delvto_mm`` = 3.9 mV um for the NMOS and 2.2 mV um
for the PMOS, applied to every device as sigma(dVT) = delvto_mm / sqrt(W L)
with W L in um2. ``factuo_mm`` (0.5 % um and 0.33 % um) scales the current
factor the same way, and ``dw_mm`` = 4 nm and ``dl_mm`` = 2 nm vary each
device's width and length. A side of two units has 1/sqrt(2) of a unit's
sigma, and the difference of two sides has sqrt(2) of a side's, so the pair
of sides has the sigma of one unit. The load is referred to the input by
gm3/gm1 = 17.5 uS / 21.1 uS = 0.83 per unit (S1).

====================================  ========  ========  ============
Contribution                          W L, um2  Unit, mV  At input, mV
====================================  ========  ========  ============
pair, NMOS 6u/7.2u, 2 a side          43.2      0.593     0.593
load, PMOS 6u/3u, 2 a side            18        0.519     0.431
current factor, W and L, both sides   see text  see text  0.100
output stage                          see text  see text  0.069
====================================  ========  ========  ============

The current-factor terms are (dI/I) / (gm/ID) with gm/ID = 16.1 /V for the
pair. dI/I is 0.105 % for a pair unit and 0.122 % for a load unit, giving
0.065 mV and 0.076 mV. The output stage term is the XMN current error of
5.0 % (0.74 uA) divided by the gm of XMP (190 uS) and by the first-stage
gain gm1 / (gds2 + gds4) = 57. That error is 2.5 % from XM5 against the
load and XMS against the unit, carried into XM6, and 4.3 % from the 1u/2u
XM6 against XMN. The sum in quadrature is sigma(Vos) = 0.74 mV. Run E1
gives 0.68 mV at tt. With 100 samples the simulated sigma is itself
uncertain by about 7 %.

The target is sigma(Vos) = 1 mV, so that three sigma through the noise gain
of 3 stays within the 9 mV mismatch budget at VPW. The present sizes give
6.7 mV at VPW by hand and 6.1 mV from E1.

Gain, crossover and phase margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With X driving INN alone, the INN side delivers gm1 vx to CMP through the
mirror. The sink path delivers K gm1 vx directly to VAMP, with

K = (gm5 / gm3) x gmn / (gm6 + gds at D5),

where gm3 is the gm of the diode side (two units) and the gds at D5 is that
of XM5, XMS and XM6. At tt this is 1.05 x 212.2 / 14.5 = 15.4. XMN's gate is
not driven from VAMP or CMP, so only XMP's gm takes part in the output pole.
Neglecting the poles at D1 and D5, the open-loop gain is

A(s) = -(gm1 / (s CC)) (1 + s (K - 1) CC / gmp) / (1 + s CL / gmp)

above the dominant pole, and at DC

A0 = (gm1 / G2) (gmp / G1 + K)

with G1 = gds2 + gds4 at CMP and G2 = gds(XMP) + gds(XMN) at VAMP. The D1
pole lies at the diode side's gm3 over the gate capacitance of XM3A, XM3B,
XM4A, XM4B and XM5 (0.76 pF at tt in S1), and its phase lag at fc is listed
separately.

==========================================  ========  ===========  ===========
Quantity                                    tt        ss_cold_low  ff_hot_high
==========================================  ========  ===========  ===========
gmp (S1)                                    190 uS    134 uS       183 uS
G2 (S1)                                     5.88 uS   4.69 uS      5.29 uS
K                                           15.4      15.7         14.8
A0, hand                                    65.8 dB   63.6 dB      66.0 dB
``gain_db``, E1                             65.6 dB   63.3 dB      65.6 dB
fu = gm1 / (2 pi CC)                        2.23 MHz  2.32 MHz     1.79 MHz
output pole gmp / (2 pi CL)                 303 kHz   214 kHz      291 kHz
feed-forward zero gmp / (2 pi (K - 1) CC)   703 kHz   485 kHz      703 kHz
fc, where the gain is 3, hand               481 kHz   452 kHz      404 kHz
``fc_khz``, E1                              449 kHz   429 kHz      374 kHz
phase margin at fc, hand                    66.6 deg  68.3 deg     65.7 deg
lag of the D1 pole at fc                    3.8 deg   3.5 deg      3.5 deg
phase margin less the D1 lag, hand          62.8 deg  64.8 deg     62.2 deg
``pm_deg``, E1                              63.5 deg  65.7 deg     62.7 deg
==========================================  ========  ===========  ===========

The hand fc is 5 to 8 % above E1, and the phase margin with the D1 lag is
within 1 deg. The simple estimate fc = gm1 / (2 pi 3 CC) = 745 kHz at tt is
66 % above E1. Taking the output pole as (gmp + gmn) / (2 pi CL) = 641 kHz
without the zero gives fc = 560 kHz and a phase margin of 49 deg, 14 deg
below E1. Both miss because the output
pole, set by XMP alone, lies below the crossover and the feed-forward zero
through XMN restores the phase there. The D5 pole (13 MHz at tt with
0.18 pF) acts on the feed-forward path only and costs less than 2.1 deg.

Output currents and swing
~~~~~~~~~~~~~~~~~~~~~~~~~

With X 100 mV above VBIAS, the pair unit rises from 1.31 uA by a factor of
3.95 in the EKV interpolation, taking the inversion coefficient 1.57 from the
gm/ID of 16.1 /V and a slope factor of 1.3. XM5 then carries 10.9 uA (the
quiescent ratio of 1.057 to its side), XMS keeps 1.87 uA, XM6 carries
9.06 uA, and XMN 14 x 9.06 x 1.03 = 131 uA, where the last factor is the
3 mV threshold difference and the 67 mV drain difference between XM6 and
XMN in the held-output case of S1. Run E1 gives ``isink_ua`` = 110.5 uA at tt, 16 % below the hand figure.
Most of the difference comes from the pair, which rises by a factor of 3.50
rather than 3.95 in the held-output case of S1. The slope factor of 1.3 is
assumed, not read from the kit. At ff_hot_high E1 gives 86.4 uA.

With X 100 mV below VBIAS, XM6 is off and CMP falls to 8.3 mV (S1), so XMP
has VSG = 1.19 V. A square law with mobility reduction,
ID = (kp / 2)(W / L) Vov^2 / (1 + theta Vov), fitted to the two points of
run S2 (16.8 uA and 52.1 uA for the 4u/2u unit, VT = 0.351 V), gives
kp = 101 uA/V2 and theta = 0.465 /V, and 564 uA for XMP (W / L = 22). Run E1
gives ``isource_ua`` = 564.8 uA at tt. At ss_cold_low the drive falls with
VDD (252 uA), and at ff_hot_high it rises to 618 uA.

With 1 uA drawn out of VAMP, XMP is in its linear region with
R = (1 + theta Vov) / (kp (W / L) Vov) = 746 ohm, so VDD - VAMP is
0.75 mV by hand against 0.64 mV (E1, tt). The pull-down case has XMN in its
linear region with 1 uA into VAMP, and ``vout_low_mv`` is 1.26 mV at tt and
2.00 mV at ff_hot_high (E1).

In reset, XMR3 alone holds VAMP. Run S2 gives it 158 ohm at VGS = 1.2 V,
so 1 uA leaves 0.158 mV, and ``reset_mv`` is 0.158 mV (E1, tt). At
ss_cold_low, with 0.9 V of gate drive, it is 0.295 mV.

Sizing history
--------------

The present sizes are written by ``jinzu size amp`` from the offset budget,
gm/ID choices and rows of Amplifier sizing. It kept the offset budget of the
hand sizes and chose a smaller load, a longer pair unit of about the same
area, and a sink mirror ratio of 16 in place of 14. The hand sizes below are
those of runs E1 and S1.

The first sizes (pair and XMB5 unit w=4u l=4.8u, load unit w=4u l=2u) gave
sigma(Vos) of 1.11, 1.06 and 1.17 mV at tt, ss_cold_low and ff_hot_high
(H1), above the 1 mV target. The candidates scale the pair unit (with XMB5)
or the load unit, or both, in area at the same W/L. All figures below are
sigma(Vos) at tt.

=====================================  =========  ====  ============================
Candidate                              Sigma, mV  Run   Note
=====================================  =========  ====  ============================
load 4 x area                          1.03       H2    above the target
pair 1.56 x, load 4 x                  0.85       H2    ``pm_deg`` 63 at ff_hot_high
pair 2.25 x                            0.94       H2
pair 4 x (w=8u l=9.6u), earlier load   0.78       H3    about 0.85 pF on X
pair 2.25 x, load 2.25 x               0.79       H2    chosen
=====================================  =========  ====  ============================

The chosen sizes give almost the lowest sigma of the candidates while the
INN units load X with 0.48 pF, against about 0.85 pF for the fourfold pair.
That capacitance raises the adder's noise gain. The larger load and XM5
put 0.76 pF on D1, so the D1 pole costs 3.5 to 3.8 deg at fc.

Two other devices followed. A version of XMS with w=9u l=7.2u ng=2, in
4.5 um fingers, carried visibly less current per width than the unit and
raised ``iq_ua`` at ff_hot_high to 31.3 uA (H2). XMS now has fingers of the
unit's 6 um width. XMP was widened to w=44u so that its current per square
sits close to the load's (0.633 against 0.654 uA per square at tt, S1),
which keeps the systematic offset small.

Limitations
-----------

The quiescent current is set by a difference of two mirror currents, so it
is 1.8 times the ideal ratios on the earlier sizes and sensitive to mismatch
of XM5, XMS and XM6. Run E2 leaves 3.1 uA of margin to 30 uA at ff_hot_high,
and no mismatch run of ``iq_ua`` at ff_hot_high has been made on the present
sizes.

``isink_ua`` at ff_hot_high is 86.2 uA against its limit of 80 uA (E2), the
closest of the drive figures. At 125 C and 0.9 V the sizer predicts 73.5 uA
at ff (Amplifier sizing, Supply ends), below the limit.

The offset at ff_hot_high is set mostly by the leakage of XMR1 into CMP,
which the hand calculation reads from S1 rather than deriving.
