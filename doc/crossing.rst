Crossing study of the clock generator
=====================================

The clock bench ran at the process corners ss, ff, sf and fs, each at -40 C
and 125 C and at 0.9 V and 1.32 V, sixteen crossings, once outside CI. The
clock generator holds no MIM capacitor and no resistor, so the capacitor and
resistor corners do not bear on it and only the MOS corner section changes.
Each run used plain ngspice with the kit's ``cornerMOSlv.lib`` section of the
crossing, the shared transient settings of *Transient settings and simulation
rate* and one thread.

The study ran twice. Run C1 used the extracted netlist of ``bbg_clkgen`` as
drawn, with ``bbg_delay`` at l = 1 um, as
``benches/study/crossing.sh build/sim/crossing/extracted
build/sim/rate/bbg_clkgen_extracted.spice``. Run C2 used the schematic with
``bbg_delay`` at l = 1.5 um, as ``benches/study/crossing.sh
build/sim/crossing/schematic design/bbg_clkgen.spice``. The layout has not
been drawn again at l = 1.5 um, so no extracted netlist of the current
schematic exists.

The gaps and skews below give both orders or the larger of the two phases.
The last column names the rows of the clock generator, less their ``clk_``
prefix, that the run misses.

Extracted netlist as drawn (run C1)
-----------------------------------

=================  ============  ============  ==============  ==============  =============  ==================  =====  ==================================
Crossing           PH gaps (ns)  PH skew (ns)  Bank gaps (ns)  Bank skew (ns)  PH width (ns)  Register edge (ns)  Codes  Rows missed
=================  ============  ============  ==============  ==============  =============  ==================  =====  ==================================
ss, -40 C, 0.9 V   3.37, 2.80    0.20          2.93, 2.81      1.70            46.0           2.90 to 5.22        1      bka_skew, bkb_skew
ss, -40 C, 1.32 V  1.31, 1.13    0.08          1.18, 1.14      0.52            48.5           1.13 to 1.74        1      bank_gap_ab, bank_gap_ba
ss, 125 C, 0.9 V   3.63, 3.12    0.19          3.27, 3.14      1.41            45.9           3.15 to 4.95        1      bka_skew, bkb_skew
ss, 125 C, 1.32 V  1.78, 1.56    0.08          1.64, 1.59      0.58            48.1           1.56 to 2.23        1      none
ff, -40 C, 0.9 V   2.02, 1.74    0.10          1.82, 1.77      0.85            47.6           1.78 to 2.86        1      bka_skew, bkb_skew
ff, -40 C, 1.32 V  1.01, 0.89    0.05          0.93, 0.90      0.34            48.9           0.88 to 1.29        1      ph_gap10, bank_gap_ab, bank_gap_ba
ff, 125 C, 0.9 V   2.35, 2.08    0.10          2.18, 2.11      0.76            47.4           2.09 to 3.00        1      bka_skew
ff, 125 C, 1.32 V  1.39, 1.25    0.04          1.29, 1.25      0.38            48.5           1.24 to 1.69        1      none
sf, -40 C, 0.9 V   2.45, 2.06    0.14          2.29, 2.21      1.24            47.1           2.31 to 3.79        1      bka_skew, bkb_skew
sf, -40 C, 1.32 V  1.12, 0.98    0.07          1.04, 1.01      0.42            48.7           1.01 to 1.48        1      ph_gap10, bank_gap_ab, bank_gap_ba
sf, 125 C, 0.9 V   2.77, 2.40    0.15          2.57, 2.50      1.02            46.8           2.55 to 3.73        1      bka_skew, bkb_skew
sf, 125 C, 1.32 V  1.53, 1.35    0.07          1.43, 1.39      0.46            48.3           1.39 to 1.90        1      none
fs, -40 C, 0.9 V   2.72, 2.33    0.17          2.35, 2.24      1.20            46.9           2.22 to 3.91        1      bka_skew, bkb_skew
fs, -40 C, 1.32 V  1.18, 1.04    0.06          1.05, 1.01      0.42            48.7           0.99 to 1.53        1      bank_gap_ab, bank_gap_ba
fs, 125 C, 0.9 V   3.05, 2.67    0.14          2.73, 2.61      1.04            46.7           2.55 to 3.93        1      bka_skew, bkb_skew
fs, 125 C, 1.32 V  1.61, 1.44    0.05          1.48, 1.43      0.48            48.3           1.39 to 1.98        1      none
=================  ============  ============  ==============  ==============  =============  ==================  =====  ==================================

