Clock generator
===============

``bbg_clkgen`` derives every clock of the generator from CLK. It makes the
charge pump's non-overlapping phases at the CLK rate, divides CLK by eight
into the two adder banks' phases, and holds the code of each bank in a
register of its own. It is drawn from the project's own gates (inverter,
NOR2, NAND2, transmission gate and a slow inverter pair), all in
``sg13_lv_nmos`` and ``sg13_lv_pmos`` with unit devices of 0.5/0.13 um (NMOS)
and 1/0.13 um (PMOS). The mode sequencer will be added to this cell with the
output pump CP1.

Ports
-----

``bbg_clkgen VDD VSS CLK RST_N SIGN MAG0 MAG1 MAG2 MAG3 PH0 PH1 PH2 PH3 BKA BKA_B BKB BKB_B SA MA0 MA1 MA2 MA3 SB MB0 MB1 MB2 MB3``

============  =========  ======================================================
Port          Direction  Function
============  =========  ======================================================
VDD           supply     island supply
VSS           supply     ground
CLK           input      10 MHz clock, VDD logic
RST_N         input      reset, active low, clears the divider and registers
SIGN          input      code sign, 1 selects reverse bias
MAG0..MAG3    input      code magnitude, MAG0 is the least significant bit
PH0, PH1      output     CP1 phases, never high together, PH0 high while CLK is
                         high
PH2, PH3      output     complements of PH0 and PH1
BKA, BKB      output     bank A (B) amplifies while BKA (BKB) is high, never
                         both
BKA_B, BKB_B  output     complements of BKA and BKB
SA, MA0..3    output     code held for bank A
SB, MB0..3    output     code held for bank B
============  =========  ======================================================

Charge pump phases
------------------

The published pump runs from a pair of non-overlapping clocks and their
inverted copies (*A Forward/Reverse Body Bias Generator with Wide
Supply-Range down to Threshold Voltage*, section 2.3.2). These are PH0, PH1,
PH2 and PH3 here, and they are the four inputs of the clock level shifter
``bbg_clkls``. Two cross-coupled NOR2 gates make the non-overlap. Each NOR2
sees CLK in one polarity and the other's output through a slow inverter pair
(``bbg_delay``, 1 um long devices), so a phase rises only after the other
phase has fallen and the slow pair has followed it. The gap is the delay of
that pair plus one NOR2.

Each phase leaves through two stages. The true phase passes an inverter and
four unit inverters in parallel. The complement passes a transmission gate
that is always on and the same four inverters, so both copies switch within
a fraction of a gate delay of each other rather than a whole stage apart.

Bank phases and the divider
---------------------------

Three toggle flip-flops in a ripple divide CLK by eight. Each stage's clock
is taken from the previous stage's Q through two local inverters, so each
flip-flop gets both clock polarities from one node. The divider's last bit
Q2 feeds a second non-overlap pair of the same kind, which makes BKA and
BKB. Each bank therefore amplifies for four CLK periods (400 ns) and biases
for the next four, the banks swap every 400 ns, and between the two a short
gap is left in which neither bank is connected to the amplifier. The summing
node X floats on its own capacitance during the gap and is never shared
between two banks.

Bank code registers
-------------------

A bank samples its DAC bits at the end of its biasing phase and uses SIGN
during its amplification phase, so both must come from the same code. A
single register sampled at each swap would hand a bank a new SIGN at the
start of its amplification phase while its DAC still held the old
magnitude. Each bank therefore has its own five flip-flops. Register A takes
SIGN and MAG[3:0] as BKB rises, at the swap where bank A stops amplifying
and starts biasing, and holds the code through the biasing and the
following amplification phase. Register B does the same as BKA rises. The
code is sampled at every swap by one of the two registers, so a new code is
taken within 400 ns of being applied, and a bank's code never changes while
that bank amplifies.

Flip-flops
----------

The flip-flops are static master-slave latches of transmission gates, with a
NAND2 in the master loop and a NOR2 in the slave loop for the asynchronous
reset. Both clock polarities are given from outside, so the five
flip-flops of a register share one clock inverter. RST_N is buffered into RN
and its complement R, and clears the divider (bank A amplifying) and both
registers (code 0). Until the mode sequencer exists, RST_N acts on the
divider directly, so the banks stop in reset. The sequencer will keep the
banks running at code -1 in a reset from reverse bias until the detector
trips (*Block requirements*, section *Reset without a clock*).
