Design review
=============

The generator's plan was examined twice before design work. The first pass hunted three kinds of failure (ordinary operation, limits and mode changes, and the budgets) with cases worked from the kit's numbers and a few small ngspice decks of single devices and switches. The second pass read the plan and the specification and simulated nothing. Each finding below states the case that fails, the fix that was taken, and the bench or run that covers it. A cover marked *planned* does not exist yet, and the finding has a row in ``signoff/pending``.

First pass
----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Forward bias at code +15, ff 125 C. With the negative region's low rail at VPW = +0.375 V, the off switches from CF's bottom plate to VSS conduct (42 uA from VPW, +12 mV of error), and VDDAUX = VPW + VDD reaches 1.695 V.
     - fatal
     - The isolated p-well and the negative region's low rail follow VLOW, the lower of VPW and VSS, so forward bias runs that region at core levels.
     - planned: ``ends`` and ``transfer`` at ff_hot_high, the device voltage check
   * - 2
     - Full-span step into 100 pF. The summing node was reset for half of every cycle and a class-A output stage slewed at 10 uA, so settling took 4.9 to 7.75 us.
     - fatal
     - Two adder banks take turns, so the loop is always closed. The output stage is class AB with at least 80 uA each way. C4 is about 10 pF.
     - existing: ``amp`` rows ``amp_isink`` and ``amp_isource`` on ``bbg_amp``, held at 0.9, 1.2 and 1.32 V at every corner, and the amplifier's crossing study, where ``amp_isink`` is at least 83.1 uA (Amplifier and bias, Crossing study); ``bbg_adder`` with two banks, and the adder loop study with stand-ins for CP1 and M5, in which the banks take turns on X (Adder sizing, Loop study); planned: ``step`` at every corner
   * - 3
     - Step from -16 to +15, or reset from -16, at 1.32 V. M5 closed at VPW = -0.4 V and saw VGS = 1.72 V, and the output NMOS drain was forward-biased by 0.4 V.
     - serious
     - A mode sequencer aims the loop at code -1 with CP1 running and closes M5 only above -50 mV. M5's gate driver is stacked.
     - planned: ``step`` with both mode changes and a reset from -16, the device voltage check
   * - 4
     - Reset with a positive amplifier offset sent VPW through M5 to about VDD - 0.1 V, forward-biasing the island's p-well.
     - serious
     - At reset a core NMOS pulls VAMP to VSS and the output stage is switched off. CLK must run before RST_N rises.
     - existing: ``amp`` row ``amp_reset`` on ``bbg_amp``; planned: ``step`` reset case, datasheet
   * - 5
     - Monte Carlo at code -16. The amplifier integrated its own offset while X was reset, and with sigma(Vos) = 2 mV the 3 sigma error reached 35 to 48 mV.
     - serious
     - The alternating banks remove the reset of X. The input pair is sized for sigma(Vos) of 1 mV at most.
     - existing: ``amp_offset_mismatch`` on ``bbg_amp`` at 0.9, 1.2 and 1.32 V (sigma 0.733 to 0.742 mV over 100 samples at tt, run E3 of Amplifier and bias), ``jinzu mismatch amp`` (prediction within 30 % of the Monte Carlo at tt, ss and ff; 3 sigma at VPW of 9.0 to 13.4 mV with the INN load on X, past the 9 mV budget, listed); the error stack of ``jinzu size adder`` at the sized noise gain of 4.09 to 4.41 (Adder sizing, Error at the ends); planned: ``error_mc_lowest``, ``error_mc_highest``
   * - 6
     - Code -16 with C3 drawn over transistors. Node F on C3's Metal5 plate gave Cp_F of 5 % and about 20 mV of gain error.
     - serious
     - Node F is the top plate of C3 and CF, C3's bottom plate is on the summing node, and nothing is routed under C3 or CF. Budget 0.5 %.
     - existing: the node F check on the extracted ``bbg_adder`` (Cp_F of 1.110 % and 1.789 % of C3 + CF, past the 0.5 % budget and listed) and the planted node F detour fault, which the listed misses hide (Adder layout); planned: ``error_ends`` after extraction
   * - 7
     - Step at ff_hot_high. Settling needs an output stage gm of at least 0.25 mS, 12 uA at 125 C for the small-signal part alone.
     - serious
     - The amplifier is budgeted at 30 uA with a class-AB output stage.
     - existing: ``amp`` rows ``amp_iq``, ``amp_crossover`` and ``amp_phase_margin`` on ``bbg_amp``, held at 0.9, 1.2 and 1.32 V at every corner; planned: ``supply``, ``step``
   * - 8
     - CI on a 2-core machine. The first table needed 124 of 120 core-minutes before DRC, LVS and extraction, at 34 core-seconds per simulated microsecond.
     - fatal
     - Three corners, short benches for the faults, Monte Carlo and the 0.6 V row, 20 seeds, and a budget in simulated microseconds within 90 core-minutes.
     - measured in *Transient settings and simulation rate*: 40 core-seconds per simulated microsecond for a stand-in of the generator's size, about 520 core-minutes for the table, so the finding stays open
   * - 9
     - Overshoot at -40 C with fast capacitors, where the loop's gain-bandwidth peaks. No CI corner has that crossing.
     - serious
     - A crossing study outside CI at sf, fs, ss and ff, both temperatures, both supplies and both capacitor corners.
     - existing: the crossing studies of ``bbg_clkgen`` and of ``bbg_amp`` with ``bbg_bias`` (every crossing met on the extracted netlists); planned: the generator's crossing study
   * - 10
     - Reverse bias at ss -40 C and 0.9 V. CF's VSS switch, driven from VDDAUX = 0.5 V, settled to -2.9 mV in 380 ns.
     - serious
     - CF's VSS switch is driven to VDD through a stacked driver.
     - existing: CF's VSS switch XFN is driven to VGH, the lower of VDD and VLOW + 1.6 V, through two stacked PMOS, and ``jinzu size adder`` gives it a settling margin of 9.35 at ss, -40 C and 0.9 V (Adder sizing); the adder loop study at ss_cold_low with VGH from a stand-in (Adder sizing, Loop study); planned: ``transfer`` at ss_cold_low
   * - 11
     - Code 0 in forward bias. The output stage rails at VSS, and the crossover step depends on the pull-down's residual.
     - note
     - The pull-down must hold VPW within 5 mV of VSS against the 1 uA load.
     - existing: ``amp`` row ``amp_vout_low`` on ``bbg_amp``; the adder loop study, whose crossover step of 2.164 and 2.297 LSB at tt and ff_hot_high comes from the output stage working in its linear region near either rail (Adder sizing, Loop study, runs L3 and P1); planned: ``crossover``

