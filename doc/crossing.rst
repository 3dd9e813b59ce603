Crossing study of the clock generator
=====================================

The clock bench ran once outside CI at the process corners ss, ff, sf and
fs, each at -40 C and 125 C and at 0.9 V and 1.32 V, sixteen crossings. The
clock generator holds no MIM capacitor and no resistor, so the capacitor and
resistor corners do not bear on it and only the MOS corner section changes.
Each run used plain ngspice with the kit's ``cornerMOSlv.lib`` section of the
crossing, the shared transient settings of *Transient settings and
simulation rate* and one thread, through the study script
``benches/study/crossing.sh``.

Final layout (run C3)
---------------------

Run C3 used the extracted netlist that ``signoff extract`` wrote for the
layout of ``bbg_clkgen`` with its final sizes (``bbg_delay`` at l = 1.15 um,
``bbg_delay_bank`` at l = 1.3 um), before a Metal1 notch fill beside the
output pins of the delay cells was added. The fill left the clock bench's
figures at the three corners unchanged to the digits printed (*Clock
generator*). The run was ``benches/study/crossing.sh
build/me/cross7 build/me/clkgen_final_extracted.spice``. The gaps give both
orders, the skews the larger of the two phases, and the widths the narrower
PH pulse and the narrowest bank phase. The last column names the rows of the
clock generator, less their ``clk_`` prefix, that the run misses.

=================  ============  ============  ==============  ==============  ============  ==================  =====  ===========
Crossing           PH gaps (ns)  PH skew (ns)  Bank gaps (ns)  Bank skew (ns)  Widths (ns)   Register edge (ns)  Codes  Rows missed
=================  ============  ============  ==============  ==============  ============  ==================  =====  ===========
ss, -40 C, 0.9 V   3.65, 3.35    0.296         3.87, 3.95      0.304           46.04, 395.9  5.58 to 7.94        1      none
ss, -40 C, 1.32 V  1.48, 1.36    0.107         1.61, 1.68      0.101           48.45, 398.2  2.14 to 2.78        1      none
ss, 125 C, 0.9 V   4.13, 3.77    0.253         4.45, 4.64      0.255           45.71, 395.1  5.93 to 7.81        1      none
ss, 125 C, 1.32 V  2.07, 1.90    0.104         2.27, 2.39      0.115           47.89, 397.5  2.87 to 3.61        1      none
ff, -40 C, 0.9 V   2.29, 2.11    0.148         2.46, 2.55      0.164           47.59, 397.3  3.35 to 4.48        1      none
ff, -40 C, 1.32 V  1.17, 1.08    0.060         1.28, 1.35      0.065           48.78, 398.6  1.64 to 2.07        1      none
ff, 125 C, 0.9 V   2.75, 2.53    0.128         3.00, 3.17      0.139           47.19, 396.7  3.80 to 4.79        1      none
ff, 125 C, 1.32 V  1.65, 1.52    0.055         1.83, 1.94      0.068           48.32, 398.0  2.22 to 2.73        1      none
sf, -40 C, 0.9 V   2.70, 2.48    0.183         2.86, 2.92      0.249           46.95, 396.8  4.19 to 5.67        1      none
sf, -40 C, 1.32 V  1.29, 1.19    0.082         1.40, 1.47      0.089           48.62, 398.4  1.86 to 2.36        1      none
sf, 125 C, 0.9 V   3.19, 2.92    0.179         3.44, 3.60      0.213           46.61, 396.2  4.58 to 5.82        1      none
sf, 125 C, 1.32 V  1.79, 1.65    0.083         1.98, 2.10      0.100           48.12, 397.8  2.48 to 3.05        1      none
fs, -40 C, 0.9 V   3.03, 2.79    0.263         3.30, 3.36      0.233           46.90, 396.5  4.46 to 6.16        1      none
fs, -40 C, 1.32 V  1.35, 1.25    0.080         1.48, 1.55      0.071           48.64, 398.4  1.89 to 2.46        1      none
fs, 125 C, 0.9 V   3.51, 3.22    0.197         3.83, 4.00      0.169           46.48, 395.9  4.86 to 6.30        1      none
fs, 125 C, 1.32 V  1.89, 1.75    0.061         2.09, 2.22      0.071           48.12, 397.7  2.55 to 3.21        1      none
=================  ============  ============  ==============  ==============  ============  ==================  =====  ===========

Every crossing meets every row of the clock generator and every register
took its code. The margins are thinnest at three crossings. At ss, 125 C,
0.9 V the narrowest bank phase is 395.1 ns against 395 and the narrower PH
pulse 45.7 ns against 45. At ss, -40 C, 0.9 V, which is the ss_cold_low
corner, the PH1 to PH3 skew is 0.296 ns against 0.3. At ff, -40 C, 1.32 V the
BKA to BKB gap is 1.28 ns against 1.25, and the PH gaps are narrowest there,
1.08 ns against 1. The specification's fast corner is hot, so no CI corner
has this last crossing.

Two crossings are also corners of the specification: ss, -40 C, 0.9 V is
ss_cold_low and ff, 125 C, 1.32 V is ff_hot_high. Their figures from the
study script agree with signoff's own runs of the same netlist (run S2 in
*Clock generator*) to the digits printed here, which checks the study's
decks against signoff's.

Schematic (run C4)
------------------

Run C4 used the schematic of the same sizes, as ``benches/study/crossing.sh
build/me/cross_sch design/bbg_clkgen.spice``. Twelve crossings finished with
``codes_ok`` = 1. Four stopped with *Timestep too small* at the node
``xdut.clkb`` at a CLK edge: ff at 125 C and both supplies, and ss at 1.32 V
and both temperatures. The ff, 125 C, 1.32 V crossing is the ff_hot_high
corner, so ``signoff sim ... --schematic`` at that corner fails with the
shared settings, while the extracted netlist passes. A shunt capacitor of
1 fF on every node (``cshunt=1e-15``) let all four finish, but it moved the
gaps of the extracted netlist at tt by 0.11 to 0.15 ns (7 %) against the
tight run T2, outside the 2 % bound of the settings, so it was not taken.

How the sizes were reached
--------------------------

The first layout, with ``bbg_delay`` at l = 1 um and both non-overlap pairs
alike, missed rows at twelve crossings (run C1 on its extracted netlist):
the PH and bank gaps fell to 0.89 ns at ff, -40 C, 1.32 V, and the bank
phases lagged their complements by up to 1.70 ns at ss, -40 C, 0.9 V, because
RA and RB also clocked the ten register flip-flops. The register clocks were
then given inverters of their own. With both slow pairs at l = 1.25 um,
ss, 125 C, 0.9 V gave a bank phase of 394.8 ns and a PH0 pulse of 44.7 ns,
below their rows, and PH0 was 1.2 ns narrower than PH1. CLKB and Q2 were each
given an always-on transmission gate to balance the two inputs of their
non-overlap pairs, and both pairs were shortened to 1.15 um, which left the
bank gaps at ff, -40 C, 1.32 V at 1.18 and 1.10 ns, below 1.25. The bank pair
was then drawn apart as ``bbg_delay_bank``. At 1.25 um its BKA to BKB gap
there was 1.22 ns, and at 1.5 um the bank phase at ss, 125 C, 0.9 V was
394.2 ns. At 1.3 um it gave run C3.
