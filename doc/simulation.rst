Transient settings and simulation rate
=======================================

Every bench of the generator is a clocked transient. CLK runs at 10 MHz with
1 ns edges, so a simulated microsecond holds twenty clock edges, and each edge
starts a short burst of switching in the clock generator, the level shifters,
the pump and the adder. Between edges the circuit moves slowly. The settings
below let the time step grow between edges and shrink at each edge. They are
shared by every simulation: the integration options sit in the ``[spice]``
table of the signoff configuration, and each deck's ``.tran`` line gives the
step and the maximum step.

Settings
--------

==============================  =======================  ===========================================================
Setting                         Value                    Reason
==============================  =======================  ===========================================================
integration method              ``method=gear``          the trapezoidal rule at a 2 ns maximum step let the divider
                                                         of the clock generator count wrongly (run E1)
``abstol``                      ``1e-10``                with the default ``1e-12`` the step collapsed at clock edges
                                                         (runs E3 and E4), and ``trtol=3`` alone did not mend it
                                                         at tt (run E11)
``trtol``                       ``3``                    with the default 7 and ``abstol=1e-10`` the step still
                                                         collapsed at ff_hot_high and at 0.6 V (run E10)
other tolerances                the defaults,            a looser ``chgtol`` or a longer step gave wrong register
                                ``reltol=1e-3``,         codes (runs E6 and E9)
                                ``vntol=1e-6``,
                                ``chgtol=1e-14``
``cshunt``                      ``1e-17``                a capacitor of 0.01 fF from every node to ground; without
                                                         it a longer ``bbg_delay_bank`` collapsed at ff, -40 C,
                                                         1.32 V on the extracted netlist (run E14)
``.tran`` step                  0.1 ns                   sets the first step, 0.01 ns
``.tran`` maximum step          20 ns                    the step grows to 20 ns between edges, so a 50 ns half
                                                         period needs only a few points
threads                         one                      ``set num_threads=1`` in the ``[spice]`` init lines
==============================  =======================  ===========================================================

The step collapse is the failure that matters. At a clock edge ngspice stops
with *Timestep too small* and names the node ``xdut.clkb``, always within the
first nanosecond of a CLK edge. Raising the Newton iteration limit ``itl4``
from 10 to 100, or the order ``maxord`` to 3, left the run unchanged to the
last iteration (run E5). With ``trtol=1e6`` the same edge passed without a
single rejected step (run E7), so the collapse is driven by the truncation
error estimate of the PSP charges, not by Newton failures. It needs the bank
code registers and the reset pulse. The same deck without the registers, or
with RST_N high from the start, passed (runs E8). A looser ``chgtol`` or a
0.5 ns maximum step at default tolerances also passed, but register A then
took its code 176 ns early, while bank A was amplifying (runs E6 and E9). The
clock bench reads every register output against the expected code, so a run
that drifts this way fails its ``clk_codes`` row rather than passing silently.

The settings were chosen by the runs below, all of the clock bench over 2 us
with the schematic of the clock generator and ``bbg_delay`` at l = 1 um
unless the line says otherwise. Each ran plain ngspice on the deck that
``signoff sim`` writes for the corner.

=====  ================================================  ===========  =====================================================
Run    Options                                           Max. step    Result
=====  ================================================  ===========  =====================================================
E1     trapezoidal, defaults                             2 ns         finishes, but the banks swap at 326, 527, 726, 1,227
                                                                      and 1,827 ns instead of every 400 ns
E2     gear, defaults                                    2 ns         right codes at tt, 2,807 time points, 19,612
                                                                      iterations
