Adder sizing
============

The adder turns a bank's code into charge on its summing node and gives it
back as VPW through C3 and CF. Each of its two banks has its own summing node
(SUMA, SUMB) and its own node F (FA, FB), and the two take turns at the
amplifier's input X every 400 ns. ``jinzu size adder --spec specs/bbg.toml``
chooses the unit capacitor and the counts of C3 and CF, sizes every switch of
a bank from the device tables, and generates the adder's schematic with the
seed's topology and names. The plate logic and CF's gate driver keep the unit
gates of the clock generator. With ``--check`` nothing is written, and the
command fails when the schematic differs from the one it generates.

Inputs
------

The ``[adder]`` section of the sizing file holds the designer's choices, each
with its reason. The corners, the span and error rows and the amplifier's
rows come from the signoff configuration. The unit's area and perimeter
capacitance, the capacitor corners and mismatch, and the junction parameters
of the switches come from the kit's ngspice models. VBIAS, its source
resistance and the gate capacitance Cx of the amplifier's INN units come from
the operating point of ``bbg_bias`` and ``bbg_amp``, solved on the tables as
in Amplifier sizing.

======================  ==============  ===============================================
Entry                   Value           Use
======================  ==============  ===============================================
``unit_w``              4.5 um          side of the square ``cap_cmim`` unit
``c1_units``            16              C1, the sign's shift of 16 LSB
``c2_units``            15              C2 in bits of 8, 4, 2 and 1 units
``c3_units``            29              C3, from node F to the summing node
``cf_units``            35              CF, from node F to CF's plate
``vref``, ``phase``     0.4 V, 400 ns   reference and the length of a bank phase
``load``                100 pF          capacitance on VPW in every bench
``cp_f_share``          0.5 %           budget of node F's parasitic, of C3 + CF
``cp_f_wiring``         0.25 %          the wiring's part of it
``settle_lsb``          0.1 LSB         residue at VPW of the resets of SUM and F
``settle_lsb_driven``   0.005 LSB       residue of every node held by a driver
``leakage``             1 mV            droop at VPW over one phase at ff
``injection``           2 mV            charge injection at VPW
``unit_margin``         2 um            array pitch over the unit's side
``area_max``            8000 um2        the array with its dummies
``switch``              l = 0.13 um     switch length, widths from 0.5 to 80 um in
                                        fingers of at most 4 um
======================  ==============  ===============================================

Method
------

Every figure is taken at each signoff corner at its own supply and also at
0.9 V and 1.32 V, seven points in all. The ss corner carries the slow
capacitors and the ff corner the fast ones, as in the signoff configuration.

Transfer
~~~~~~~~

A unit holds 1.5 fF/um2 of area at the typical corner, 0.9 and 1.1 times that
at the fast and slow corners, and 40 aF/um of perimeter at every corner. All
capacitors are made of the same unit, so the corners change ratios only
through node F's parasitic Cp_F, which does not scale with the unit. VPW for
a charge of n units times VREF is

    n VREF Cu (C3 + CF + Cp_F) / (C3 CF)

so the LSB is VREF/16 exactly when C3 = CF = 32 units and Cp_F is zero. Cp_F
is XS3's junctions and gate overlap on node F plus the wiring. The least gain
takes XS3's junctions at the largest reverse bias that node F reaches and no
wiring, and the greatest gain takes them at the smallest reverse bias with
the wiring's whole 0.25 %. At each swap CF's plate moves from VSS to VPW and
draws the charge of CF in series with C3 from VPW's 100 pF. The loop restores
it with a time constant close to the phase, so that whole kick is counted as a
loss of gain.

The noise gain from the amplifier's input to VPW is

    (C_F (Cg + C3) / C3 - C3) / CF

with C_F all of node F's capacitance and Cg the capacitance from the summing
node and X to fixed voltages: C1, C2, Cx and the junctions and overlap of XS1
and XS2. Without parasitics it is 1 + Cg (C3 + CF) / (C3 CF), as in Offset
mismatch.

