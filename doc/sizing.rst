Amplifier sizing
================

``jinzu size amp --spec specs/bbg.toml`` sizes ``bbg_amp`` and ``bbg_bias``
from the device tables and writes the sizes into both schematics, from which
the layout generators and the pair placer take them. The topology, the unit
ratios and the reset switches stay as drawn. The sizer also predicts the
operating point of every device and the amplifier bench's figures at the
corners of the configuration, and the prediction score compares those
operating points with ngspice.

Inputs
------

The ``[amp]`` section of the sizing file holds the designer's choices. The
limits come from the amplifier's rows in the signoff configuration, so each is
given once. The mismatch coefficients are read from the kit's ngspice mismatch
parameters (``delvto_mm``, 3.9 mV um for the NMOS and 2.2 mV um for the PMOS).

=====================  ==================  ===================================================
Entry                  Value               Use
=====================  ==================  ===================================================
``ibias``              1 uA                current of the VBIAS diode and of every unit
``vdd``                0.9 and 1.32 V      supply ends at which every row is also predicted
``sigma_vos``          1 mV                target of the input offset sigma
``sigma_margin``       0.8                 design sigma as a share of the target
``pair.share``         0.55                share of the design sigma squared for the pair
``load.share``         0.35                share for the load, referred to the input
``pair.gm_id``         16 /V               gm/ID of a pair unit at 1 uA
``load.gm_id``         13.4 /V             gm/ID of a load unit at 1 uA
``copy.fingers``       4 to 8              XM5 in fingers of half a load unit, four to a side;
                                           the sizer tries each
``sink.quiescent``     0.25, 0.2, 0.15     part of a side left to XM6 at balance; XMS removes
                                           the copy less this part of the INP side current
``diode``              w=1u l=2u           XM6, the sink mirror's diode
``output``             l=2u, fingers 2u    XMN and XMP; XMN from 8 to 24 times XM6 in steps of
                       and 4u              1; XMP in 4 um fingers, moved by up to
                                           ``center`` = 2 fingers
``crossing``           sf and fs, 125 C    crossings at which every row is also held, at both
                                           supply ends
``mirror.gm_id``       12 /V at l=4u       XMB1 to XMB4
``margin``             1.05                factor by which predicted currents and crossover
                                           must clear their rows at every point
``corner``             tt, ss, ff          tt 27 C 1.2 V, ss -40 C 0.9 V, ff 125 C 1.32 V,
                                           the corners of the configuration
``cx_max``             0.6 pF              largest gate capacitance of the INN units on X
``drive_step``         100 mV              INN step of the drive figures, as in the bench
``noise_gain``         3                   gain at which the crossover is taken
``cl``                 100 pF              load on VAMP, with ``cc`` = 3 pF from VAMP to CMP
                                           and ``ileak`` = 1 uA into VAMP, as in the bench
=====================  ==================  ===================================================

The tables are those of ``make tables``: both devices at tt 27 C, ss -40 C,
ff 125 C, sf 125 C and fs 125 C, lengths 0.13 to 12 um and fingers of 0.5 to
8 um (see Device tables).

Method
------

The pair and the load are sized for offset first. The design sigma of
0.8 mV is split so that a pair unit may contribute sqrt(0.55) of it and a
load unit sqrt(0.35) of it at the input. A load unit's threshold error
reaches the input scaled by gm3 / gm1, which at equal currents is the ratio
of the two gm/ID values. Pelgrom's law then gives the gate area of each unit,
43.2 um2 for the pair and 15.2 um2 for the load. For each unit the sizer finds
the length at which the width that gives the chosen gm/ID at 1 uA makes up
that area. It reads the width from the table at the finger width itself,
because the current density of these devices changes with finger width. The
length is rounded up to 0.1 um and the width recomputed and rounded to 0.1 um.
XMB5 is one pair unit.

