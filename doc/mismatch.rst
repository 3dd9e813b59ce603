Offset mismatch
===============

The amplifier's input offset reaches VPW multiplied by the adder's noise
gain, so it sets most of the Monte Carlo part of the output error rows.
``jinzu mismatch amp`` predicts the sigma of the input offset of ``bbg_amp``
with ``bbg_bias`` from the devices' areas, the kit's mismatch parameters and
the operating point of the tables, names each device's share, carries the
result to VPW, and scores the prediction against a Monte Carlo run with fixed
seeds. The target is agreement within 30 %.

Prediction
----------

The kit varies every ``sg13_lv_nmos`` and ``sg13_lv_pmos`` instance of the
mismatch model sections with four parameters, which the command reads from the
kit's ngspice mismatch file.

==============  =============  =============  ==========================================
Parameter       NMOS           PMOS           Effect on one device of W x L
==============  =============  =============  ==========================================
``delvto_mm``   3.9 mV um      2.2 mV um      threshold, sigma = delvto_mm / sqrt(W L)
``factuo_mm``   0.5 % um       0.33 % um      current factor, sigma = factuo_mm / sqrt(W L)
``dw_mm``       4 nm           4 nm           width, as an absolute sigma on W
``dl_mm``       2 nm           2 nm           length, as an absolute sigma on L
==============  =============  =============  ==========================================

The last three are combined into one relative sigma of the current factor,
the square root of (factuo_mm^2 / (W L) + (dw_mm / W)^2 + (dl_mm / L)^2), W
being the total width of the instance.

The gain from each device to the input offset is found from the tables rather
than from a formula. The closed loop of the amplifier bench is solved as in
Amplifier sizing, once as drawn, once with the device's threshold raised by
1 mV and once with its current factor raised by 1 %. The change of V(X) -
V(VBIAS) divided by the step is the device's gain. A device's part of the
offset is its threshold sigma times its threshold gain and its current-factor
sigma times its current-factor gain, added in quadrature, and the parts of all
devices add in quadrature to sigma(Vos). The five reset switches are off and
are not part of the solve, so their leakage and its mismatch are not counted.

Shares at tt from run M1, largest first. The share is the part of the
variance. Every other device is below 0.5 %.

=============  ===========  ==============  ===============  ============  =======
Device         Threshold    Threshold gain  Current-factor   Part of the   Share
               sigma, mV                    gain, mV per %   offset, mV
=============  ===========  ==============  ===============  ============  =======
XM1A, XM1B     0.59         +0.498          -0.320           0.298         15.9 %
XM2A, XM2B     0.59         -0.480          +0.306           0.287         14.8 %
XM3A, XM3B     0.56         -0.410          +0.320           0.234         9.8 %
XM4A, XM4B     0.56         +0.393          -0.308           0.224         9.1 %
XM6            2.76         -0.020          +0.011           0.055         0.5 %
=============  ===========  ==============  ===============  ============  =======

The pair carries 61 % of the variance and the load 38 %, close to the 0.55 and
0.35 that the sizer gave them, so the pair unit is the first device to enlarge
if the offset must fall. The threshold terms dominate. The current-factor sigma of a
pair unit is 0.11 %, which moves the input by 0.036 mV.

The hand figure for the pair follows from the unit alone. A pair unit of
w=5.2u l=8.3u has a threshold sigma of 3.9 / sqrt(43.16) = 0.594 mV. Each
unit carries half of its side's current, so it moves the input by half its
threshold error, 0.297 mV, and the four units together give 0.594 mV, the
sigma of one unit. The command gives 0.298 mV for XM1A at tt. A test repeats
this on a square-law table with only the NMOS threshold varied and holds a
unit to half the unit sigma and the four to the whole, each within 5 %, which
a side taken as one device (a factor of sqrt(2)) would fail.

A direct check of the kit's sigma on one device (run M3) gave a threshold
sigma, referred through gm, of 0.581 mV for the NMOS unit and 0.588 mV for the
PMOS load unit over 200 samples, against 0.609 mV (threshold and current
factor) and 0.561 mV (threshold) by the table above. With 200 samples the
simulated figures are uncertain by about 5 %.

Monte Carlo and score
---------------------

Each corner's samples use the seeds 1 to N. The deck is the amplifier bench's
circuit on the kit's mismatch section of the corner, and for each seed it
runs ``setseed``, ``mc_source`` and ``op`` and prints V(INN) - V(INP). The
seeds are dealt to ``--jobs`` workers, each one ngspice process with one
thread in a run folder of its own. A missing, repeated or garbled sample, an
ngspice error or an output that stops early fails the command.

====  ========================================================================
Run   What was run
====  ========================================================================
M1    ``jinzu mismatch amp --samples 100,30,30 --jobs 4`` on the schematics,
      the command that ``make check`` runs
