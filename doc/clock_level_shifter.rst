Clock level shifter
===================

``bbg_clkls`` carries the four charge pump phases of the clock generator into
the negative region, makes that region's supply VDDAUX from them, and chooses
its low rail VLOW, the lower of VPW and VSS. It follows the clock level shifter
and auxiliary voltage generator of *A Forward/Reverse Body Bias Generator with
Wide Supply-Range down to Threshold Voltage* (section 2.3.4), and adds the VLOW
selector of *Block requirements* (section *VLOW selector*). The cell holds 41
transistors and 19 ``cap_cmim`` units of 9 by 9 um. Every NMOS sits in the
isolated p-well with its body on VLOW, the PMOS of the negative region have
their bodies on VDDAUX, and three core PMOS of the static path have theirs on
VDD.

Ports
-----

``bbg_clkls VDD VSS VPW VLOW VDDAUX PH0 PH1 PH2 PH3 PHL0 PHL1 PHL2 PHL3``

===========  =========  ==================================================
Port         Direction  Function
===========  =========  ==================================================
VDD          supply     island supply, the static path's pull-up and the
                        isolated well's ring
VSS          supply     ground, one of the two rails of the selector
VPW          input      island well, the other rail of the selector
VLOW         output     low rail of the negative region and body of its
                        isolated well
VDDAUX       output     supply of the negative region, 0.818 to 1.162 V
                        above VLOW over the three corners (Results,
                        run L1)
PH0..PH3     input      charge pump phases of ``bbg_clkgen``, VSS to VDD
PHL0..PHL3   output     the same phases shifted to VLOW and VDDAUX
===========  =========  ==================================================

The cell has no reset or enable. PH0 to PH3 run whenever CLK runs, in reset
too, so VDDAUX is fed whenever CLK runs and RST_N is high, as the
architecture asks. A gated feed would take VDDAUX away in a clocked reset from
reverse bias, while CP1 still runs and the selector needs its comparator, and a
core-level enable on a gate in the isolated well would see VDD - VLOW = 1.72 V
at code -16 and 1.32 V.

Operation
---------

Each phase reaches its shifted copy through a coupling capacitor of four units,
about 490 fF, with the bottom plate on the shifted side. PHL0 and PHL1 are held
at VLOW by two cross-coupled NMOS (XN0, XN1). Their phases never overlap, so
each clamp opens before its own node rises. PHL2 and PHL3 are held low by XN2
and XN3, gated by their true phases PHL0 and PHL1, and are pulled to VDDAUX by
two cross-coupled PMOS (XP2, XP3). XP2 conducts only while PHL3 is low, that
is while PH1 is high, which lies 1 ns inside the time PHL2 is high. The
rectifier therefore never joins VDDAUX to a falling node when a complement is
skewed against its true phase. VDDAUX is fed by PHL2 while PH1 is high and by
PHL3 while PH0 is high, and a reservoir unit from VDDAUX to VLOW (XCA_0) holds
it across the gaps.

VLOW is joined to VPW by XSP and to VSS by XSN, whose gates GP and GN swing from
VLOW to VDDAUX. A comparator in the VLOW to VDDAUX domain decides which rail is
lower. Its PMOS pair (XIP, XIN) compares VPW with VSS, each branch ends in a
diode (XLP, XLN), and the two branch currents are mirrored against each other
at the node CO, which is high while VPW lies above VSS. Hysteresis comes from a
small current (XHS0 to XHS3) that is added to the chosen side's diode. The
gate drive is starved on one side in every stage, because CO moves slowly
through mid-rail and a full inverter there would draw its crowbar current from
VDDAUX. Each gate can rise only while the other is low (XGPQ, XGNQ), so the
two switches never close together, and while CO is still low at start-up GN
stays low.