The copy XM5 is c load sides in 4c fingers of half a load unit, at the load's
length. XMS has the pair unit's finger width and (c - q) times two units'
W/L, with the length set to give that W/L in whole fingers, so that it
removes c - q of the INP side current and leaves the share q to XM6 at
balance. The output stage's search below chooses c and q. The bias mirrors
XMB1 to XMB4 are sized for 12 /V at 1 uA and l=4u.

The operating point comes from the tables by nested root finding, in the
order that the currents flow. The XMB1 diode sets its gate at 1 uA, the
mirrors give NP and VBIAS, and the pair with its load gives D1. Then XM5, XMS
and XM6 give D5 and XMN's current, with VAMP held at VDD/2 and 1 uA into
VAMP. XMP must carry XMN's current less the 1 uA, which gives CMP, and the
INP side sets the INN voltage at which the currents at CMP balance. The reset
switches XMR1 and XMR2 are off but leak into CMP and out of D5 at their
gate-source voltage of zero, and both balances carry that leakage. Every
drain voltage enters its device's lookup, so the mirror errors from unequal
drain voltages are in the prediction. The figures follow from that operating
point by the design calculation of the amplifier notes (Amplifier and bias,
Design calculation). The drive figures repeat the solve with INN 100 mV above
or below VBIAS.

The output stage is sized last, over 13 points: the three corners at their
own supply, each corner at 0.9 and 1.32 V, and the crossings sf and fs at
125 C at both supply ends. For each share q and each copy c the ratio of XMN
to XM6 is raised in steps of 1 from 8 until every predicted figure but the
offset meets its row at every point, with the margin on currents and
crossover. XMP follows the ratio so that its current per square equals that
of a load unit at tt. The search of a share and copy ends at the first ratio
that passes, or at the first that misses ``amp_iq``, since the quiescent
current only grows with the ratio. XMP then moves by up to two fingers to the
count whose largest systematic offset over the corners and their supply ends
is least, among the counts that meet every row including the offset. Of the
pairs that pass, the sizer keeps the one whose quiescent current at its worst
point is least.

In run Z2, five pairs pass: share 0.2 with copies of 5, 6, 7 and 8 fingers
and ratios of 17, 14, 13 and 11 (worst ``iq_ua`` 28.34, 28.07, 28.11 and
27.92 uA), and share 0.15 with a copy of 6 fingers and ratio 15 (27.78 uA),
which it keeps, with XMP of 8 fingers against 9 at the load's current per
square. No copy passes with a share of 0.25: the ratio that lifts
``amp_isink`` at ff and 0.9 V, or at sf, 125 C and 0.9 V, past 84 uA puts
``amp_iq`` at ff past 28.57 uA.
The search holds neither ss at 125 C nor ff at -40 C, for which there are no
tables. With those two crossings added at the rows' own limits, no pair passed
(run Z3): the copies that lift the sink current at ss, 125 C and 0.9 V past
80 uA leave the quiescent current at ff, -40 C and 1.32 V above 30 uA, or the
offset at ss_cold_low or ff_hot_high past 1 mV. The crossing study of the
amplifier finds both crossings met, with the thinnest margins of the
amplifier (Amplifier and bias, Crossing study).

Sizes
-----

The sizes of run Z2 are those in the schematics. Run Z1 held the rows at the
three corners only, with a copy of one side and a share of 0.25, and missed
``amp_isink`` at hot, low supply (Amplifier and bias, Sizing history). The
earlier sizes came from the hand calculation in the amplifier notes.

========================  ======================  ======================  =======================
Device                    Run Z2                  Run Z1                  Earlier
========================  ======================  ======================  =======================
pair unit, XMB5           w=5.2u l=8.3u           w=5.2u l=8.3u           w=6u l=7.2u
load unit                 w=4.8u l=3.2u           w=4.8u l=3.2u           w=6u l=3u
XM5                       w=14.4u l=3.2u ng=6     w=9.6u l=3.2u ng=4      w=12u l=3u ng=4
XMS                       w=15.6u l=9.2u ng=3     w=10.4u l=11.1u ng=2    w=12u l=9.6u ng=2
XM6                       w=1u l=2u               w=1u l=2u               w=1u l=2u
XMN                       w=15u l=2u ng=8         w=16u l=2u ng=8         w=14u l=2u ng=7
XMP                       w=32u l=2u ng=8         w=36u l=2u ng=9         w=44u l=2u ng=11
XMB1, XMB2                w=1.2u l=4u             w=1.2u l=4u             w=2u l=4u
XMB3, XMB4                w=4.6u l=4u             w=4.6u l=4u             w=2u l=4u
========================  ======================  ======================  =======================