Second pass
-----------

Each of the second pass's five cases holds for the plan as written. None of the blocks involved (the mode sequencer, the SIGN latch, the VLOW selector, the ``ends`` bench, the detector) is built yet, so no simulation of the project's own circuits could show them. Each case became a rule in *Block requirements* and a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Reset from code -16 with CLK stopped. The sequencer keeps M5 open until CP1 has lifted VPW above -50 mV, but CP1 has no clock, so only the island's leakage moves VPW (35 us at 1 uA, far longer on a cold island).
     - serious
     - A clamp in the isolated p-well lifts VPW without a clock, and M5 closes from a static detector (rule 1).
     - planned: ``reset_no_clock``
   * - 2
     - Start-up in forward bias. The SIGN latch runs from VDDAUX, which exists only while clocks run, so it wakes in either state, and no edge corrects it before M5 is needed.
     - serious
     - The latch is written again at every bank swap, CP1 starts only after two writes, and M5 is held on in reset by a static path (rule 2).
     - planned: ``forward_start``, ``reverse_start``
   * - 3
     - The cross-coupled VLOW selector near VPW = 0 V. Each device has only abs(VPW) of gate drive, so with switching charge flowing into VLOW, VLOW rises above VPW until the isolated well's junctions conduct.
     - serious
     - The selector gates are driven at full swing from a comparison of VPW with VSS (rule 3).
     - existing: the comparator-driven selector of ``bbg_clkls`` and its rows ``clkls_vlow_error``, ``clkls_vlow_excess``, ``clkls_start_excess`` and the trip rows, met on the schematic (Clock level shifter); planned: ``transfer`` at codes -4 to +2, ``reset_no_clock``, ``forward_start``
   * - 4
     - ``ends`` holds each code for about 0.8 us, so it passes only if VPW is preset near the ideal value. A dead generator preset to -0.400 V drifts only 12.5 mV under the 1 uA load and passes ``error_0v6``.
     - serious
     - ``ends`` starts from reset at the corner runs and the 0.6 V run, and reads the error only after the settle limit and three agreeing bank-cycle means (rule 4).
     - planned: ``ends``
   * - 5
     - Reverse to forward. The loop aims at -25 mV and M5 closes above -50 mV, a margin of 25 mV against a 30 mV error allowance, so a part within specification may never close M5 and never reach +0.375 V.
     - serious
     - The detector threshold moves to -150 mV, taken from VREF, with 50 mV allowed for its error (rule 5).
     - planned: ``step`` with mismatch, the detector's own bench

