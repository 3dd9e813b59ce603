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

The two INN units load X with 0.525 pF at tt by the tables (run Z2 of
Amplifier sizing), which the adder's noise gain must allow for. This capacitance limits the size of the
pair unit (see Sizing history).

Output stage and the class-AB sink
----------------------------------

XMP (w=32u l=2u ng=8) is driven from CMP and sources current into VAMP.
XMN (w=15u l=2u ng=8) sinks current and is driven from D5, not from CMP. The
current into D5 is built as follows:

* XM5 (w=14.4u l=3.2u ng=6, one and a half load sides in fingers of half a
  load unit) copies one and a half times the INN side current.
* XMS (w=15.6u l=9.2u ng=3, 2.7 units in fingers of the unit's 5.2 um
  width, gate on INP) removes 1.35 times the INP side current.
* The difference, 0.15 of a side or 0.3 x IBIAS at balance, flows into the
  diode XM6 (w=1u l=2u), which XMN mirrors with a ratio of 15.

By the unit ratios XMN carries 4.5 x IBIAS at balance and XMP the same less
the 1 uA load. The mirror errors raise both several times (see Currents, on
the earlier sizes), and the width of XMP is chosen for the current it
actually carries (Amplifier sizing, Method). When X rises, the INN side
current grows, XM5 passes one and a half times that growth into XM6, and XMN
sinks several times its quiescent current. When X falls, the INN side
current drops below 0.9 times the INP side current, XM6 turns off, XMN turns
off, and M2 pulls CMP towards VSS so that XMP sources with its full gate
drive. Until the repair of the sink current at hot, low supply (Sizing
history) XM5 was one load side and XMS removed three quarters of the INP
side.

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

Every figure below names one of these runs. E3, S3, M3 and X1 are on the
present sizes, written by ``jinzu size amp`` (run Z2 of Amplifier sizing).
E2 and X0 are on the sizes of run Z1, before the repair of the sink current
(XM5 w=9.6u ng=4, XMS w=10.4u l=11.1u ng=2, XMN w=16u, XMP w=36u ng=9).
E1, S1 and S2
are on the earlier sizes of the hand calculation (pair unit w=6u l=7.2u, load
unit w=6u l=3u, XMN w=14u ng=7, XMP w=44u ng=11, XMB1 to XMB4 w=2u l=4u), on
which the design calculation below was made. H1 to H3 are on still earlier or
candidate sizes and are quoted under Sizing history only.

====  ========================================================================
Run   What was run
====  ========================================================================
E3    ``signoff run signoff/bbg.toml``: the ``amp`` bench on the extracted
      netlists of the present sizes at tt, ss_cold_low and ff_hot_high, each
      at 0.9, 1.2 and 1.32 V as the amplifier's rows now ask, with
      ``amp_offset_mismatch`` over 100 samples at tt at each supply; the cell
      areas from the same run
M3    ``signoff sim signoff/bbg.toml amp --corner ff_hot_high --at vdd=1.32
      --samples 100`` on the extracted netlists of the present sizes
S3    ngspice ``op`` of the bench's circuit on the schematics with VAMP held
      at VDD/2 and X at VBIAS and at VBIAS + 100 mV, printing ``ids`` and
      ``vdss`` of the pair, the load, XM5, XMS, XM6 and XMN, at ff 125 C and
      tt 27 C, each at 0.9 and 1.32 V; on the sizes of Z1 and on the present
      sizes
H4    the bench as a plain ngspice deck on copies of the Z1 schematics with a
      candidate's XM5, XMS and XMN, at ff, sf and fs 125 C 0.9 V, ff and sf
      125 C 1.32 V, tt 27 C 1.2 V and ss -40 C 0.9 V
X1    ``python benches/study/amp_crossing.py`` after ``signoff run
      signoff/bbg.toml --only drc,lvs,pex``: ``signoff sim`` of the ``amp``
      bench on the extracted netlists at ss, ff, sf and fs, at -40 and 125 C,
      with slow and fast capacitors, each at 0.9 and 1.32 V, through a scratch
      copy of the configuration with a ``[[corner]]`` for each
X0    X1's command on a checkout of the sizes of Z1 and their layouts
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

Figures from run E3 on the extracted netlists of the present sizes, at each
corner's process and temperature and at both ends of the supply range as well
as 1.2 V. Every row of the amplifier is met at all nine points.