The cell areas are 268.5 um2 for ``bbg_bias`` and 2283.3 um2 for ``bbg_amp``
in run E3, against 2191.5 um2 for ``bbg_amp`` in run E2 on the sizes of Z1
and 220.3 and 2307.8 um2 on the earlier sizes.

Runs
----

====  ========================================================================
Run   What was run
====  ========================================================================
L2    ``jinzu lut`` for each device with ``--L 0.13:12 --corners
      tt@27,ss@-40,ff@125 --jobs 2``, the tables that ``make tables`` built
      before the crossings
L3    ``jinzu lut`` for each device with ``--L 0.13:12 --corners
      sf@125,fs@125 --jobs 1``, the tables of the crossings that ``make
      tables`` now builds with the others
Z1    ``jinzu size amp --spec specs/bbg.toml`` on the tables of L2, before the
      search over copy and share, the crossings and the reset switches'
      leakage
Z2    ``jinzu size amp --spec specs/bbg.toml`` on the tables of L2 and L3
Z3    Z2's command with two more crossings, ss at 125 C and ff at -40 C, held
      at the rows' own limits, on their tables built as in L3
E2    ``signoff sim signoff/bbg.toml amp`` on the extracted netlists of the
      sizes of Z1, at tt, ss_cold_low and ff_hot_high, with the row
      ``amp_offset_mismatch`` over 100 samples at tt; and ``signoff run
      signoff/bbg.toml --only drc,lvs,pex``, which passed
E3    ``signoff run signoff/bbg.toml`` on the sizes of Z2, with every
      amplifier row at 0.9, 1.2 and 1.32 V at each corner (Amplifier and
      bias, Runs)
P1    ``jinzu check bbg --only prediction --rst doc/prediction_score.rst`` on
      the predictions of Z1
P2    P1's command on the predictions of Z2
====  ========================================================================

Predicted figures against the bench
-----------------------------------

The sizer's figures (Z2) and the amplifier bench on the extracted netlists
(E3), each corner at its own supply. The bench measures each figure by its
own means, so this compares the table-based design calculation with a second
simulation.

=====================  =====  ========  ========  ========  ========  ========  ========
Figure                 Unit   tt, Z2    tt, E3    ss, Z2    ss, E3    ff, Z2    ff, E3
=====================  =====  ========  ========  ========  ========  ========  ========
``gain_db``            dB     64.96     64.75     63.08     62.82     65.18     64.84
``fc_khz``             kHz    507.1     490.4     515.4     502.2     406.5     390.6
``pm_deg``             deg    75.5      73.6      77.6      74.1      74.2      72.9
``iq_ua``              uA     23.45     23.34     13.25     13.20     27.78     27.65
``isink_ua``           uA     144.1     143.7     155.8     155.5     111.1     110.6
``isource_ua``         uA     398.0     409.1     167.0     182.7     446.0     446.9
``offset_mv``          mV     -0.113    -0.104    +0.734    +0.705    -0.645    -0.650
=====================  =====  ========  ========  ========  ========  ========  ========

``iq_ua`` and ``isink_ua`` agree within 0.5 %, the gain within 0.35 dB and
the offset within 0.03 mV. The crossover is 3 to 4 % high, and the phase
margin 1.3 to 3.5 deg high: the calculation takes the D1 pole into the phase
and leaves out the D5 pole, which the larger sink ratio now brings closer.
``isource_ua`` is 9 % low at ss. There CMP falls below the tables' first
drain voltage of 25 mV, and the solve stops at 25 mV, so XMP is given less
gate drive than it has. In Z1 the solve left out the reset switches' leakage,
and the offset at ff was -0.244 mV against -0.497 mV in E2. XMR1 leaks into
CMP at 125 C (Amplifier and bias, Offset), and with its leakage in the
balance the sizer puts Z1's sizes at -0.488 mV at ff.