Switch settling
~~~~~~~~~~~~~~~

A switch's on-resistance is VDS / ID from the tables at their first drain
voltage of 25 mV, at the real gate and body voltages of each state in which
the switch must conduct. The summing-node switches pass VBIAS and the F and
plate switches VREF. XFP passes VPW from -0.4 to +0.375 V with its body on
VLOW. The sizer takes its gate at VLOW + VDD, so in forward bias its VGS is
VDD - VPW and its VSB is VPW; the gate it will get is lower (Results,
Switches). XFN's gate sits at the lower of VDD and VLOW + 1.6 V. A PMOS
whose body bias lies past the tables' range of 0.4 V is left out of the
on-resistance, which is the case for the PMOS of every transmission gate that
passes VBIAS or VREF.

A node's full effect at VPW is the number of LSB that its step can move VPW
by, 31 for the summing node and X, 16 for node F, C1's plate and CF's plate,
and the bit's weight for a C2 plate. The node settles when its time constant
is at most the phase divided by the logarithm of that effect over its
residue, 0.1 LSB for the floating nodes' resets and 0.005 LSB for driven
nodes. Each NMOS is the smallest width on a 0.1 um grid that settles its node
at all seven points, and each node's capacitance counts the junctions and
overlap of every switch on it.

SUM and F are coupled through C3 while a bank biases, so the slowest time
constant of the three nodes SUM, F and PF together is found from the
capacitance and conductance matrices and must also meet the summing node's
limit. XS2 is widened first, up to four times its own size, and XS3 only
after, because XS3's width adds to node F's parasitic and its charge
injection. XS1 takes the size of XS2. The same network with the VBIAS node
behind XS2, held by 1/gm of XMB5 and loaded by the INP gates, is reported as
a separate figure.

Leakage
~~~~~~~

The summing node and X float during a bank's amplification phase, and node F
does too. The off switches on them are XS2, the other bank's XS1 and XS3. The
tables give the channel current at VGS = 0, and below that the subthreshold
slope of their first 50 mV is carried on to the switch's real negative gate
voltage. SUM's switches see the tables' first drain voltage, 25 mV, which
covers the amplifier's offset. XS3 sees node F's whole swing from VREF. A
charge q lost from the summing node moves VPW by q C_F / (C3 CF), and one lost
from node F by q / CF.

Charge injection
~~~~~~~~~~~~~~~~

When a switch opens, each side takes the integral of the switch's cgs over
the gate swing, that is half the channel charge and the whole overlap
charge. XS2 and XS3 leave their share on SUM and F as they open. XS1 draws its
whole channel from SUM and X as it closes and gives half of it back to X as it
opens, so an XS1 of XS2's size leaves the opposite of XS2's charge on the
summing node, and the two cancel. The PMOS of XS1, XS2 and XS3 is sized against
its NMOS at the ratio, from 0.5 to 4 in steps of 0.05, that leaves the least
charge at the worst of the seven points. The plate switches drive their nodes
and their charge does not count. The plate TGs have a PMOS as wide as the
NMOS.

kT/C
~~~~

When the reset switches open, the charges sampled on SUM and F have the
covariance kT times their capacitance matrix. VPW's sigma is then

    sqrt(kT (G_S^2 C_SUM + C_F / CF^2 - 2 G_S C3 / CF)),   G_S = C_F / (C3 CF)

which with C3 = CF = 32 units and C1 + C2 = 31 units is
sqrt(47 kT / (256 Cu)), 0.16 mV for a 30 fF unit at 27 C.

Error at the ends
~~~~~~~~~~~~~~~~~