A static path holds the selector while VDDAUX is absent. XKP joins VLOW to VPW
with its gate on VSS, so it conducts once VPW is a threshold below 0 V. XKS
joins VLOW to VSS with its gate GK pulled up from VDD through a stack of three
long core PMOS. XD pulls GK down to VPW when VPW is negative, and XE pulls it to
VLOW whenever the comparator has chosen VPW, so XKS never joins VPW to VSS.
While VDD ramps up with CLK stopped, XKS is the only device that can hold the
well at VSS against the coupling of the isolated well to its ring at VDD. Two
units from VLOW to VSS (XCL_0, XCL_1) take the rest of that coupling.

Sizing
------

The figures below are taken from these runs, all on the schematic.

====  ==============================================================================
Run   What was run
====  ==============================================================================
L1    ``signoff sim signoff/bbg.toml clkls --schematic``, the same for ``clkls_start``
      and ``clkls_trip``, at tt, ss_cold_low and ff_hot_high, with the trip bench's
      20 mismatch samples at tt
L2    operating points of the cell alone at the three corners, with VLOW, VDDAUX at
      VLOW + 0.9 VDD and the shifted phases held by ideal sources, at VPW = -0.400
      and +0.375 V; the deck was run outside the repository and is not kept
L3    the block bench with the complements' 0.3 ns overlap removed, at the three
      corners; the deck was run outside the repository and is not kept
====  ==============================================================================

Coupling capacitors
~~~~~~~~~~~~~~~~~~~

A unit holds 122.9 fF at the typical corner, 90 % of that at ff_hot_high and
110 % at ss_cold_low. Each shifted node carries the 20 fF that the bench puts
on it for CP1's switches and about 10 fF of its own devices, so a phase moves
its shifted copy by VDD Cc / (Cc + 30 fF), 94 % of VDD with four units. VDDAUX
is fed by one of two coupling capacitors at each half period, so its source
resistance is 1 / (2 f Cc), 102 kOhm at tt and 113 kOhm at ff_hot_high. The
load on VDDAUX in reverse bias is the comparator, 0.09, 0.25 and 0.36 uA at
ss_cold_low, tt and ff_hot_high (run L2), and the 0.2 uA that the bench draws
for the latches and drivers downstream. The estimate for VDDAUX - VLOW is
therefore VDD Cc / (Cc + 30 fF) less the load times the source resistance.

===========  ========  ============  ===================  ============  ============
Corner       Estimate  L3, no skew   L1, 0.3 ns overlap   L1, least     Row
                       (mean)        (mean)               instant
===========  ========  ============  ===================  ============  ============
tt           1.086 V   1.082 V       1.051 V              1.031 V       at least
                                                                        0.75 V
ss_cold_low  0.825 V   0.835 V       0.829 V              0.818 V
ff_hot_high  1.174 V   1.158 V       1.110 V              1.077 V
===========  ========  ============  ===================  ============  ============

The estimate holds within 16 mV without skew. With each complement
overlapping its true phase by 0.3 ns, the largest skew the clock generator's
rows allow, XN2 and XN3 briefly fight a rising complement, and VDDAUX loses
another 31 to 48 mV at tt and ff_hot_high. XN2 and XN3 are therefore of the
least width, 0.15/0.13 um. A wider clamp pulls more charge from the
rising node, and three units per phase instead of four lost another 4 % of VDD
at ff_hot_high in the design runs. The row binds at ss_cold_low, where VDD is
0.9 V.

The high level of the shifted phases behaves in the same way. The least high
level is 1.037, 0.820 and 1.093 V at tt, ss_cold_low and ff_hot_high (run L1)
against the row of 0.75 V, the gate drive that CP1's switches are to be sized
for. The low levels lie within 0.07 mV of VLOW 2 ns before each rise. Between
edges a shifted phase falls below VLOW by up to 159, 80 and 241 mV (run L1) at
a complement's skewed edge, for less than a nanosecond. The device voltage
check, which limits forward bias to 0.3 V, is not built yet.

Selector
~~~~~~~~

