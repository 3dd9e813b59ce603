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
``sink.fraction``      0.75                part of the INP side current that XMS removes
``diode``              w=1u l=2u           XM6, the sink mirror's diode
``output``             l=2u, fingers 2u    XMN and XMP; XMP in 4 um fingers
                       and 4u
``mirror.gm_id``       12 /V at l=4u       XMB1 to XMB4
``margin``             1.05                factor by which predicted currents and crossover
                                           must clear their rows
``corner``             tt, ss, ff          tt 27 C 1.2 V, ss -40 C 0.9 V, ff 125 C 1.32 V,
                                           the corners of the configuration
``cx_max``             0.6 pF              largest gate capacitance of the INN units on X
``drive_step``         100 mV              INN step of the drive figures, as in the bench
``noise_gain``         3                   gain at which the crossover is taken
``cl``                 100 pF              load on VAMP, with ``cc`` = 3 pF from VAMP to CMP
                                           and ``ileak`` = 1 uA into VAMP, as in the bench
=====================  ==================  ===================================================

The tables are those of ``make tables``: both devices at tt 27 C, ss -40 C
and ff 125 C, lengths 0.13 to 12 um and fingers of 0.5 to 8 um (see Device
tables).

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

The copy XM5 is one load side in four fingers. XMS has the pair unit's finger
width and 1.5 times a unit's W/L, so it removes three quarters of the INP side
current. The bias mirrors XMB1 to XMB4 are sized for 12 /V at 1 uA and l=4u.

The operating point comes from the tables by nested root finding, in the
order that the currents flow. The XMB1 diode sets its gate at 1 uA, the
mirrors give NP and VBIAS, and the pair with its load gives D1. Then XM5, XMS
and XM6 give D5 and XMN's current, with VAMP held at VDD/2 and 1 uA into
VAMP. XMP must carry XMN's current less the 1 uA, which gives CMP, and the
INP side sets the INN voltage at which the currents at CMP balance. Every
drain voltage enters its device's lookup, so the mirror errors from unequal
drain voltages are in the prediction. The figures follow from that operating
point by the design calculation of the amplifier notes (Amplifier and bias,
Design calculation). The drive figures repeat the solve with INN 100 mV above
or below VBIAS.

The output stage is sized last. The ratio of XMN to XM6 is raised in even
steps from 8 until every predicted figure meets its row at the three corners,
with the margin on currents and crossover. XMP is then widened so that its
current per square equals that of a load unit at tt, which keeps the
systematic offset small (Amplifier and bias, Offset). A ratio of 16 is the
first that holds every row. Ratio 14 missed ``amp_isink`` at ff with 75.7 uA
predicted, and ratio 18 puts the predicted ``amp_iq`` at 29.6 uA at ff, inside
the 5 % margin to 30 uA.

Sizes
-----

The sizes of run Z1 are those in the schematics. The earlier sizes came from
the hand calculation in the amplifier notes.

========================  ======================  =======================
Device                    Run Z1                  Earlier
========================  ======================  =======================
pair unit, XMB5           w=5.2u l=8.3u           w=6u l=7.2u
load unit                 w=4.8u l=3.2u           w=6u l=3u
XM5                       w=9.6u l=3.2u ng=4      w=12u l=3u ng=4
XMS                       w=10.4u l=11.1u ng=2    w=12u l=9.6u ng=2
XM6                       w=1u l=2u               w=1u l=2u
XMN                       w=16u l=2u ng=8         w=14u l=2u ng=7
XMP                       w=36u l=2u ng=9         w=44u l=2u ng=11
XMB1, XMB2                w=1.2u l=4u             w=2u l=4u
XMB3, XMB4                w=4.6u l=4u             w=2u l=4u
========================  ======================  =======================

The cell areas in run E2 are 268.5 um2 for ``bbg_bias`` and 2191.5 um2 for
``bbg_amp``, against 220.3 and 2307.8 um2 before.

Runs
----

====  ========================================================================
Run   What was run
====  ========================================================================
L2    ``jinzu lut`` for each device with ``--L 0.13:12 --corners
      tt@27,ss@-40,ff@125 --jobs 2``, the tables that ``make tables`` builds
Z1    ``jinzu size amp --spec specs/bbg.toml`` on the tables of L2
E2    ``signoff sim signoff/bbg.toml amp`` on the extracted netlists of the
      sizes of Z1, at tt, ss_cold_low and ff_hot_high, with the row
      ``amp_offset_mismatch`` over 100 samples at tt; and ``signoff run
      signoff/bbg.toml --only drc,lvs,pex``, which passed