===========  =====  ======  =====  ======  =======  ========  ========  =======  =========  =======
Corner       VDD    gain    fc     pm      iq       isink     isource   offset   vout_low   drop
===========  =====  ======  =====  ======  =======  ========  ========  =======  =========  =======
tt           0.9    61.73   423.0  73.4    16.75    123.7     186.0     +0.411   1.13       1.23
tt           1.2    64.75   490.4  73.6    23.34    143.7     409.1     -0.104   1.06       0.88
tt           1.32   65.83   512.8  73.7    25.85    150.4     512.5     -0.221   1.03       0.80
ss_cold_low  0.9    62.82   502.2  74.1    13.20    155.5     182.7     +0.705   0.82       1.08
ss_cold_low  1.2    65.55   602.6  74.3    20.79    184.3     451.5     +0.047   0.75       0.71
ss_cold_low  1.32   66.58   635.3  74.4    23.77    193.9     579.7     -0.093   0.73       0.64
ff_hot_high  0.9    60.62   335.5  72.2    20.39    93.6      187.8     -0.165   1.79       2.31
ff_hot_high  1.2    63.76   376.9  72.8    25.68    106.3     366.3     -0.556   1.70       1.90
ff_hot_high  1.32   64.84   390.6  72.9    27.65    110.6     446.9     -0.650   1.67       1.82
===========  =====  ======  =====  ======  =======  ========  ========  =======  =========  =======

The units are V, dB, kHz, deg, uA, uA, uA, mV, mV and mV; drop is
``vout_high_drop_mv``. ``reset_mv`` is at most 0.295 mV (ss_cold_low,
0.9 V). The thinnest rows are the gain at ff_hot_high and 0.9 V, 0.62 dB
above 60 dB, and the offset at ss_cold_low and 0.9 V, 0.705 mV against
1 mV. ``amp_offset_mismatch`` gives mean less and plus three sigma of -1.86
and +2.54 mV at 0.9 V, -2.40 and +2.04 mV at 1.2 V and -2.52 and +1.93 mV at
1.32 V over 100 samples at tt, against -3 and +3 mV. Over 100 samples at
ff_hot_high and 1.32 V (M3), ``iq_ua`` runs from 25.69 to 29.71 uA with a
sigma of 0.757 uA, so no sample exceeds the 30 uA of the row, which is held
at the nominal devices only. The cell areas are 268.5 um2 for ``bbg_bias``
and 2283.3 um2 for ``bbg_amp``.

The figures of run E2 on the sizes of Z1, at each corner's own supply, and of
E1 on the earlier sizes, follow for comparison.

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

On the sizes of Z1, E2 gave ``amp_offset_mismatch`` a mean of +0.04 mV and a
sigma of 0.797 mV over 100 samples at tt and 1.2 V, and cell areas of 268.5
and 2191.5 um2.

Design calculation
------------------

This calculation was made on the earlier sizes listed under Runs, and its
figures are theirs. ``jinzu size amp`` repeats it from the device tables for
the present sizes, and Amplifier sizing compares its figures with run E3.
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
draws 1 + 1.11 + 1.12 = 3.23 uA in the calculation against 3.24 uA (E1, tt).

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
6.7 mV at VPW in the calculation and 6.1 mV from E1.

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
0.75 mV in the calculation against 0.64 mV (E1, tt). The pull-down case has XMN in its
linear region with 1 uA into VAMP, and ``vout_low_mv`` is 1.26 mV at tt and
2.00 mV at ff_hot_high (E1).

In reset, XMR3 alone holds VAMP. Run S2 gives it 158 ohm at VGS = 1.2 V,
so 1 uA leaves 0.158 mV, and ``reset_mv`` is 0.158 mV (E1, tt). At
ss_cold_low, with 0.9 V of gate drive, it is 0.295 mV.

On the present sizes the sink current at ff, 125 C and 0.9 V follows from the
currents of S3 by the same calculation. At balance XM5 carries 3.77 uA against a side of
2.36 uA, 1.597 sides. With X 100 mV above VBIAS a side carries 6.04 uA, so
XM5 carries 1.597 x 6.04 = 9.65 uA, and XMS, whose gate stays at VBIAS,
3.19 uA. XM6 then takes 6.46 uA, and XMN, whose drain sits within 20 mV of
XM6's in this case, mirrors it by its width ratio of 15, 96.9 uA calculated
against 93.6 uA from S3 and 93.61 uA from E3, 3.5 % high. The same
calculation on the sizes of Z1 gives 16 x (1.062 x 6.04 - 1.78) = 74.1 uA
against 73.2 uA (S3).