The selected switch carries the bench's 1 uA into VLOW, the charge of the four
20 fF loads (0.96 uA at 1.2 V) and the static path's pull-up current. At
VDDAUX - VLOW of 0.82 V and more, a 1/0.13 um switch holds VLOW within 0.58 to
1.99 mV of its rail at every level of the bench (run L1), a fifth of the 10 mV
row.

The switch that is off is the one that leaks into VPW. At ff_hot_high and
125 C, with 0.4 V across it, XSN or XSP passes 3.2 to 3.4 nA and the static
path's XKS or XKP 26 to 27 nA (run L2). In reverse bias the static pull-up adds
its own 80 nA, which flows through GK and XE into VLOW and on through XSP into
VPW. The cell therefore loads VPW with at most about 0.11 uA at ff_hot_high,
a tenth of the island's leakage that every bench already carries.

Comparator and hysteresis
~~~~~~~~~~~~~~~~~~~~~~~~~

The tail XBT is a 0.15/20 um PMOS with its gate on VLOW, so its current tracks
VDDAUX - VLOW: 76, 212 and 250 nA at ss_cold_low, tt and ff_hot_high (run L2).
The hysteresis source is four 0.15/30 um PMOS in series, 13, 36 and 43 nA, 17
% of the tail at every corner. With the pair in weak inversion the trip points
lie about n UT ln((It + Ih) / (It - Ih)) either side of the pair's own
offset, 11.5 mV at tt with n = 1.3, so the estimated hysteresis is 23 mV. The
trip bench, which moves VPW at 12 mV/us with VDDAUX held at 0.85 VDD, measures
less:

==============================  =======  ===========  ===========  ==================
Figure (run L1)                 tt       ss_cold_low  ff_hot_high  Row
==============================  =======  ===========  ===========  ==================
trip, VPW rising                8.0 mV   15.4 mV      7.0 mV       -50 to +50 mV
trip, VPW falling               -8.9 mV  -6.3 mV      -11.1 mV     -50 to +50 mV
hysteresis                      16.9 mV  21.7 mV      18.1 mV      at least 5 mV
break between the switches      71 ns    58 ns        120 ns       at least 1 ns
==============================  =======  ===========  ===========  ==================

Over 20 mismatch samples at tt the rising trip point has a sigma of 9.0 mV and
the falling one 9.2 mV, and the 3 sigma bands run from -18.1 to +36.2 mV and
from -35.8 to +19.4 mV (run L1), inside the 50 mV either side of 0 V in which
either rail may be chosen. The hysteresis varies by 0.8 mV (sigma) and stays
above the 5 mV ripple. The mirrors are 0.5/2 um, and XOP is 20 % wider than XON, which centres the
trip points against the unequal drain voltages of the two mirrors. Mirrors of
1/4 um left less systematic offset, but in the design runs they slowed the
comparator at ss_cold_low so far that VLOW followed a rising VPW to +0.28 V
before changing to VSS.

Static path
~~~~~~~~~~~

The pull-up of GK is a 0.15/40 um pair and a 0.15/0.5 um PMOS in series, 29,
71 and 80 nA (run L2), enough to charge GK while VDD ramps and small against
XD and XE. XKS is 1/0.5 um. Without the VLOW reservoir the well at VPW = 0 V
rose to 0.34 V during the power-up ramp at ss_cold_low in the design runs.

Block bench
-----------

The block bench drives PH0 to PH3 from sources, not from the clock generator.
They have the clock generator's phase shapes: a 100 ns period, 0.6 ns edges,
1 ns gaps between PH0 and PH1, the least that the clock generator's rows allow,
and each complement overlapping its true phase by 0.3 ns at both edges, the
largest skew they allow. VDD ramps up in 100 ns with the phases running, so
every node starts from 0 V, and VPW, an ideal source with 100 pF, moves through
the six levels at 0.8 V/us. Each level is held for at least 350 ns and read
over its last 200 ns. VPW then slews from +0.375 to -0.400 V and back at
0.8 V/us, the full slew of the loop, and VLOW's excess over the lower rail is
read from 600 ns on. The loads stand for the generator around the cell: 20 fF
from each shifted phase to VLOW, 0.2 uA from VDDAUX to VLOW, 1 uA into VLOW,
and 0.3 pF from VLOW to VDD, an estimate of the isolated well's junction to its
ring. The supply current counts the charge that the sources deliver on their
rising sides, which the clock generator would draw from VDD, and the cell's
own VDD pin.