E3     gear, defaults                                    5 ns         step collapse at 1,676 ns (tt)
E4     gear, defaults                                    20 ns        step collapse at 225 ns (tt)
E5     gear, ``itl4=100`` or ``maxord=3``                5 ns         identical to E3
E6     gear, ``chgtol=1e-13``                            20 ns        finishes, register A wrong from 150 ns (tt)
E7     gear, ``abstol=1e-10 reltol=1e-4 trtol=1e6``      20 ns        finishes with no rejected step (ff_hot_high)
E8     gear, ``abstol=1e-10 reltol=1e-4``, 100 ns,       20 ns        finish, while with the registers and the reset pulse the
       registers removed or no reset pulse                            step collapses at 25 ns (ff_hot_high)
E9     gear, defaults                                    0.5 ns       finishes, register A wrong (tt and ff_hot_high),
                                                                      at 0.2 ns right, 11,160 time points
E10    gear, ``abstol=1e-10``                            20 ns        right at tt and ss_cold_low, collapse at ff_hot_high
                                                                      and at 0.6 V
E11    gear, ``trtol=3``                                 20 ns        right at ss_cold_low and 0.6 V, collapse at tt and
                                                                      ff_hot_high
E12    gear, ``abstol=1e-10 trtol=3``                    20 ns        right at tt, ss_cold_low, ff_hot_high and 0.6 V
E13    gear, ``abstol=1e-10 trtol=1``                    20 ns        right at tt and ff_hot_high, 12 % more iterations
                                                                      than E12
E14    E12 on the extracted netlist with                 20 ns        step collapse at 325 ns (ff, -40 C, 1.32 V), node
       ``bbg_delay_bank`` at l = 1.5 um                               ``xdut.xf2_s``; with ``trtol=1`` too. It passes with
                                                                      ``cshunt=1e-17``, ``cshunt=1e-16`` or
                                                                      ``rshunt=1e12``, at the same point count
=====  ================================================  ===========  =====================================================

The settings of E12 with ``cshunt=1e-17`` were kept. The shunt capacitor is
far below the capacitance of any node of the drawn cells, and it was chosen
over ``rshunt`` because it adds no DC path. On the extracted netlist of the
final ``bbg_clkgen`` these settings pass the clock bench at the three corners
and at 0.6 V (run S2, ``signoff sim signoff/bbg.toml clkgen``) and at all
sixteen crossings of the crossing study (run C3). On the schematic they do
not: four crossings of run C4 stop at a CLK edge with *Timestep too small* at
``xdut.clkb``, one of them the ff_hot_high corner. A shunt of 1 fF
(``cshunt=1e-15``) mends those four but moves the gaps of the extracted
netlist by 7 % against the tight run below, so it was not taken (*Crossing
study of the clock generator*). The E runs show how narrow the margin is:
small changes of the circuit or of one tolerance moved the collapse from one
corner to another. The settings are therefore proven for the extracted clock
generator only, and a bench that stops this way fails and is never passed.

Comparison with a tight run
---------------------------

Run T2 repeats the clock bench at tt on the extracted netlist of the final
``bbg_clkgen`` with ``method=gear reltol=1e-4``, the default ``abstol``,
``trtol`` and no shunt, a step of 0.01 ns and a maximum step of 0.05 ns
(41,417 time points, 185.8 s of CPU). Run R2 is the same deck and netlist
with the shared settings (3,161 time points). Every figure must agree with T2
within 2 % or 0.02 ns, whichever is larger, and ``codes_ok`` must be equal. A
factor of 2 in a gap or a width, or a swapped edge, which turns a gap
negative or moves it by a clock half period, lies far outside this bound.

======================  ========  =========  ==========
Figure (ns)             R2        T2         Difference
======================  ========  =========  ==========
``ph_gap01_min_ns``     1.781     1.768      0.013
``ph_gap10_min_ns``     1.640     1.638      0.002
``ph0_width_min_ns``    48.179    48.180     -0.001
``ph1_width_min_ns``    48.363    48.385     -0.022
``ph02_skew_max_ns``    0.094     0.090      0.004
``ph13_skew_max_ns``    0.101     0.097      0.004
``bank_gap_ab_min_ns``  1.949     1.944      0.005
``bank_gap_ba_min_ns``  2.045     2.043      0.001
``bank_width_min_ns``   397.866   397.880    -0.014
``bank_width_max_ns``   398.140   398.133    0.007
``bka_skew_max_ns``     0.099     0.097      0.001
``bkb_skew_max_ns``     0.073     0.073      0.000
``reg_edge_min_ns``     2.499     2.496      0.003
``reg_edge_max_ns``     3.183     3.185      -0.002
``codes_ok``            1         1          equal
======================  ========  =========  ==========