Sizing history
--------------

Sink current at hot, low supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the sizes of run Z1 the amplifier's rows were held at the three corners
of the configuration only. Run X0, the crossing study on those sizes, found
``amp_isink`` missed at every hot crossing at 0.9 V, and ``amp_gain`` too at
ss, 125 C and 0.9 V.

=================  ============  =============  ============  =============
Crossing, 0.9 V    isink, X0     isink, X1      gain, X0      gain, X1
=================  ============  =============  ============  =============
ss, 125 C          65.4 uA       83.1 uA        59.82 dB      60.05 dB
ff, 125 C          73.2 uA       93.6 uA        60.50 dB      60.62 dB
sf, 125 C          69.2 uA       88.2 uA        60.20 dB      60.36 dB
fs, 125 C          69.1 uA       88.1 uA        60.26 dB      60.44 dB
=================  ============  =============  ============  =============

Each crossing ran with slow and fast capacitors, which gave the same figures
(Crossing study). At sf, 125 C and 1.32 V, ``isink_ua`` was 82.2 uA in X0 and
is 105.2 uA in X1.

The schematic probe S3 on the sizes of Z1 shows where the current is lost.
No device of the sink path leaves saturation: with X 100 mV above VBIAS at
ff, 125 C and 0.9 V, VDS - VDSAT is 0.19 V for the pair, 0.24 V for XM5,
0.23 V for XMS and 0.16 V for XMN. The pair has no tail, so the step raises
a unit's current by its large-signal gain only, 2.56 times at 125 C against
3.34 times at 27 C at the same supply (S3), as the slope of the pair's
current in moderate inversion falls with temperature. The sink current is
then the mirror ratio times XM6's current, and XM6 carries the copy less
XMS: 6.33 - 1.78 = 4.55 uA against 0.82 uA at balance. A larger mirror ratio
raises the quiescent current in the same proportion, and the quiescent
current is highest at 1.32 V, where the bias gives the pair 15 % more current
than at 0.9 V (1.36 against 1.18 uA a unit at ff, 125 C) and XM6's share
grows by 31 % as the difference of XM5 and XMS. The ratio of 16 left
``amp_iq`` at 26.9 uA at ff_hot_high, and the sizer predicted 29.6 uA for a
ratio of 18.

The repair is in the sink path. XM5 copies more of the INN side, and XMS
takes away all of that copy but a smaller quiescent share of the INP side, so
that the same quiescent current in XM6 goes with a larger step of its current
when X rises. ``jinzu size amp`` now tries copies of 4 to 8 fingers (one to
two sides), quiescent shares of 0.25, 0.2 and 0.15 of a side and every
mirror ratio from 8 to 24, holds every row with its margin at each corner at
its own supply, at both supply ends, and at sf and fs 125 C at both supply
ends, and keeps the candidate with the least quiescent current
(Amplifier sizing, Method). Run H4 tried candidates on the schematics first.

==========================  ==========  ===========  ==========  ==========  ==========
Candidate                   isink ff    isink fs     iq ff       gain fs     Note
                            0.9 V       0.9 V        1.32 V      0.9 V
==========================  ==========  ===========  ==========  ==========  ==========
Z1: copy 4, share 0.25, 16  73.2        69.1         26.91       60.26       misses
bias mirrors at l=8u        72.8        69.0         26.42       60.27       no help
ratio 18, mirrors l=8u      81.9        77.6         28.67       59.92       misses
copy 6, share 0.25, 14      90.5        85.3         29.55       60.77       iq close
copy 8, share 0.25, 11      90.9        85.5         29.28       61.55       iq close
copy 6, share 0.15, 14      87.5        82.5         26.70       60.95
copy 6, share 0.15, 16      100.0       94.3         29.04       60.61
==========================  ==========  ===========  ==========  ==========  ==========

Currents in uA, gain in dB. The bias mirrors at twice their length change
the quiescent current by 2 % only, so the supply dependence does not come
from their drain voltages. The sizer chose a copy of 6 fingers, a share of
0.15 and a ratio of 15, and then XMP of 8 fingers (Amplifier sizing).
Against the sizes of Z1 the repair costs 91.8 um2 of area (2191.5 to
2283.3 um2, E2 and E3), 0.74 uA of quiescent current at ff_hot_high (26.91
to 27.65 uA) and 0.29 uA at tt (23.05 to 23.34 uA), and lowers
``isource_ua`` at tt from 460.2 to 409.1 uA with the narrower XMP. The phase
margin rises by about 6 deg at every corner, because XMN's larger gain in the
feed-forward path moves its zero down. On the present sizes S3 gives XM6
6.28 uA with the step against 0.79 uA at balance, a step of 7.96 times
against 5.5 times before.