All sixteen runs converged and every register took its code. The drawn
layout misses rows at twelve crossings. Only the four at 125 C and 1.32 V
meet every row.

* The gaps are narrowest at -40 C and 1.32 V, not at ff_hot_high. At ff, -40 C,
  1.32 V the PH1 to PH0 gap is 0.89 ns and both bank gaps are near 0.9 ns, and sf
  at the same temperature and supply gives 0.98 ns. These are the crossings
  that the longer ``bbg_delay`` of the schematic is meant to widen.
* At 0.9 V the skew between each bank phase and its complement reaches 1.70 ns
  at ss, -40 C, against 0.50 ns on the schematic. BKA_B and BKB_B pass a
  transmission gate before their inverters, and the extra skew comes with
  the wiring capacitance of the drawn layout on that path.
  The ss_cold_low corner of the specification is this crossing, so the
  ``clk_bka_skew`` and ``clk_bkb_skew`` rows will fail on this layout at that
  corner.

Schematic (run C2)
------------------

=================  ============  ============  ==============  ==============  =============  ==================  =====  ===============================
Crossing           PH gaps (ns)  PH skew (ns)  Bank gaps (ns)  Bank skew (ns)  PH width (ns)  Register edge (ns)  Codes  Rows missed
=================  ============  ============  ==============  ==============  =============  ==================  =====  ===============================
ss, -40 C, 0.9 V   3.37, 3.39    0.22          3.34, 3.32      0.50            46.4           3.06 to 3.57        1      none
ss, -40 C, 1.32 V                                                                                                        no figures (timestep too small)
ss, 125 C, 0.9 V   4.15, 4.14    0.18          4.12, 4.11      0.42            45.8           3.83 to 4.26        1      none
ss, 125 C, 1.32 V  2.22, 2.23    0.09          2.23, 2.23      0.19            47.7           2.10 to 2.26        1      none
ff, -40 C, 0.9 V   2.34, 2.33    0.12          2.33, 2.32      0.27            47.6           2.16 to 2.44        1      none
ff, -40 C, 1.32 V                                                                                                        no figures (timestep too small)
ff, 125 C, 0.9 V   2.98, 2.98    0.11          2.97, 2.97      0.25            46.9           2.82 to 3.04        1      none
ff, 125 C, 1.32 V  1.88, 1.88    0.06          1.88, 1.87      0.13            48.0           1.79 to 1.90        1      none
sf, -40 C, 0.9 V   2.60, 2.60    0.20          2.61, 2.59      0.42            47.3           2.42 to 2.78        1      none
sf, -40 C, 1.32 V  1.37, 1.37    0.07          1.38, 1.37      0.15            48.5           1.29 to 1.41        1      none
sf, 125 C, 0.9 V   3.29, 3.30    0.17          3.30, 3.29      0.37            46.6           3.11 to 3.41        1      none
sf, 125 C, 1.32 V  1.98, 1.99    0.08          1.99, 1.99      0.17            47.9           1.89 to 2.02        1      none
fs, -40 C, 0.9 V   3.00, 3.01    0.14          2.96, 2.95      0.32            46.9           2.70 to 3.11        1      none
fs, -40 C, 1.32 V  1.43, 1.44    0.05          1.43, 1.43      0.12            48.5           1.33 to 1.46        1      none
fs, 125 C, 0.9 V   3.72, 3.68    0.11          3.67, 3.67      0.29            46.2           3.44 to 3.77        1      none
fs, 125 C, 1.32 V  2.09, 2.11    0.05          2.10, 2.09      0.14            47.8           1.97 to 2.12        1      none
=================  ============  ============  ==============  ==============  =============  ==================  =====  ===============================

Fourteen runs met every row. At ss and ff, -40 C, 1.32 V the step collapsed
at a clock edge (*Timestep too small*, node ``xdut.clkb``) and the bench gave
no figures. The same two crossings with ``trtol=1`` collapsed as well. These
are the two fastest crossings for the gaps, so the schematic's gap at the
worst crossing is not known. The nearest converged crossing, sf at -40 C and
1.32 V, gives 1.37 ns.