Review of the rules
-------------------

The rules were handed, with the specification only, to a separate review that worked concrete cases through them. It ran small ngspice decks of one or two devices with the kit's lv models (L = 0.13 um) at the three corners: a stacked clamp, its middle node, a cross-coupled and a driven VLOW selector, and M5 at 0.6 V. The budget, the settling and the pump's charge sharing were modelled with short scripts. Every figure in the table below comes from those decks and scripts, which were run outside the repository and are not kept, or from arithmetic on the stated values. Its findings, and the fix taken for each, are below. The rules in *Block requirements* are the fixed ones.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Rule
     - Failing case
     - Severity
     - Fix taken
     - How it was found
   * - 1
     - With its gate at VSS the clamp's lower NMOS has VGS = abs(VPW) and works in weak inversion. Two 10 um devices leave VPW at -0.190 V (ss) after 20 us, and a width that would work at ss leaks about 200 uA into VPW at ff.
     - fatal
     - In reset the lower gate is driven through a stacked driver to a static core level of about 0.5 V, so VGS runs from 0.9 V down to 0.5 V.
     - simulated
   * - 1
     - If RST_N stopped CP1 directly, every reset from code -16 would rely on the clamp alone.
     - serious
     - RST_N acts through the sequencer, and CP1 stops only after the detector trips.
     - reasoned
   * - 1
     - The driver of the clamp's lower gate was described by itself, and M5's gate had no driver during a clockless reset.
     - note
     - The driver is named as a stacked pair with a fixed gate level, and M5's gate is held at VLOW by a static path until the detector trips.
     - reasoned
   * - 2
     - A single core PMOS pulling M5's gate to VDD sees 1.72 V across it in reverse bias at ff, code -16.
     - fatal
     - Two stacked PMOS, the lower one gated at a mid level.
     - reasoned
   * - 2
     - VDDAUX came only from CP1's clocks, which stop in reset and forward bias, so the latch had no supply when it was first written. A latch that held M5 closed when CP1 started would pull VAMP below -0.3 V in about 0.3 us.
     - serious
     - VDDAUX is fed from a clock that runs whenever CLK runs and RST_N is high, CP1 is enabled only after two latch writes, and a ``reverse_start`` bench checks VAMP.
     - reasoned
   * - 2
     - An initial condition on the latch is lost while VDDAUX is 0 V.
     - note
     - The bench forces the state as VDDAUX rises and prints which state it started from.
     - reasoned
   * - 3
     - The full-swing drive exists only while VDDAUX does. An undriven cross-coupled pair with 0.5 uA into VLOW left VLOW 0.53 to 0.87 V above VPW at VPW = -0.1 V.
     - serious
     - A static path holds the selector in the clockless states, and the benches check that VLOW stays below the lower rail plus 0.3 V.
     - simulated
   * - 3
     - A core-gated NMOS with its source at VLOW = -0.4 V and its gate at 1.32 V sees 1.72 V.
     - serious
     - The comparator runs in the VLOW to VDDAUX domain with PMOS inputs and hysteresis larger than the 5 mV ripple.
     - reasoned
   * - 4
     - With a cap of 16 bank cycles the 30 short runs could spend 897 us, 149.5 core-minutes against 90.
     - serious
     - Only the three corner runs and the 0.6 V run start from reset. The 20 Monte Carlo seeds start each code from the nominal settled state and run a fixed four bank cycles per code. The worst case is about 419 us, 70 core-minutes.
     - modelled
   * - 4
     - Two successive bank-cycle means can agree at an overshoot peak, 60.6 mV away from the final value.
     - serious
     - Comparison starts only after the 5 us settle limit and needs three successive agreeing means.
     - modelled
   * - 4
     - A stretch row that does not settle would have no figure.
     - note
     - Such a run is a failed run of that row, printed with its last mean.
     - reasoned
   * - 5
     - Holding VAMP at VDD while VPW is still -0.400 V puts 1.72 V across M5 at ff.
     - fatal
     - The hold is dropped. The threshold moves to -150 mV instead, which the loop passes while aiming at code -1 whatever its offset. M5 then sees at most 1.52 V when it closes.
     - reasoned
   * - 5
     - CP1 needs 2.0 to 2.9 us to bring VPW from -0.400 V to -0.050 V, leaving about 2 us of the 5 us settle row.
     - serious
     - The -150 mV threshold shortens the wait to about 1.1 us.
     - modelled
   * - 5
     - A threshold set by a device ratio in weak inversion moves from 39 mV to 66 mV over temperature.
     - note
     - The threshold is taken from VREF by a capacitor ratio and tested at the 0.6 V row.
     - reasoned