M2    the same with ``--netlists build/signoff/bbg/netlists``, the extracted
      netlists of the present layouts from ``signoff run signoff/bbg.toml
      --only drc,lvs,pex``
M4    M1's command on the schematics of the present sizes (run Z2 of
      Amplifier sizing), after the repair of the sink current
M3    one ``sg13_lv_nmos`` w=5.2u l=8.3u at VGS = 0.42 V and one
      ``sg13_lv_pmos`` w=4.8u l=3.2u at VSG = 0.55 V, both at 0.6 V of drain
      voltage, 200 seeds of ``mos_tt_mismatch`` at 27 C
====  ========================================================================

=======  =======  =============  ===============  =======  ===============  =======
Corner   Samples  Predicted, mV  M1 schematic,    Error    M2 extracted,    Error
                                 mV                        mV
=======  =======  =============  ===============  =======  ===============  =======
tt       100      0.746          0.821            -9.2 %   0.797            -6.4 %
ss       30       0.761          0.880            -13.6 %  0.704            +8.1 %
ff       30       0.772          0.966            -20.1 %  0.752            +2.5 %
=======  =======  =============  ===============  =======  ===============  =======

M1 and M2 ran on the sizes of run Z1, before XM5, XMS, XMN and XMP were
re-sized for the sink current at hot, low supply (Amplifier and bias, Sizing
history). On the present sizes, M4 predicts 0.735, 0.741 and 0.764 mV at tt,
ss and ff against 0.811, 0.857 and 0.958 mV simulated on the schematics,
errors of -9.3, -13.5 and -20.2 %, with means of -0.13, +0.77 and -0.59 mV;
3 sigma at VPW is at most 10.1, 10.6 and 12.0 mV for the sized unit at its
capacitor corners.

The error is the predicted over the simulated sigma less one. Every corner is
within 30 % on both netlists, so no corner is listed as a miss. The schematic
runs lie 9 to 20 % above the prediction and the extracted ones from 6 % above
to 8 % below it. A sigma from 30 samples is itself uncertain by about 13 %,
and from 100 samples by about 7 %. The two netlists draw different samples
from the same seeds, because the extracted netlist holds each finger as an
instance of its own. The means are the systematic offsets: -0.06, +0.61 and
-0.44 mV in M1, +0.04, +0.56 and -0.48 mV in M2.

The signoff row ``amp_offset_mismatch`` (Amplifier and bias, run E2) gives
0.797 mV over 100 samples at tt on the extracted netlists, the same as M2.
The simulated sigma stays below the 1 mV target at every corner, so the
amplifier was not re-sized.

At VPW
------

While a bank amplifies, its summing node X carries C1 and C2 to fixed
voltages, the INN gates of the pair, and C3 in series with CF to VPW. With
the charge on X and on node F conserved, an input offset Vos moves VPW by
Vos times

    1 + Cg (C3 + CF) / (C3 CF)

where Cg is C1 + C2 + Cx, Cx the gate capacitance of the INN units, and node
F's own parasitic is left out. With the architecture's counts, C1 = 16, C2 = 15
and C3 = CF = 32 units, this is 1 + 2 Cg / 32. Without Cx it is 2.94, the
noise gain of about 3 in the architecture. The INN units put 0.525 pF on X at
tt by the tables, 26 units of 20 fF or 13 units of 40 fF, which raises the
noise gain to 4.58 or 3.76. The table below was made in runs M1 and M2 on
that range of units, before the adder was sized. The command now takes the
sized unit at the kit's fast and slow capacitor corners, 28.1 and 34.1 fF, with
the adder's own counts.

=======  =============  =================  =====================================
Corner   Noise gain     3 sigma at VPW     from
=======  =============  =================  =====================================
tt       3.76 to 4.58   9.3 to 11.3 mV     M1, 0.821 mV
tt       3.76 to 4.58   9.0 to 10.9 mV     M2, 0.797 mV
ss       3.74 to 4.54   9.9 to 12.0 mV     M1, 0.880 mV
ff       3.79 to 4.64   11.0 to 13.4 mV    M1, 0.966 mV
=======  =============  =================  =====================================

The error rows allow 30 mV at 3 sigma at codes -16 and +15, and the
architecture's budget gave 9 mV of it to the amplifier's offset, taking the
noise gain as 3 and leaving the INN load on X out. Every case above is at or
past that share. The adder sizing replaces the share with a stack of every
error at the ends, in which the offset enters at the noise gain of the sized
adder (Adder sizing, Error at the ends). The 30 mV rows themselves are not
measured yet, since the ends bench needs the whole generator.

Limitations
-----------

The reset switches' leakage is outside the prediction, which matters at ff
only, where XMR1 sets most of the systematic offset. Node F's parasitic and
the switches' capacitance on X are left out of the noise gain. ``make check``
runs the Monte Carlo on the schematics only. The extracted run M2 was made
outside CI on the layouts of this commit.