Every figure lies within the bound. The largest difference is 0.022 ns on
the PH1 width, 0.05 % of it, and the largest relative one is on the phase
skews, 0.004 ns, which the absolute part of the bound covers. An earlier
comparison on the schematic with ``bbg_delay`` at l = 1 um (run T1 against
the shared settings on that deck) agreed as closely, within 0.017 ns.

Measured rate
-------------

The rate runs used plain ngspice at tt with the shared settings, one thread
each, timed by ``/usr/bin/time``, two runs at a time on an otherwise idle
8-core machine. Each deck was written and run by the study script, for R2 as
``benches/study/plain.sh build/me/rate/r2 mos_tt 27 1.2 benches/clkgen.sp
build/extracted/bbg_clkgen.spice``. The extracted netlists are those that
``signoff extract`` wrote for the layouts with their final sizes
(``bbg_clkgen`` with 1,522 wiring capacitors), before the Metal1 notch fill
of the delay cells, which left the clock bench's figures unchanged.

The stand-in for the whole generator holds two clock generators, the
amplifier and its bias, 795 transistors, all extracted. The generator is
expected to hold about 800: 409 in the three built cells, and about 400 in
the blocks of the architecture not yet drawn (the adder with its code logic
about 140, the mode sequencer about 120, the VLOW selector, VDDAUX generator
and clock level shifter about 60, the logic level shifters about 30, the
detector about 25, CP1 about 20, the SIGN latch and the clamp about 15). Both
clock generators of the stand-in run from one clock, so its edges come at the
same times as in the generator. Its amplifier sits in a loop with a noise
gain of 3 and ends at its lower rail, so it adds devices but little
activity. The stand-in without a clock stands for the ``reset_no_clock``
runs.

===  ==========================================  ===========  ==========  ===========  ========  =============
Run  Deck                                        Transistors  Simulated   Time points  CPU (s)   Core-s per us
===  ==========================================  ===========  ==========  ===========  ========  =============
R1   clock bench, schematic                      386          2 us        3,102        38.8      19.4
R2   clock bench, extracted netlist              386          2 us        3,161        32.2      16.1
R3   stand-in, extracted netlists                795          2 us        3,163        80.0      40.0
R4   stand-in, CLK held low                      795          25 us       1,410        20.5      0.82
===  ==========================================  ===========  ==========  ===========  ========  =============

Each CLK edge costs about 80 time points, and between edges the step grows
to its maximum, so the points follow the clock and not the circuit. Every
transistor is evaluated at every time point, so at a given clock the cost
follows the transistor count: about 0.05 core-s per transistor per simulated
microsecond in R1 and R3. The planning figure was 34 core-s per us for 150
devices, 0.23 per transistor. The shared settings cut that by about four,
but the generator has five times the planned devices. The extracted netlist
of R2 ran faster than the schematic of R1, with about as many points, and
this was not looked into further.

The clock level shifter's benches were timed the same way, at tt with plain
ngspice on the decks that ``signoff sim signoff/bbg.toml BENCH --schematic``
writes, one thread, two runs at a time. They use a maximum step of 5 ns instead
of 20 ns, because with 20 ns the time step collapsed at a selector change
(*Clock level shifter*, section *Simulation settings*). The block bench's
phases come from sources, so the clock generator's transistors are not in it.