The cases that held include the clamp's middle node before reset (at most 1.40 V on the upper device), the clamp's off leakage at ff 125 C (3.0 nA per um), a driven selector holding VLOW within 1.44 mV of VPW at ss with 1 uA, and M5 at 0.6 V sinking the 1 uA load at +0.375 V.

Review of the changed parts
---------------------------

The parts of the plan that the second pass and the rules changed (the VLOW selector, the latch rewrite, the detector, the reset clamp, the modes, the new benches and the simulation budget) went to one more review, together with the block requirements and the project's rules. It ran small decks with the built amplifier and bias and the kit's lv models. Its five findings follow. The review also found headroom for the selector's comparator at 0.9 V near 0 V, and at most 1.52 V across M5 when it closes at -0.20 V. The loop's stability through CP1 in reverse bias was not examined, because the amplifier's bench closes the loop through an ideal bypass.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A step from code -16 to +15 at ff, 125 C and 1.32 V. VAMP reaches VDD while VPW is still at -0.400 V, so the bypass M5, which is off, holds 1.72 V from drain to source for about 0.2 us. Every upward step of 5 LSB or more in reverse bias does the same above VDD = 1.25 V.
     - fatal
     - M5 is two NMOS in series, and while it is off the gate of the VAMP-side device sits at a mid level.
     - existing: the device voltage check in every transient bench (Own checks, Device voltage check); planned: the ``bbg_cp1`` block bench, ``step``
   * - 13
     - M5 closes at VPW = -0.15 V while the amplifier is saturated (VAMP at VDD, CMP at 0.03 to 0.09 V). With the built amplifier, CC = 3 pF, 100 pF and 1 uA, VPW overshot to +0.59 V at tt, +0.70 V at ff and +0.45 V at ss on the way to +0.375 V, and to +0.32 to +0.41 V on a step to code 0.
     - serious
     - The output stage is held off for one bank phase while M5 closes and is then released. ``forward_start`` keeps the amplifier in reset until M5 is on.
     - planned: the overshoot rows of ``step``, the sequencer's mode-change bench
   * - 14
     - A reset from code -16 with CLK running. The amplifier pulls VAMP to VSS as soon as RST_N falls, so CP1 drives VPW towards -VDD with 73 to 119 uA against the clamp. A clamp of two stacked 2 um devices leaves VPW at -0.245 V (ss) to -0.186 V (ff), the detector may never trip, and the reset never ends.
     - serious
     - Until the detector trips, the banks run at code -1 and the amplifier's pull-down stays released. CP1 stops and the pull-down acts only after the trip.
     - planned: ``step`` with a clocked reset from -16 at every corner, ``reset_no_clock``
   * - 15
     - The simulation budget. A 1 LSB step with the built amplifier settles to 1 mV in 1.76 to 2.06 us, so ``transfer`` needs 2.6 to 2.9 us a code rather than 1 us. With ``crossover`` at 3.8 us, ``ends`` at up to 25.6 us and the faults that run ``ends`` again, the table needs about 850 us rather than 538.
     - serious
     - The budget is rebuilt at 849 us, and the target rate becomes 6 core-seconds per simulated microsecond. If the rate misses it, the clocking or the benches change, never the codes, corners or seeds.
     - existing: the measured rate in *Transient settings and simulation rate*, 40 core-seconds per simulated microsecond, unmet and listed
   * - 16
     - The device check held gate to source, gate to drain and drain to source only. At code -16 and 1.32 V the isolated well sits at -0.40 V, so an isolated-well NMOS gated at VDD, as the clamp's upper device and CF's VSS switch were planned, sees 1.72 V from gate to bulk.
     - serious
     - Gate to bulk is held to 1.65 V as well, and the gates of isolated-well devices swing to the lower of VDD and VLOW + 1.6 V. Junction reverse bias is printed and not limited.
     - existing: the device voltage check, which holds gate to bulk; CF's VSS switch driven to VGH, the lower of VDD and VLOW + 1.6 V (Adder sizing); planned: the clamp in ``bbg_cp1``

Found in the drawn cells
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - XFP, CF's plate switch, gated from VDDAUX as ``bbg_clkls`` makes it, does not follow VPW at the top codes at ss_cold_low and 0.9 V, and VPW runs away.
     - fatal
     - None chosen yet.
     - planned: ``transfer``; listed
