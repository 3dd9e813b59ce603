Block requirements
==================

The generator's blocks follow the architecture of *A Forward/Reverse Body Bias Generator with Wide Supply-Range down to Threshold Voltage* (sections 2.1 to 2.3.5) with the project's changes. The requirements below come from the design reviews and bind the blocks that are not drawn yet. Each has a row in ``signoff/pending`` until its block and bench exist.

Reset without a clock
---------------------

With RST_N low, VPW must reach VSS whether or not CLK runs. A clamp in the isolated p-well joins VPW to VSS through two stacked NMOS. The upper device is gated by RST from the core. In reset the lower device's gate is driven, through a stacked pair with a fixed gate level, to a static core level of about 0.5 V, so its VGS runs from 0.9 V down to 0.5 V. Outside reset that gate is held at VLOW.

RST_N acts through the mode sequencer. When CLK runs, CP1 keeps running in a reset from reverse bias and stops only after the detector has tripped. During a clockless reset M5's gate is held at VLOW by a static path until the detector trips.

The ``reset_no_clock`` bench starts at code -16 in steady state, stops CLK and then pulls RST_N low. VPW must lie within 50 mV of VSS 20 us later at every corner, and no device may pass the voltage limits.

Start-up state of the SIGN latch
--------------------------------

The SIGN latch of the negative region is written again at every bank swap, by a set or reset pulse that carries the current mode. VDDAUX is fed from a clock that runs whenever CLK runs and RST_N is high, so the latch has a supply before it is first written. CP1 is enabled only after two latch writes. In reset M5's gate is pulled to VDD by two stacked core PMOS, the lower one gated at a mid level, once the detector reports VPW above its threshold.

The ``forward_start`` bench powers up with RST_N low, SIGN = 0 and CLK stopped, starts CLK, and raises RST_N with code +8. VPW must reach +0.200 V within the settle limit. The ``reverse_start`` bench does the same with code -8 and checks that VAMP never falls below -0.3 V. Both run from each latch state, forced as VDDAUX rises, and print the state they started from.

VLOW selector
-------------

The two selector NMOS are driven at full swing, from VLOW to VDDAUX, by a comparator of VPW with VSS. The comparator runs in the VLOW to VDDAUX domain with PMOS inputs, and its hysteresis exceeds the 5 mV ripple. Within 50 mV of 0 V either choice is allowed. A static path holds the selector while VDDAUX is absent. The selected device must hold VLOW within 10 mV of its rail with 1 uA of switching current into VLOW at every code, codes -4 to +2 included, and VLOW must stay below the lower of VPW and VSS plus 0.3 V in ``reset_no_clock`` and ``forward_start``.

Detector
--------

A static detector, a block of its own, reports when VPW has passed -150 mV. Its threshold is taken from VREF by a capacitor ratio, so that it does not drift with temperature, and its error from offset, hysteresis and ripple must stay within 50 mV at 3 sigma. The sequencer closes M5 when it trips, and M5 then sees at most 1.52 V. The loop aims at code -1 while it waits, which lies 125 mV above the threshold.

The ``ends`` bench
------------------

At the three corner runs and the 0.6 V run, ``ends`` starts from reset. Each code is held until three successive bank-cycle means (800 ns each) of VPW agree within 1 mV, counting only after the 5 us settle limit, for at most 16 bank cycles. A code that has not settled by then is a failed run. A stretch row that fails this way is printed with its last mean. The 20 Monte Carlo seeds start each code from the nominal settled state and run a fixed four bank cycles per code. The budget is then about 419 simulated microseconds, 70 core-minutes at the target rate of 10 core-seconds per simulated microsecond. That figure comes from the first-order settling model of the review of these rules (*Design review*, section *Review of the rules*) and has not been measured.