Over mismatch, E3 gives ``amp_offset_mismatch`` mean less and plus three
sigma of -2.40 and +2.04 mV at tt and 1.2 V, and -1.86 and +2.54 mV at 0.9 V,
against the limits of -3 and +3 mV. The design sigma was 0.8 mV. Every row of
the amplifier is met at the three corners and at 0.9, 1.2 and 1.32 V in E3.

Supply ends
-----------

Every row is held at 0.9 V and 1.32 V at each corner's process and
temperature, and at sf and fs at 125 C, inside the search of the output
stage. Figures of Z2 at the points other than the corners' own:

===========  =======  ======  ======  =====  ========  ==========  ========
Supply       Point    gain    fc      pm     iq        isink       offset
===========  =======  ======  ======  =====  ========  ==========  ========
0.9 V        tt       61.98   437.5   75.2   16.82     124.1       +0.387
1.32 V       tt       66.01   529.8   75.6   25.97     150.9       -0.227
1.32 V       ss       66.78   651.8   77.2   23.85     194.6       -0.103
0.9 V        ff       60.97   350.2   72.8   20.56     94.2        -0.188
0.9 V        sf125    60.65   336.1   74.3   18.44     88.5        +0.215
1.32 V       sf125    64.85   390.4   75.0   25.67     105.5       -0.393
0.9 V        fs125    60.70   331.6   73.3   18.16     88.4        +0.380
1.32 V       fs125    65.02   390.8   74.5   25.43     105.9       -0.263
===========  =======  ======  ======  =====  ========  ==========  ========

Units as in the table above. In Z1, which predicted the supply ends without
holding them, ``amp_isink`` was 73.5 uA at ff, 125 C and 0.9 V, and the
bench gave 73.2 uA there (Amplifier and bias, Sizing history). The sizer still
fails when a row is missed at a supply end and ``jinzu:size_amp:supply_ends``
is not in the open items, or when that item is listed and nothing misses; it
is not listed now.

Prediction score
----------------

The prediction score of ``jinzu check bbg`` runs an ngspice ``op`` of both
schematics in the amplifier bench's closed DC loop at the three corners and
compares each device's ID and gm with the sizer's. A device misses when its gm
is off by more than 15 % at any corner. In run P2, 22 of the 23 devices are
within 1.2 %, the largest error being +1.2 % for XMN at ff (+0.8 % in P1). The one miss is the
reset inverter's pull-down XMI2, whose VDS is close to zero, below the tables'
first drain voltage of 25 mV. The sizer gives it gm = 0 and the leakage of
XMI1 as its current. It is listed in the open items as
``jinzu:score:bbg_amp.XMI2``. The close agreement shows that the solve and
the lookup reproduce the model at these operating points. It does not test
the model itself.

.. include:: prediction_score.rst

Limitations
-----------

In the source case CMP falls below the tables' first drain voltage of 25 mV
at every point at 0.9 V and at tt and ss at 1.2 and 1.32 V, and D5 does too at
tt and ss (run Z2). The solve holds
such a node at 25 mV and the sizer prints a note for each. ``isource_ua`` is
therefore a little low, as the comparison above shows at ss. The sizer also
fails when the INN units put more than ``cx_max`` (0.6 pF) on X.

The tables hold tt, ss and ff and the crossings sf and fs at 125 C only, so
the other crossings are not sized or predicted; the amplifier's crossing study
covers them. The drive, swing and reset figures other than ``isink_ua`` and
``isource_ua`` are not predicted. The sigma of the offset is used only to set
the areas. Its prediction from the areas and its comparison with Monte Carlo
belong to ``jinzu mismatch amp`` (Offset mismatch).