Results
~~~~~~~

==========================================  ==========  ===========  ===========  ===============
Figure (run L1)                             tt          ss_cold_low  ff_hot_high  Row
==========================================  ==========  ===========  ===========  ===============
VLOW error at VPW = -0.400 V                0.84 mV     1.81 mV      0.89 mV
VLOW error at VPW = -0.100 V                0.90 mV     1.99 mV      0.97 mV
VLOW error at VPW = -0.025 V                0.91 mV     1.99 mV      0.98 mV
VLOW error at VPW = +0.025 V                0.63 mV     1.32 mV      0.72 mV
VLOW error at VPW = +0.100 V                0.59 mV     1.06 mV      0.68 mV
VLOW error at VPW = +0.375 V                0.58 mV     1.00 mV      0.67 mV
largest VLOW error                          0.91 mV     1.99 mV      0.98 mV      at most 10 mV
VDDAUX - VLOW, least window mean            87.6 %      92.1 %       84.1 %
VDDAUX - VLOW, least instant                1.031 V     0.818 V      1.077 V      at least 0.75 V
VDDAUX - VLOW, greatest                     1.090 V     0.887 V      1.162 V
shifted high level, least                   1.037 V     0.820 V      1.093 V      at least 0.75 V
shifted low level from VLOW, greatest       0.01 mV     0.01 mV      0.07 mV      at most 20 mV
PHL0 to PHL1 and PHL1 to PHL0 gap, least    1.016 ns    1.022 ns     1.017 ns     at least 0.5 ns
complement skew, greatest                   0.263 ns    0.272 ns     0.257 ns     at most 0.5 ns
mean VDD current at VPW = -0.400 V          2.45 uA     1.36 uA      2.98 uA      at most 12 uA
VLOW above the lower rail, slews included   68 mV       116 mV       93 mV        at most 300 mV
==========================================  ==========  ===========  ===========  ===============

Each percentage is of that corner's VDD. At ±0.025 V the selector keeps the
rail it had, VPW on the way up and VSS on the way down, and the error is read
against the rail it has chosen. The supply row holds the 12 uA share at every
corner's own supply, 1.32 V included. Without the complements' skew the cell
draws 1.88, 1.22 and 2.22 uA (run L3).

Start-up and clock stop
-----------------------

The start-up bench holds two cells on the same phases, one with VPW at
-0.400 V and one at 0 V, with the block bench's loads. VDD ramps up in 10 us
with CLK stopped low, so PH1 and PH2 follow VDD. CLK then runs for 30 periods
from 12 us and stops at 15 us, and the run ends at 20 us. The switching current
into VLOW and the load on VDDAUX flow only while CLK runs.

===============================================  ==========  ===========  ===========  ==============
Figure (run L1)                                  tt          ss_cold_low  ff_hot_high  Row
===============================================  ==========  ===========  ===========  ==============
VLOW above the lower rail, greatest              173 mV      238 mV       220 mV       at most 300 mV
where                                            VPW = 0,    VPW = 0,     VPW = -0.4,
                                                 ramp        ramp         CLK start
VDDAUX - VLOW at the end of the clocked part     87.8 %      92.1 %       84.4 %
===============================================  ==========  ===========  ===========  ==============

At VPW = 0 V the excess comes during the ramp, while VDD is too low for GK to
turn XKS on and the well follows its ring. At VPW = -0.400 V it comes at the
first edges after CLK starts, when VDDAUX is still low and the shifted phases
kick VLOW through their loads.

Simulation settings
-------------------