===  ==========================================  ===========  ==========  ===========  ========  =============
Run  Deck                                        Transistors  Simulated   Time points  CPU (s)   Core-s per us
===  ==========================================  ===========  ==========  ===========  ========  =============
R5   ``clkls`` block bench, schematic            41           6.4 us      7,638        6.04      0.94
R6   ``clkls_start``, two cells, 3 us clocked    82           20 us       7,018        10.32     0.52
R7   ``clkls_trip``, no clock                    41           21 us       4,228        2.70      0.13
===  ==========================================  ===========  ==========  ===========  ========  =============

R5 costs 0.94 core-s per simulated microsecond against 19.4 for the clock
bench of ``bbg_clkgen`` in R1, about 0.023 core-s per transistor, half of the
clock generator's rate per transistor even with the shorter maximum step. At
the three corners, with the trip bench's 20 mismatch samples at tt, the three
benches cost about 110 core-s, under a minute of CI on two cores.

The CPU time was cross-checked once against ngspice's own account: the
``rusage`` of the first probe of the clock generator (schematic, 0.05 ns
maximum step, 40,376 points) gave 214.2 s of analysis time, and
the shell's ``time`` gave 214.2 s of user time for the same run.

CI budget
---------

The budget below takes the architecture's table of runs and simulated time,
with every clocked run at the stand-in's rate from R3 and the
``reset_no_clock`` runs at R4.

=============================================  ====  ==================  ========  ============
Bench                                          Runs  Simulated us        Rate      Core-minutes
=============================================  ====  ==================  ========  ============
transfer, 3 corners                            3     270                 40.0      180.0
step                                           3     48                  40.0      32.0
supply                                         3     8                   40.0      5.3
crossover                                      3     12                  40.0      8.0
ends from reset, 3 corners and 0.6 V           4     80                  40.0      53.3
ends, 20 Monte Carlo seeds                     20    128                 40.0      85.3
reset_no_clock                                 3     75                  0.82      1.0
forward_start and reverse_start                12    96                  40.0      64.0
faults                                         9     132                 40.0      88.0
total                                          60    849                           517.0
=============================================  ====  ==================  ========  ============

The budget does not fit. The benches need about 520 core-minutes against
90, nearly six times too much, and the measured rate is almost seven times
the target of 6 core-s per us. No setting found brings it near: the tight run
needs thirteen times the points, and the cheapest settings that ran gave
wrong codes (runs E6 and E9).

Proposed change
---------------

Every row whose cell is ``bbg`` holds on the extracted netlist of the whole
generator, so a block of the generator cannot be replaced by ideal sources or
a behavioural view in those benches. The changes below keep every row, limit,
corner and seed, and their effects are estimated from R1 to R4, not
measured.

1. ``transfer`` starts each code from the ideal voltage of that code on VPW
   with ``.ic``, and holds it for one bank cycle to settle the residue and
   one to average, 1.6 us instead of 2.8 us. The table loses 116 us, about
   77 core-minutes.
2. The clock generator's ten code flip-flops become latches that are
   transparent while their bank biases and closed while it amplifies, which
   removes about 100 of the generator's 800 transistors. The cost is that the
   DAC's bottom plates follow a code change during the bias phase instead of
   switching once at its start.
3. CLK runs at 5 MHz. The time points follow the clock edges, so the clocked
   rate falls by about half. C4 must then double to about 20 pF to keep the
   pump's output resistance, which takes about 6,700 um2 more and brings the
   planned area to about 28,700 of the 30,000 um2 limit, and the ripple per
   cycle doubles.

Together these give about 730 us at about 18 core-s per us, about 200
core-minutes, still more than twice the 90 allowed. The architecture's CI
plan, in which every row of the whole generator is simulated at transistor
level at every corner on every commit within 60 minutes on two cores, cannot
be met by a bench or clocking change of this kind. It needs a decision on the
plan, taken through a design review, before the generator's benches are
written. Until then ``signoff/pending`` holds the rate as unmet.
