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
=====  ================================================  ===========  =====================================================

The settings of E12 were kept. With ``bbg_delay`` at l = 1.5 um they pass the
clock bench at the three corners and at 0.6 V on the schematic (run S1, the
command ``signoff sim signoff/bbg.toml clkgen --schematic``), and all sixteen
runs of the crossing study on the extracted netlist. They do not pass two
crossings on the schematic, ss and ff at -40 C and 1.32 V, where the step
collapses at a clock edge, and ``trtol=1`` does not mend either (*Crossing
study*). The settings are therefore not proven for every corner, and a bench
that fails this way must be reported as a simulator failure, not passed.

Comparison with a tight run
---------------------------

Run T1 repeats the clock bench at tt on the schematic with ``method=gear
reltol=1e-4``, the default ``abstol`` and ``trtol``, a step of 0.01 ns and a
maximum step of 0.05 ns (41,947 time points, 189.5 s of CPU). Run S1 at tt is
the same deck with the shared settings. Every figure must agree with T1 within
2 % or 0.02 ns, whichever is larger, and ``codes_ok`` must be equal. A factor
of 2 in a gap or a width, or a swapped edge, which turns a gap negative or
moves it by a clock half period, lies far outside this bound.

======================  ========  =========  ==========
Figure (ns)             S1        T1         Difference
======================  ========  =========  ==========
``ph_gap01_min_ns``     1.910     1.927      -0.9 %
``ph_gap10_min_ns``     1.915     1.930      -0.8 %
``ph0_width_min_ns``    47.991    47.993     0.002
``ph1_width_min_ns``    48.126    48.126     0.000
``ph02_skew_max_ns``    0.068     0.063      0.005
``ph13_skew_max_ns``    0.067     0.062      0.005
``bank_gap_ab_min_ns``  1.907     1.907      0.000
``bank_gap_ba_min_ns``  1.905     1.906      -0.001
``bank_width_min_ns``   398.071   398.078    -0.007
``bank_width_max_ns``   398.120   398.117    0.003
``bka_skew_max_ns``     0.163     0.165      -0.002
``bkb_skew_max_ns``     0.166     0.165      0.001
``reg_edge_min_ns``     1.788     1.791      -0.003
``reg_edge_max_ns``     1.951     1.949      0.002
``codes_ok``            1         1          equal
======================  ========  =========  ==========

Every figure lies within the bound. The largest relative difference is in the
phase skews, 0.005 ns, which the absolute part of the bound covers.

Measured rate
-------------

The rate runs used plain ngspice at tt with the shared settings, one thread
each, timed by ``/usr/bin/time``. Each deck was written and run by the study
script, for R1 as ``benches/study/plain.sh build/sim/rate/schematic_alone
mos_tt 27 1.2 benches/clkgen.sp design/bbg_clkgen.spice``. Two or three of these runs shared
the 8-core machine with other work, so the CPU times carry a few per cent of
noise.

The stand-in for the whole generator holds two clock generators, the
amplifier and its bias, 779 transistors. The generator is expected to hold
about 800: 401 in the three built cells, and about 400 in the blocks of the
architecture not yet drawn (the adder with its code logic about 140, the mode
sequencer about 120, the VLOW selector, VDDAUX generator and clock level
shifter about 60, the logic level shifters about 30, the detector about 25,
CP1 about 20, the SIGN latch and the clamp about 15). Both clock generators of
the stand-in run from one clock, so its edges come at the same times as in
the generator. Its amplifier sits in a loop with a noise gain of 3 and ends at
its lower rail, so it adds devices but little activity. The stand-in without a
clock stands for the ``reset_no_clock`` runs.

===  ==========================================  ===========  ==========  ==============  =============
Run  Deck                                        Transistors  Simulated   Time points     Core-s per us
===  ==========================================  ===========  ==========  ==============  =============
R1   clock bench, schematic                      378          2 us        3,289           19.0
R2   clock bench, extracted netlist              378          2 us        3,039           15.2
R3   stand-in                                    779          2 us        3,302           41.9
R4   stand-in, CLK held low                      779          25 us       1,392           0.75
===  ==========================================  ===========  ==========  ==============  =============

R1 took 38.1 s of CPU, R2 30.5 s, R3 83.7 s and R4 18.9 s. The extracted
netlist of R2 is the layout of ``bbg_clkgen`` as drawn, with ``bbg_delay`` at
l = 1 um and 1,488 wiring capacitors. It ran faster than the schematic because
its extra capacitance smooths the edges and it needed fewer points. Across R1
and R3 the cost is about 0.05 core-s per transistor per simulated microsecond,
so the rate follows the transistor count at a given clock. The planning figure
was 34 core-s per us for 150 devices, 0.23 per transistor. The shared settings
cut that by about four, but the generator has five times the planned devices.

CI budget
---------

The budget below takes the architecture's table of runs and simulated time,
with every clocked run at the stand-in's rate from R3 and the
``reset_no_clock`` runs at R4.

=============================================  ====  ==================  ========  ============
Bench                                          Runs  Simulated us        Rate      Core-minutes
=============================================  ====  ==================  ========  ============
transfer, 3 corners                            3     270                 41.9      188.6
step                                           3     48                  41.9      33.5
supply                                         3     8                   41.9      5.6
crossover                                      3     12                  41.9      8.4
ends from reset, 3 corners and 0.6 V           4     80                  41.9      55.9
ends, 20 Monte Carlo seeds                     20    128                 41.9      89.4
reset_no_clock                                 3     75                  0.75      0.9
forward_start and reverse_start                12    96                  41.9      67.0
faults                                         9     132                 41.9      92.2
total                                          60    849                           541.5
=============================================  ====  ==================  ========  ============

The budget does not fit. The benches need about 540 core-minutes against 90,
six times too much, and the measured rate is seven times the target of 6
core-s per us. No setting found brings it near: the tight run costs five times
more, and the cheapest settings that ran gave wrong codes.

Proposed change
---------------

The cost is the number of transistors that switch at every clock edge. Two
bench changes follow from the measured cost per transistor. Their effect below
is estimated from R1 and R3, not measured.

1. The clock generator runs at transistor level only in the clock bench. Every
   other bench drives the level shifter, CP1 and the adder from ideal phase
   sources that reproduce the clock bench's edges at the bench's corner. This
   removes 378 of about 800 transistors, for about 22 core-s per us and 280
   core-minutes. It is not enough alone.
2. In the same benches the mode sequencer, the logic level shifters and the
   detector's logic are replaced by the generator's Verilog-A view, which is
   pending, so that only the analog core switches at transistor level: the
   amplifier and bias, the adder's capacitors and switches, CP1 and the VLOW
   selector, about 120 transistors. At 0.05 core-s per transistor per us this
   is about 6.5 core-s per us, 85 core-minutes for the 849 us, within the 90.

Each replaced block keeps a bench of its own at transistor level, as the
clock generator does, so every row is still measured on the extracted netlist
of the block that it bounds. The rows, limits, corners and seeds stay as they
are. Until a change is taken, the budget is open.
