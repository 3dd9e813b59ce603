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
(``bbg_delay``, 1.15 um long devices), so a phase rises only after the other
phase has fallen and the slow pair has followed it. The gap is the delay of
that pair plus one NOR2. CLK reaches one NOR2 through two inverters (CK) and
the other through one inverter and an always-on transmission gate (CLKT), so
both inputs arrive through two stages and PH0 and PH1 are equally wide.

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
BKB. Its slow pairs (``bbg_delay_bank``) have 1.3 um long devices, because
the bank gap must be wider than the pump's. Q2 passes an always-on
transmission gate on its way to the NOR2, which keeps it level with Q2B, one
inverter behind Q2 in the flip-flop. Each bank therefore amplifies for four CLK periods (400 ns) and biases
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
following amplification phase. Register B does the same as BKA rises. Each
register's clock pair is taken from the non-overlap node through two
inverters of its own, so the ten flip-flops do not load the path of the bank
phases and skew BKA and BKB against their complements. The
code is sampled at every swap by one of the two registers, so a new code is
taken within 400 ns of being applied, and a bank's code never changes while
that bank amplifies.

Flip-flops
----------

The flip-flops are static master-slave latches of transmission gates, with a
NAND2 in the master loop and a NOR2 in the slave loop for the asynchronous
reset. Both clock polarities are given from outside, so the five
flip-flops of a register share one pair of clock inverters. RST_N is buffered into RN
and its complement R, and clears the divider (bank A amplifying) and both
registers (code 0). Until the mode sequencer exists, RST_N acts on the
divider directly, so the banks stop in reset. The sequencer will keep the
banks running at code -1 in a reset from reverse bias until the detector
trips (*Block requirements*, section *Reset without a clock*).

Measured performance
--------------------

The clock bench drives CLK at 10 MHz with 1 ns edges, loads each CP1 phase
with 200 fF and each bank phase with 100 fF, and changes the code midway
between clock edges. The figures below come from run S2 (``signoff sim
signoff/bbg.toml clkgen``) on the extracted netlist of the layout, at the
three corners of the specification and at VDD = 0.6 V at tt. The rows are
the project's own, in ``signoff/bbg.toml``, each with its reason. A Metal1
notch fill was added to the layout after S2, and the whole signoff run of
``.ci/run`` on a clean clone of the final sources printed the same figures at
the three corners to the digits shown. The two
rows at 0.6 V are stretch rows, so that column gates nothing. The device
voltage check runs after every run of the bench, and its figures are given in
*Own checks*, section *Device voltage check*.

========================  =============  ==========  ===========  ===========  ============
Figure (ns)               Row            tt          ss_cold_low  ff_hot_high  tt, 0.6 V
========================  =============  ==========  ===========  ===========  ============
PH0 to PH1 gap            at least 1     1.78        3.65         1.65         10.46
PH1 to PH0 gap            at least 1     1.64        3.35         1.52         9.44
narrowest PH0, PH1        at least 45    48.18       46.05        48.32        37.67
PH skew to complement     at most 0.3    0.101       0.296        0.055        0.77
BKA to BKB gap            at least 1.25  1.95        3.87         1.83         10.70
BKB to BKA gap            at least 1.25  2.04        3.95         1.94         10.83
bank phase, narrowest     at least 395   397.87      395.86       397.98       388.26
bank phase, widest        at most 400    398.14      396.32       398.25       390.23
bank skew to complement   at most 0.75   0.099       0.304        0.068        0.93
code edge after the swap  0.5 to 50      2.5 to 3.2  5.6 to 7.9   2.2 to 2.7   17.2 to 26.3
codes taken (1 = all)     1              1           1            1            1
========================  =============  ==========  ===========  ===========  ============

At 0.6 V the clock generator still divides and takes every code, and the PH0
to PH1 gap holds its stretch row. The other 0.6 V figures are printed without
a row, and the PH pulse, the bank phase and both skews there miss the bounds that
hold at the three corners. The crossing study of the clock generator gives
the sixteen process, temperature and supply crossings.