Offset budget
~~~~~~~~~~~~~

The pair, load and bias sizes are written by ``jinzu size amp`` from the offset budget,
gm/ID choices and rows of Amplifier sizing. It kept the offset budget of the
hand sizes and chose a smaller load, a longer pair unit of about the same
area, and in run Z1 a sink mirror ratio of 16 in place of 14. The hand sizes below are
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

Crossing study
--------------

Run X1 ran the ``amp`` bench on the extracted netlists at every crossing
that the ranges allow: ss, ff, sf and fs, at -40 and 125 C, at 0.9 and
1.32 V, each with the slow and the fast capacitors of the kit. Neither cell
holds a MIM capacitor, and every pair of runs that differed only in the
capacitors gave the same figures to the digits printed, so each crossing is
listed once. Every crossing meets every row of the amplifier that it runs;
``amp_offset_mismatch`` is taken at tt only and was not run here.

=================  =====  ======  =====  ======  =======  =======  ========  =======
Crossing           VDD    gain    fc     pm      iq       isink    isource   offset
=================  =====  ======  =====  ======  =======  =======  ========  =======
ss, -40 C          0.9    62.82   502    74.1    13.20    155.5    182.7     +0.705
ss, -40 C          1.32   66.58   635    74.4    23.77    193.9    579.7     -0.093
ss, 125 C          0.9    60.05   307    73.5    16.14    83.1     136.0     +0.694
ss, 125 C          1.32   64.44   363    73.7    23.36    100.5    383.6     -0.114
ff, -40 C          0.9    62.98   554    72.9    18.83    175.8    253.7     +0.139
ff, -40 C          1.32   66.82   682    73.3    29.83    213.5    643.9     -0.326
ff, 125 C          0.9    60.62   336    72.2    20.39    93.6     187.8     -0.165
ff, 125 C          1.32   64.84   391    72.9    27.65    110.6    446.9     -0.650
sf, -40 C          0.9    62.86   532    73.8    16.21    165.4    234.8     +0.355
sf, -40 C          1.32   66.66   658    74.0    27.01    202.9    627.2     -0.237
sf, 125 C          0.9    60.36   323    73.3    18.36    88.2     174.2     +0.227
sf, 125 C          1.32   64.61   376    73.5    25.59    105.2    430.9     -0.391
fs, -40 C          0.9    62.89   521    73.3    15.63    165.2    199.4     +0.422
fs, -40 C          1.32   66.75   655    73.6    26.41    203.7    595.6     -0.198
fs, 125 C          0.9    60.44   320    72.5    18.07    88.1     148.2     +0.384
fs, 125 C          1.32   64.81   377    73.0    25.34    105.5    399.4     -0.256
=================  =====  ======  =====  ======  =======  =======  ========  =======

Units as in Results. ``vout_low_mv`` is at most 1.90 mV, ``vout_high_drop_mv`` at most
2.31 mV and ``reset_mv`` at most 0.337 mV over all crossings. The thinnest
figures are at 125 C and 0.9 V: the gain at ss, 0.05 dB above 60 dB, and
``isink_ua`` at ss, 83.1 uA against 80 uA. The sizer holds sf and fs at
125 C but has no table for ss at 125 C, so this crossing is found only here.
The figures of X0 on the sizes before the repair are under Sizing history.

Limitations
-----------

The quiescent current is set by a difference of two mirror currents, so it
is 1.8 times the ideal ratios on the earlier sizes and sensitive to mismatch
of XM5, XMS and XM6. With the quiescent share of 0.15 it is a difference of
two larger currents than before. Run E3 leaves 2.35 uA of margin to 30 uA at
ff_hot_high and 1.32 V, and the largest of 100 mismatch samples there is
29.71 uA (M3). The row holds the nominal devices only.

The gain at ss, 125 C and 0.9 V is 0.05 dB above its row (X1) and
``isink_ua`` there 3.1 uA above, the thinnest margins of the amplifier. The
first-stage gain falls with temperature and supply, and no margin on the gain
is held by the sizer.

The offset at ff_hot_high is set mostly by the leakage of XMR1 into CMP,
which the hand calculation reads from S1 rather than deriving.