The three benches use the shared options of the signoff configuration with a
maximum step of 5 ns instead of 20 ns. With 20 ns the block bench stopped with
*Timestep too small* at ss_cold_low while VPW slewed through 0 V, and 14 of the
trip bench's 20 mismatch samples stopped at a trip point. With 10 ns the block
bench stopped at tt. The same failure also depended on the orientation of the
units. With the kit's 55 mOhm series resistor of ``cap_cmim`` on the shifted
phase or on VLOW, the step collapsed at ss_cold_low and ff_hot_high, so every
unit that touches those nodes has its bottom plate on them. The block bench
with 5 ns also stopped in one of six mismatch samples at tt in a design run;
it has no mismatch row. The cost of the benches is given in *Transient
settings and simulation rate*.

Extracted netlist and device voltages
-------------------------------------

Every bench now runs the device voltage check after each run (Own checks,
Device voltage check). Run X1 took the three benches through ``signoff sim
signoff/bbg.toml BENCH --samples 0`` at tt, ss_cold_low and ff_hot_high on
the netlist extracted from the layout of *Clock level shifter layout*, and
the trip bench with its 20 mismatch samples at tt. Run X0 is the same on the
schematic, from the CI run of the commit that merged the benches.

===========================================  ==========================  ==========================
Figure                                       X1, extracted               X0, schematic
===========================================  ==========================  ==========================
block bench figures                          at tt and ss_cold_low;      all three corners
                                             none at ff_hot_high, one
                                             selector window undecided
VLOW error, tt                               14.06 mV (layout run K5)    0.91 mV
``vdev_max_v``, block bench                  1.39, 1.16, 1.52 V          9.72 to 11.45 V
``vjunction_max_v``, block bench             0.546, 0.644, 0.392 V       0.388 to 0.640 V
``vdev_max_v``, start-up bench               1.64, 1.15, 2.02 V          5.60 to 10.37 V
``vjunction_max_v``, start-up bench          0.565, 0.469, 0.795 V       0.402 to 0.832 V
``vdev_max_v``, trip bench                   1.21, 0.95, 1.32 V          5.67 to 6.64 V
``vjunction_max_v``, trip bench              0.443, 0.442, 0.314 V       0.297 to 0.435 V
trip points, 3 sigma of 20 samples at tt     -10.8 to +36.1 mV (up),     -18 to +36 mV (up),
                                             -38.0 to +8.2 mV (down)     -36 to +19 mV (down),
                                                                         run L1
===========================================  ==========================  ==========================

The extracted figures are given at tt, ss_cold_low and ff_hot_high. On the
schematic the largest device voltages come from nodes that no device holds
while VDDAUX is absent, such as the hysteresis stack HS1 to HS3, GPS and GU,
which the simulation leaves at several volts from their wells in the first
100 ns; the extracted netlist's wiring capacitance holds them near their
neighbours. The forward bias on both netlists is VLOW above VPW through XSP
early in the block and trip benches, and a shifted phase below VLOW at the
first clock edges of the start-up bench. Both the figures and the rows of the
device voltage check stand in ``signoff/pending`` until the cell is mended.

Open items
----------

- On the extracted netlist the block bench leaves a selector window
  undecided at ff_hot_high, the VLOW error at tt is 14.06 mV against 10 mV,
  and the device voltage check finds junction forward bias above 0.3 V in all
  three benches and 2.02 V on a device in the start-up bench at ff_hot_high
  (Extracted netlist and device voltages). Each row is listed in
  ``signoff/pending`` with its figure.
- The 0.3 pF from VLOW to VDD is an estimate of the isolated well's junction
  to its ring, which extraction does not model. The power-up excess grows with
  it, and the start-up row has 62 mV of margin at ss_cold_low on the
  schematic.
- The loads on the shifted phases and on VDDAUX stand for CP1 and ``bbg_lls``,
  which are not designed. Their designs must stay within 20 fF a phase and
  0.2 uA from VDDAUX, or the bench must change with them.