At codes -16 and +15 the systematic part of the error adds the gain error,
the amplifier's offset row of 1 mV and its finite gain of 60 dB at the noise
gain, the leakage droop, the charge injection and the settling residue of
every node that steps at that code. Each is taken at its own worst sign. The
span rows hold when VPW at the least gain, less the kick and less the
systematic part, still reaches -0.400 V and +0.375 V at every corner. The
error rows hold when the larger of the two gain errors plus the systematic
part stays within 30 mV at every corner. The Monte Carlo rows at tt add three
sigma of the amplifier's offset row of 3 mV at the noise gain, kT/C, and the
capacitor mismatch of the kit (1 % um over the unit's side) in C1 or C2, C3
and CF.

Area
~~~~

The array is estimated as both banks' units on a near-square grid with a ring
of dummy units round it, at a pitch of the unit's side plus 2 um. The
schematic holds no dummy units yet. The number it draws comes from a
placeholder that gives 0 until ``jinzu place caps`` gives its own count.

Results
-------

Run A1. The unit is 4.5 um square, 31.09 fF typical, 28.06 fF fast and
34.13 fF slow. C3 = 29 and CF = 35 units make a gain 0.89 % above VREF/16
before node F's parasitic, and XS3 adds 32.3 fF on node F, 1.6 % of C3 + CF at
tt.

Transfer at the signoff corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

===========  ==============  ==========  ======  =================================  ==================  ================  ===================
Corner       LSB, mV         Noise gain  Kick    Switches' part at -16 and +15, mV  VPW at -16, V       VPW at +15, V     Random, 3 sigma, mV
===========  ==============  ==========  ======  =================================  ==================  ================  ===================
tt           25.61 to 25.67  4.23        0.51 %  0.14, 0.14                         -0.4108 to -0.4077  0.3822 to 0.3851  12.71
ss_cold_low  25.58 to 25.64  4.09        0.56 %  1.89, 2.07                         -0.4103 to -0.4071  0.3816 to 0.3846  12.30
ff_hot_high  25.65 to 25.72  4.41        0.46 %  1.24, 1.24                         -0.4115 to -0.4084  0.3829 to 0.3857  13.25
===========  ==============  ==========  ======  =================================  ==================  ================  ===================

The LSB runs from the least to the greatest gain, and VPW from the least gain
with the kick to the greatest gain. kT/C is 0.41 to 0.59 mV at 3 sigma, a
small part of the random column, which the amplifier's offset sets.

=========================  ==============  ========  =========================
Row                        Worst           Limit     Where
=========================  ==============  ========  =========================
span                       0.15 mV beyond  the end   ss_cold_low, code +15
error and error_ends       18.25 mV        30 mV     ff_hot_high, code -16
error_mc, mean + 3 sigma   28.70 mV        30 mV     tt, code -16
=========================  ==============  ========  =========================

The span and the Monte Carlo row pull the counts in opposite directions
(run A4). With C3 = 30 and CF = 34 the span falls 1.74 mV short at
ss_cold_low, and with 28 and 36 the Monte Carlo row reaches 31.61 mV. With 29
and 35, units of 4 and 5 um leave the span 0.10 and 0.50 mV short.

Switches
~~~~~~~~

Sizes of one bank, where b is the bank's letter, and time constants at their
worst point, which is ss_cold_low (-40 C, 0.9 V) for every switch. A
transmission gate's NMOS and PMOS carry the N and P of the schematic's names.
The margin is the limit over the time constant.

=============  ============  ============  ======  ======  =======  =======  =========
Switch         NMOS          PMOS          Node    C, fF   R, kOhm  tau, ns  Margin
=============  ============  ============  ======  ======  =======  =======  =========
XS1b           w=6.8u ng=2   w=10.2u ng=4  X       543.1   5.5      2.99     15.3
XS2b           w=6.8u ng=2   w=10.2u ng=4  SUMb    2074.3  5.5      11.42    6.11
XS3b           w=17.6u ng=6  w=24.6u ng=8  Fb      2222.3  28.7     63.77    1.24
XR2b0          w=0.7u        w=0.7u        P2b0    36.1    1754     63.25    1.19
XR2b1          w=1.1u        w=1.1u        P2b1    71.0    866      61.44    1.09
XR2b2          w=1.8u        w=1.8u        P2b2    140.6   394      55.34    1.08
XR2b3          w=2.8u        w=2.8u        P2b3    279.0   187      52.04    1.04
XR1b           w=5.8u ng=2   w=5.8u ng=2   P1b     555.8   87.8     48.80    1.02
XZ2b0 to XZ1b  w=0.5u        none          plates          3.4               26 to 610
XFPb           w=2.5u        none          PFb     555.6   84.6     47.00    1.05
XFNb           w=0.5u        none          PFb     1197.8  4.4      5.30     9.35
=============  ============  ============  ======  ======  =======  =======  =========

Every switch has l=0.13u. The resets of SUM, F and PF together have a
slowest time constant of 69.3 ns against 69.7 ns. XS2 is four times the size
that SUM alone needs, and XS3 was widened further to meet this.

XFP meets its limit in forward bias at ss_cold_low and 0.9 V only with its
gate a full VDD above VLOW, where its VGS is 0.525 V and its VSB 0.375 V. Its
time constant then puts a pole at 3.39 MHz in the loop, about 8 degrees of
phase at the amplifier's crossover of 455 kHz (Amplifier sizing, run Z1). In
the architecture ``bbg_lls`` drives XFP from VDDAUX, which ``bbg_clkls`` makes
0.818 to 0.887 V above VLOW at ss_cold_low (Clock level shifter, Results, run
L1). With its gate at VDDAUX, XFP does not follow VPW at the top codes at
ss_cold_low and 0.9 V: CF's plate no longer carries VPW, the feedback through
CF is lost, VPW runs away, and the span and error rows fail there (listed as
``bbg:spec:span_high`` and ``bbg:spec:error``).

===============  ============  ======  ============  ====================================
Floating nodes   At VPW        Budget  Worst point   Parts
===============  ============  ======  ============  ====================================
leakage          0.357 mV      1 mV    ff, 0.9 V     SUM 140 pA, 0.129 mV; F 559 pA,
                                                     0.228 mV
injection        1.14 mV       2 mV    ff, 0.9 V     XS3 1.12 fC; XS2 and XS1 0.022 fC
                                                     each, cancelling
===============  ============  ======  ============  ====================================

The PMOS to NMOS ratio that leaves the least charge is 1.5 for XS1 and XS2
and 1.4 for XS3. One bank loads BKb with 55.4 fF of gate and BKb_B with
58.0 fF at tt, within the 100 fF on each bank phase in the clock bench.

Unit size
~~~~~~~~~

Figures at tt with the switches of run A1. The offset column is three times
the amplifier's sigma row of 1 mV at the noise gain.

=========  =======  ==========  ==============  ==============  ==========
Unit, um   Cu, fF   Noise gain  Offset 3 sigma  kT/C 3 sigma    Array, um2
=========  =======  ==========  ==============  ==============  ==========
3.5        18.9     5.06        15.17 mV        0.64 mV         7744
4.0        24.6     4.56        13.69 mV        0.55 mV         9216
4.5        31.1     4.23        12.68 mV        0.49 mV         10816
5.0        38.3     3.99        11.96 mV        0.44 mV         12544
5.5        46.3     3.81        11.43 mV        0.40 mV         14400
=========  =======  ==========  ==============  ==============  ==========

kT/C is small at every size. A smaller unit raises the offset at VPW, and a
larger one raises the kick of CF at every swap and the area. Only the 4.5 um
unit closes both the span and the Monte Carlo row (run A4). The estimated array of
10816 um2 is over the 8000 um2 aimed at, and it is listed in the open items
until the array placer gives its area.

Checks of the estimates
-----------------------

Run A2 drove each node of one bank back from the far end of its step through
its switches of run A1 onto a capacitor of the node's whole capacitance, at
ss, -40 C and 0.9 V, with VBIAS an ideal source. Run A3 let F rest at VREF on
its capacitance and opened XS3 with 200 ps edges.

=================================  =========================  =========  ========
Node                               Residue                    Run A2     Run A1
=================================  =========================  =========  ========
F from 0.2125 V, code -16          1.25 mV                    128 ns     324 ns
F from 0.5875 V, code +15          1.25 mV                    309 ns     324 ns
SUM from 0.492 V                   0.53 mV                    74 ns      66 ns
P1 from 0 V                        0.125 mV                   170 ns     394 ns
PF from 0 V to +0.375 V            0.125 mV                   172 ns     379 ns
=================================  =========================  =========  ========

The run A1 column is the time constant times the logarithm of the node's
effect over its residue. Every node settles within the 400 ns phase. The
resistance at 25 mV is close for F from above, where XS3 stays near
threshold all the way, and conservative where the switch starts with more
gate drive. SUM settles 13 % slower than estimated, inside its margin of 6.

==============  ============  ============
Point of A3     Run A3, fC    Run A1, fC
==============  ============  ============
ff, 0.9 V       +1.61         +1.12
ff, 1.32 V      -0.58         -0.89
tt, 1.2 V       +0.29         -0.15
ss, 0.9 V       +1.62         +1.13
==============  ============  ============

The simulated charge is within 0.5 fC of the estimate, and its largest value,
1.62 fC, moves VPW by 1.5 mV, inside the 2 mV budget.

What is estimated
-----------------

Every figure here is an estimate from the tables and the kit's parameters.
None comes from a simulation of the adder. The junction capacitances use the
kit's diffusion areas of a single device, not the layout's. The settling
criterion takes each node alone with its far ends held, except for the
coupled resets of SUM, F and PF, and sums the residues at their worst sign.
The split of the channel charge in half, and with it the cancellation of XS1
against XS2, is assumed. The leakage below VGS = 0 is an extrapolation. The
junctions' own leakage and the gate leakage are not counted, and the kit's
bottom-junction saturation current puts the former far below the channel
leakage. The kick is the whole charge of CF's series network, which bounds
the loop's recovery. The amplifier enters through its rows, not through its
predicted figures, and its own noise is not counted.

Open items
~~~~~~~~~~

Three things are not met and are listed in the open items as
``jinzu:size_adder:*``. The sizer fails when one of them is met but still
listed, or missed and not listed.

The summing nodes are reset to VBIAS, whose source is 1/gm of XMB5, 46 to
77 kOhm, with the INP gates on it. The reset of SUM through XS2 and VBIAS then
has a time constant of up to 172 ns at ff and 0.9 V against 70 ns. The net
charge of a reset is zero, since F's reset takes back what the plates put on
SUM, so the effect on VPW is smaller than this time constant implies, but it
is not estimated. A reservoir capacitor on VBIAS, or a buffer, would remove
it.

XS3 must reset node F to VREF at ss, -40 C and 0.9 V, where its NMOS sees a
VGS of 0.5 V with 0.4 V of body bias and works near threshold. Its junctions
and overlap put 1.8 % of C3 + CF on node F at ff, against the 0.5 % budget of
the architecture. The gain counts it, but the planted fault of a detour on
node F must be sized against this larger base. Resetting F to a voltage
nearer VSS, where an NMOS conducts well at 0.9 V, would shrink XS3 severalfold.
The transfer does not depend on F's reset voltage, only node F's swing does.

The array's estimated area exceeds 8000 um2, as above.

Loop study
----------

``benches/study/adder_loop.py`` closes the loop of ``bbg_bias``,
``bbg_amp``, ``bbg_clkgen`` and ``bbg_adder`` for one code at one corner and
averages VPW over the last bank cycle. It runs outside CI. Its figures are
study figures, not the specification's rows, which are judged only on the
whole generator. The blocks that do not exist yet are replaced by stand-ins,
each named as such in the deck and part of no cell.

==========================  ====================================================================
Stand-in                    What it does
==========================  ====================================================================
CP1 and M5                  VPW = VAMP - VDD while SIGN is 1 and VPW = VAMP while it is 0, an
                            ideal source; the 100 pF and 1 uA of VPW sit on VAMP, and CC runs
                            from VPW to CMP
negative region             VLOW = min(VPW, 0), VGH = min(VDD, VLOW + 1.6 V), GNb = VLOW +
                            V(BKb), GPb = VLOW + the lower of V(BKb) and V(BKb) through 1 ns
VBIAS buffer                the adder's VBIAS port takes a copy of VBIAS through 100 ohm
start                       VAMP at the code's ideal level, CMP and X at the operating point of
                            ``jinzu size amp``; the first 24 clock periods are 10 ns long, so
                            that both code registers hold the code within about 100 ns
==========================  ====================================================================

The negative region's stand-in drives GPb a full VDD above VLOW, which is
above the VDDAUX of ``bbg_clkls``, so the study's figures at the top codes
hold only at that gate level (Switch settling).

The buffer is there because the summing node is reset to VBIAS while the
plates of C2 and C1 move, and their charge, up to 16 Cu times VREF at each
swap, flows into the 1 uA diode that sets VBIAS and the amplifier's INP. In
run L0, on the seed's sizes and its extracted layout at tt, the loop without
the buffer settled at -421.6 mV for code -16 and 384.8 mV for +15 and gave a
crossover step of 1.581 LSB, against -402.2 mV, 376.4 mV and 1.269 LSB with
it. ``jinzu size adder`` finds the same weakness from the reset's time
constant (``jinzu:size_adder:vbias``). A low-impedance reset level is a change
to the architecture and has not been made.

Each run lasts 4 us. VPW is averaged over 2.4 to 3.2 us and over 3.2 to 4 us,
and the change between the two shows how far the code has settled.

In run L3 all four cells are the netlists that ``signoff extract`` wrote from
the layouts of the adder loop study's commit, so node F's wiring is in the
loop at every corner. Run L1 took the adder's generated schematic with the
other three cells extracted, and run L2 took the extracted adder at tt only,
before L3 existed. L2 and L3 give the same figures at tt to the digits
printed.

====  ========================================================================
Run   What was run
====  ========================================================================
L0    ``adder_loop.py --corners tt --codes=-16,-1,0,15 --stop 4000`` on the
      extracted seed layout of the adder (seed sizes, plain capacitor grid),
      with and without the VBIAS buffer
L1    ``adder_loop.py --netlists FOLDER --codes=-16:15 --stop 4000 --jobs 5``
      at tt, ss_cold_low and ff_hot_high, FOLDER holding the adder's
      schematic and the other three extracted netlists; runs that stopped
      with a time step too small at ff_hot_high were run again with
      ``--codes`` naming them, which retries with a 10 ns step limit
L2    L1's command at tt alone, with the adder's netlist extracted by
      ``signoff extract signoff/bbg.toml bbg_adder`` from the layout on the
      common-centroid array in place of its schematic
L3    ``signoff run signoff/bbg.toml --only drc,lvs,pex``, then ``signoff
      extract signoff/bbg.toml CELL`` for each of the four cells, then
      ``adder_loop.py --netlists FOLDER --corners tt,ss_cold_low,ff_hot_high
      --codes=-16:15 --stop 4000 --jobs 7`` with FOLDER holding the four
      extracted netlists; the amplifier is that of run Z1 (Amplifier
      sizing), before the repair of its sink current
P1    the deck of L3 at tt for codes -1 and 0, with the averages of CMP, D5,
      D1, X, VBIAS and VAMP over the last bank cycle printed as well
F1    L1's command at tt for codes -1 and 0 on a copy of the adder's schematic
      with the planted fault that drops one unit of C1 from both banks
====  ========================================================================

Figures of run L3, with tt, ss and ff for tt, ss_cold_low and ff_hot_high.
The error, in mV, is VPW over the last bank cycle less the code times 25 mV,
and the DNL, in LSB, is each step against 25 mV.

=====  =========  ========  =========  ========  =========  ========
Code   Error tt   DNL tt    Error ss   DNL ss    Error ff   DNL ff
=====  =========  ========  =========  ========  =========  ========
  -16      -8.01                -2.16                -8.76
  -15      -8.04    -0.001      -1.41    +0.030      -7.46    +0.052
  -14      -8.57    -0.021      -1.01    +0.016      -7.19    +0.011
  -13      -8.43    +0.005      -0.15    +0.034      -6.13    +0.042
  -12      -8.66    -0.009      -0.02    +0.005      -5.89    +0.010
  -11      -8.57    +0.004      +0.76    +0.031      -4.72    +0.047
  -10      -9.08    -0.020      +1.22    +0.018      -5.04    -0.013
   -9      -9.07    +0.000      +2.14    +0.037      -4.11    +0.037
   -8      -8.76    +0.012      +2.06    -0.003      -4.06    +0.002
   -7      -9.20    -0.017      +2.90    +0.034      -3.59    +0.019
   -6      -9.78    -0.023      +3.24    +0.014      -3.63    -0.002
   -5     -10.23    -0.018      +4.17    +0.037      -3.65    -0.001
   -4     -10.25    -0.001      +4.06    -0.004      -4.95    -0.052
   -3     -11.59    -0.053      +4.50    +0.018      -6.99    -0.082
   -2     -14.17    -0.103      +3.24    -0.050     -12.01    -0.201
   -1     -19.31    -0.206      -0.75    -0.160     -20.06    -0.322
   +0      +9.78    +1.164      +9.23    +0.399     +12.36    +1.297
   +1      +4.88    -0.196      +5.55    -0.147      +3.94    -0.337
   +2      +3.08    -0.072      +4.94    -0.024      +0.56    -0.135
   +3      +2.70    -0.015      +5.16    +0.009      -0.02    -0.023
   +4      +1.50    -0.048      +5.16    +0.000      -1.24    -0.049
   +5      +1.77    +0.011      +5.73    +0.023      -0.79    +0.018
   +6      +1.22    -0.022      +6.32    +0.023      -1.24    -0.018
   +7      +1.46    +0.010      +7.11    +0.032      -0.51    +0.029
   +8      +0.95    -0.020      +7.01    -0.004      -1.45    -0.038
   +9      +1.17    +0.009      +7.73    +0.029      -0.86    +0.024
  +10      +0.80    -0.015      +8.36    +0.025      -0.71    +0.006
  +11      +0.93    +0.005      +9.37    +0.040      -0.23    +0.019
  +12      +0.76    -0.007      +9.92    +0.022      -0.86    -0.025
  +13      +0.76    -0.000     +11.20    +0.051      -0.42    +0.018
  +14      +0.52    -0.010     +12.86    +0.066      -0.42    -0.000
  +15      +0.61    +0.004     +16.41    +0.142      +0.12    +0.021
=====  =========  ========  =========  ========  =========  ========

The slope from -16 to +15 gives an LSB of 25.28, 25.60 and 25.29 mV at tt,
ss_cold_low and ff_hot_high. Away from codes -2 to +1 the steps are within
0.05 LSB of 25 mV at tt and ff_hot_high, and within 0.07 LSB at
ss_cold_low up to code +14; the step to +15 there is +0.14 LSB. The crossover
step from code -1 to code 0 is 2.164, 1.399 and 2.297 LSB, a DNL of +1.16,
+0.40 and +1.30 LSB against the 0.5 LSB row, so the study misses it at tt and
ff_hot_high. The worst errors are -19.31 mV (code -1, tt), +16.41 mV (code
+15, ss_cold_low) and -20.06 mV (code -1, ff_hot_high), within the 30 mV of
the error rows. Not every code has settled at 4 us: codes -1 and 0 still move
by up to 1.28, 0.31 and 2.34 mV from one bank cycle to the next, and at
ss_cold_low every code from +9 up moves by about 1 mV, code +15 by 2.35 mV,
downwards, so the errors there are upper bounds of the settled ones. With the
adder's schematic (run L1) the crossover step was 1.732, 1.497 and 2.175 LSB
and the worst errors -10.96, +10.86 and -19.07 mV. At tt the codes from -16
to -4 sit 8.0 to 10.3 mV low with the extracted adder, against 1.8 to 6.5 mV
low with its schematic.

Seven runs at ff_hot_high stopped with a time step too small in the fast
clock start: three (codes -11, -8 and -4) ran with the 10 ns step limit and
four (-3, +2, +8 and +14) with the start burst of 12 ns periods. In run L1
five runs there took the step limit and four more the 12 ns burst. The
figures above include them.

Run P1 shows what sets the crossover. Over the last bank cycle at code -1,
VAMP is 1.1557 V, 44 mV below VDD, with CMP at 0.616 V, 109 mV below its
0.725 V at the start, and X 2.95 mV below VBIAS. At code 0 VAMP is 9.8 mV,
CMP 0.864 V and X 2.81 mV above VBIAS. Near either rail the output device
that must conduct, XMP at code -1 and XMN at code 0, works in its linear
region, so the amplifier needs a few millivolts at X to move VAMP the last
tens of millivolts, and the noise gain of about 4.2 carries about 12 mV of
each to VPW. The amplifier's rows do not see this: their output swing
figures drive X 100 mV from VBIAS. The loop also slows near the rails, which
is why codes -1 and 0 are the slowest to settle.

Run F1 puts the planted fault of one C1 unit dropped from both banks through
the study at tt. Code -1 moves from -35.96 to -21.44 mV and code 0 from +7.34
to +7.19 mV, so the crossover step falls from 1.732 to 1.145 LSB. The ideal
charge balance moves code -1 by a whole LSB. The study's crossover DNL of
+0.73 LSB past the 0.5 LSB limit without the fault and +0.15 LSB with it
means that the crossover row, as the study sees it, would pass the faulted
adder and fail the drawn one. The fault stays listed until the whole
generator exists, and the crossover itself is listed as
``jinzu:study:adder_loop``.

Schematic
---------

The first line of the schematic says that the command generated it. The nets
and instance names are those of the seed, with the summing nodes named SUMA
and SUMB and the sign bits SA and SB on the ports. With the seed's sizes and
counts the generated netlist repeats the seed line for line, which a test
holds. The array's dummy units are not in the schematic. Their plates are
both on VSS, and signoff's LVS drops such capacitors (Capacitor array).

Runs
----

====  ==========================================================================
Run   What was run
====  ==========================================================================
A1    ``jinzu size adder --spec specs/bbg.toml``, with ``--tables`` on the
      tables of run G2 (Device tables), and the amplifier and bias of run Z1
A4    the command of A1 with ``--check`` on copies of the sizing file with a
      unit of 4.5 um and C3 and CF of 30 and 34 or 28 and 36, and with units of
      4 and 5 um at 29 and 35
A2    ``benches/study/plain.sh FOLDER mos_ss -40 0.9
      benches/study/adder_reset.sp``
A3    ``benches/study/plain.sh FOLDER SECTION TEMP VDD
      benches/study/adder_injection.sp`` at ``mos_ff`` 125 C 0.9 V and 1.32 V,
      ``mos_tt`` 27 C 1.2 V and ``mos_ss`` -40 C 0.9 V
====  ==========================================================================