P1    ``jinzu check bbg --only prediction --rst doc/prediction_score.rst`` on
      the predictions of Z1
====  ========================================================================

Predicted figures against the bench
-----------------------------------

The sizer's figures (Z1) and the amplifier bench on the extracted netlists
(E2). The bench measures each figure by its own means, so this compares the
table-based design calculation with a second simulation.

=====================  =====  ========  ========  ========  ========  ========  ========
Figure                 Unit   tt, Z1    tt, E2    ss, Z1    ss, E2    ff, Z1    ff, E2
=====================  =====  ========  ========  ========  ========  ========  ========
``gain_db``            dB     64.91     64.70     62.66     62.39     65.15     64.81
``fc_khz``             kHz    454.7     430.4     450.4     431.9     374.7     351.2
``pm_deg``             deg    67.0      67.1      68.8      68.7      66.2      66.3
``iq_ua``              uA     23.09     23.05     13.88     13.86     27.15     26.91
``isink_ua``           uA     110.0     109.9     118.1     118.0     86.5      86.2
``isource_ua``         uA     447.7     460.2     187.9     205.5     502.2     502.6
``offset_mv``          mV     -0.035    -0.033    +0.582    +0.546    -0.244    -0.497
=====================  =====  ========  ========  ========  ========  ========  ========

``iq_ua`` and ``isink_ua`` agree within 1 %, the gain within 0.4 dB and the
phase margin within 0.3 deg. The crossover is 4 to 7 % high, as the hand
calculation on the earlier sizes was (Amplifier and bias, Design
calculation). The calculation takes the D1 pole into the phase only and leaves
out the D5 pole. ``isource_ua`` is 9 % low at ss. There CMP falls below the
tables' first drain voltage of 25 mV (to 8.3 mV in run S1 of the amplifier
notes, on the earlier sizes), and the solve stops at 25 mV, so XMP is given
less gate drive than it has. The offset at ff is half of the bench's. The
solve leaves out the leakage of the reset switch XMR1 into CMP, which set most
of the offset at ff on the earlier sizes (Amplifier and bias, Offset).

Over mismatch, E2 gives ``amp_offset_mismatch`` a mean of +0.04 mV and a sigma
of 0.797 mV over 100 samples, so mean less and plus three sigma are -2.35 and
+2.43 mV against the limits of -3 and +3 mV. The design sigma was 0.8 mV.
Every row of the amplifier is met at the three corners in E2.

Supply ends
-----------

The sizer also predicts every row at 0.9 V and 1.32 V at each corner's
process and temperature. All hold but one: ``amp_isink`` is 73.5 uA at ff,
125 C and 0.9 V, against 80 uA. The mirror-ratio search holds only the three
corners of the configuration, and this miss is listed in the open items as
``jinzu:size_amp:supply_ends``. The sizer fails when a miss at a supply end is
not listed, or when the row is listed and nothing misses.

=========  =======  ======  ======  =====  ========  ==========
Supply     Corner   gain    fc      pm     iq        isink
=========  =======  ======  ======  =====  ========  ==========
0.9 V      tt       61.7    394.9   66.3   17.3      95.0
1.32 V     tt       66.0    474.5   67.2   25.3      115.2
1.32 V     ss       66.8    568.9   69.0   23.1      147.1
0.9 V      ff       60.9    328.0   64.8   20.9      73.5
=========  =======  ======  ======  =====  ========  ==========

Units as in the table above. Figures from run Z1.

Prediction score
----------------

The prediction score of ``jinzu check bbg`` runs an ngspice ``op`` of both
schematics in the amplifier bench's closed DC loop at the three corners and
compares each device's ID and gm with the sizer's. A device misses when its gm
is off by more than 15 % at any corner. In run P1, 22 of the 23 devices are
within 1 %, the largest error being +0.8 % for XMN at ff. The one miss is the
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
at every corner and supply end, and D5 does too except at ff. The solve holds
such a node at 25 mV and the sizer prints a note for each. ``isource_ua`` is
therefore a little low, as the comparison above shows at ss. The sizer also
fails when the INN units put more than ``cx_max`` (0.6 pF) on X.

The tables hold tt, ss and ff only, so the sf and fs corners are not sized or
predicted. The drive, swing and reset figures other than ``isink_ua`` and
``isource_ua`` are not predicted. The sigma of the offset is used only to set
the areas. Its prediction from the areas and its comparison with Monte Carlo
belong to ``jinzu mismatch amp``, which is not built.
