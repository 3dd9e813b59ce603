Own checks
==========

Antenna check
-------------

``jinzu check bbg`` runs the antenna rules of the PDK on every built cell of the generator. The sign-off judges DRC, LVS and extraction but does not run antenna rules, as its help on drawn layouts states, so this check stands in for them. The SG13G2 Layout Rules (section 7.1, Antenna Rules) also note that the antenna rules are not part of the default DRC run and must be switched on separately.

The cells are those of ``signoff/bbg.toml``: the ``cells`` of ``[library]`` and the names of the ``[[cell]]`` entries. The layout of a cell is the ``[library]`` layout path with ``{cell}`` replaced by the cell's name, unless its ``[[cell]]`` entry gives its own. A cell whose layout is ``""`` has no layout yet, so it gets a ``note:`` line and is skipped (today ``bbg``). Layout paths are taken from the current folder, which must be the project's root. Cell names on the command line narrow the list, ``--config FILE`` reads another configuration and ``--run-dir DIR`` moves the run folders.

For each cell the GDS is first read with the ``klayout`` Python module, and the top cell must be the cell's name. The kit's DRC runner ``run_drc.py`` is then started with ``--antenna_only``, the layout, the top cell, the run folder ``build/check/antenna/<cell>/`` and two threads. The run folder is emptied before each run, and the runner's output is kept there in ``runner.out``. The runner calls KLayout in batch mode on the kit's antenna deck, which writes one result database (``.lyrdb``). That database is parsed, and its items are counted by rule.

The deck checks these rules, with the values of the SG13G2 Layout Rules, section 7.1. Every ratio is taken to the gate area (GatPoly over Activ) connected to the same net.

.. list-table::
   :header-rows: 1
   :widths: 10 70 20

   * - Rule
     - Checked
     - Limit
   * - Ant.a
     - GatPoly over field oxide to gate area
     - 200
   * - Ant.b
     - cumulative metal area, Metal1 up to the level named, to gate area, without protection diode
     - 200
   * - Ant.c
     - Cont area to gate area
     - 20
   * - Ant.d
     - cumulative via area, Via1 up to the level named, to gate area, without protection diode
     - 20
   * - Ant.e
     - as Ant.b, with protection diode
     - 20000
   * - Ant.f
     - as Ant.d, with protection diode
     - 500
   * - Ant.g
     - protection diode area
     - at least 0.16 um²
   * - Ant.h
     - dantenna in NWell
     - not allowed
   * - Ant.i
     - dpantenna in PWell
     - not allowed

Note that the deck also flags a ratio equal to its limit. Rules Ant.b to Ant.f are checked at every metal or via level with the sum of all levels up to it, so a gate over the Metal1 limit is reported once for each of the seven metal levels (``Ant.b_Metal1`` to ``Ant.b_TopMetal2``) and counts as seven violations. Any source or drain diffusion of more than 0.16 um² on the net counts as a protection diode. A violation inside a subcell is reported once in the subcell's coordinates, however often the subcell is placed.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Line
     - Meaning
   * - ``PASS antenna <cell>: 0 violations``
     - The database holds no item and the runner exited with 0. When the layout has no gate at all, the line says so.
   * - ``FAIL antenna <cell>: <n> violations (...)``
     - For each rule, most violations first: the count, the centre of its first marker in um (in the named subcell's coordinates if it is not the top cell), and for Ant.b, Ant.d, Ant.e and Ant.f the cumulative ratio and the limit that the deck reports.
   * - ``FAIL antenna <cell>: <reason>``
     - The cell could not be judged.
   * - ``note: antenna <cell>: ...``
     - The cell has no layout and was skipped.
   * - ``antenna check passed: ...``
     - Last line, every cell passed.
   * - ``antenna check failed: ...``
     - Last line, naming the failed cells and the cell with the most violations.

A cell that cannot be judged fails and is never skipped. This covers a missing or unreadable configuration, a configuration without ``[library]`` cells, a cell without a layout path, ``PDK_ROOT`` unset or without ``ihp-sg13g2``, a missing runner or deck, ``klayout`` missing from ``PATH``, a missing, unreadable or empty GDS file or a missing top cell, a runner that cannot start, crashes, exits with a status other than 0 or 1, or runs past 600 s, no result database or more than one, a database that does not parse or is written for another top cell, an item with an unknown rule, a bad multiplicity, a marker shape or number that does not parse, or no marker shape, and a runner that exits with 1 while its database lists no violation. A check in which every cell was skipped fails with ``nothing was checked``.

Without options, ``jinzu check bbg`` runs the placement check (see Placement, section Placement check) and then the antenna check, prints the lines of both and exits with 1 when either fails. ``--only placement`` or ``--only antenna`` runs one of them. Each cell takes about 3 s of runner time (``jinzu check bbg --only antenna`` on the layouts of ``make layouts``, 6.5 s for ``bbg_bias`` and ``bbg_amp``, both with 0 violations).

The check is covered by pytest cases that draw a 0.13 um by 0.15 um gate with the ``klayout`` module in a temporary folder and run the kit's deck on it: with a Metal1 plate that sets the ratio 1 % under the Ant.b limit (passes), 1 % over it (fails, and the reported ratio must equal the drawn areas' ratio within 0.1 %), and with a Metal2 plate far past it (fails). The cases for inputs that cannot be judged and for the counts replace the runner with a small script that writes a given database.

Prediction score
----------------

``jinzu size amp`` predicts the operating point of every transistor of ``bbg_bias`` and ``bbg_amp`` from gm/ID tables. The prediction score compares those figures with an ngspice ``op`` of the same circuit, so that the tables and the sizer are judged on the design they sized. The target is gm within 15 % of the simulation at every corner. The drain current is compared as well, and its error is printed but not judged.

The predictions hold the amplifier in the closed DC loop of its testbench (Amplifier and bias, section Testbench). INP sits at VBIAS, the loop holds X and INN at VBIAS and VAMP at VDD/2, 1 uA flows into VAMP, RST_N is high, and the bias takes 1 uA from a supply of the same voltage as the amplifier. The file is a JSON object with three members.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Member
     - Contents
   * - ``generator``
     - the command that wrote the file
   * - ``corners``
     - one object per corner name, with ``process`` (tt, ss, ff, sf or fs), ``temp`` in C and ``vdd`` in V
   * - ``devices``
     - one object per transistor, named ``CELL.INSTANCE`` as in ``bbg_amp.XMN``, holding one object per corner with ``id`` in A, ``gm`` in S and ``vgs``, ``vds`` and ``vsb`` in V, all of them magnitudes for the PMOS devices as well

For each corner of the file, the score writes a deck into ``build/score/<corner>/`` beside a copy of the kit's ``.spiceinit``. The deck takes the kit's low-voltage MOS corner section, the ``[spice]`` options of the signoff configuration, the temperature and VDD of the corner, the schematics of both cells and the element lines of the amplifier testbench. The bench's parameters are set again to the closed-loop case before the ``op``, so a change of their defaults cannot move the operating point. ngspice runs with one thread and two corners at a time. For every transistor, ``ids``, ``gm``, ``gds``, ``vgs``, ``vds`` and ``vsb`` are read from the PSP instance inside the kit's subcircuit, which reports them as magnitudes for both device types. The voltages of INP, INN and VAMP are read too, and the offset INN - INP is printed for each corner.

The error of a figure is the predicted value divided by the simulated one, less one. A device misses when its gm error is larger than 15 % in magnitude at any corner, and its worst corner is the one with the largest gm error. A miss that is accepted for now stands in the pending list as a project row with the key ``jinzu:score:CELL.INSTANCE``, whose reason gives the worst gm error and its corner. Like the rows of the sign-off, a row must be removed once its device no longer misses.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Line
     - Meaning
   * - ``corner <name>: ...``
     - The corner section, temperature and VDD of one run, the offset and the run folder.
   * - Table
     - For every device and corner, the predicted and simulated ID and gm and both errors.
   * - ``PASS prediction <device>: ...``
     - The gm error is within 15 % at every corner. The worst corner is named.
   * - ``MISS prediction <device>: ...``
     - The device misses and its pending row is present. This does not fail the score.
   * - ``FAIL prediction <device>: ...``
     - The device misses without a pending row, or it has a row but does not miss, or a ``jinzu:score:`` row names a device of neither cell.
   * - ``FAIL prediction: <reason>``
     - The score could not be made.
   * - ``prediction score passed: ...`` or ``failed: ...``
     - Last line, with the counts and the worst gm error of all devices and corners.

The score cannot be made, and fails, when the predictions file is missing, is not JSON, lacks a member, a device of the schematics or a corner of a device, holds a value that is not a finite number, or has no corner for one of the specification's corners, matched by process, temperature and VDD. It also fails on an unreadable configuration, schematic, testbench or pending list, a pending row given twice or without a reason, ``PDK_ROOT`` without the kit, an ngspice that cannot start or exits with an error status, and an output that reports an error, holds no operating point, stops before its last line, or lacks, repeats or garbles any quantity of any transistor.

``jinzu check bbg --only prediction`` runs the score alone. ``--predictions FILE`` and ``--pending FILE`` replace the defaults ``build/size/bbg_amp.json`` and ``signoff/pending``, and ``--score-dir DIR`` moves the run folders. ``--rst FILE`` also writes the table as an RST grid table whose first line names the command that generated it. Cell names on the command line do not narrow the score. ``make check`` first builds the predictions with ``jinzu size amp --check`` (Amplifier sizing).

The pytest cases replace ngspice with a script that answers the deck's print lines, and cover an error just past 15 % and just within it in both directions, the worst corner in both orders of the values, listed and unlisted misses, pending rows without a miss, and garbled, truncated or incomplete inputs. One case runs the real ``op`` at tt on the present schematics and, beside it, the amplifier bench's own deck on the same schematics. The sum of the pair, XM5 and XMP currents of the score's run must be within 1 % of the bench's ``iq_ua``, and V(INN) - V(INP) within 0.01 mV of its ``offset_mv``. Run P1 of Amplifier sizing is the score on the sizer's predictions.

Offset mismatch score
---------------------

``jinzu mismatch amp`` predicts sigma(Vos) of the amplifier from the device
areas, the kit's mismatch parameters and the tables, and compares it with a
Monte Carlo run of the amplifier bench's circuit with fixed seeds, 100 samples
at tt and 30 at ss and ff on the schematics in ``make check``. A corner whose
prediction is more than 30 % off the simulated sigma, in either direction, is
a miss and must be listed in the open items as ``jinzu:mismatch:CORNER``; a
listed corner that does not miss fails, as does a row that names no corner.
The method, the runs and the figures are in Offset mismatch.

Device voltage check
--------------------

``jinzu check voltages`` reads one transient run of a testbench and finds the largest voltage across any MOS device and the largest forward bias of any junction. The sign-off does not judge voltages across devices, as its help on drawn layouts states, so every transient bench calls this check as the ``post`` script of its ``[[bench]]`` entry, and rows of the signoff configuration judge the figures that it prints. Today four benches do so: the clock bench and the three benches of the clock level shifter (``clkls``, ``clkls_start`` and ``clkls_trip``).

Inputs
~~~~~~

The check reads three files. The raw file holds the node voltages of the run at every time point that ngspice kept, in the binary or the ASCII format. The bench deck and the netlists of the cells that the run included give the devices. The deck writes the raw file into its working folder, which under signoff is the run folder, with these lines around its transient:

.. code-block:: text

   save nointernals
   tran 0.1n 2u 0 20n
   set filetype=binary
   write voltages.raw allv

Without ``save nointernals`` every PSP instance adds three internal nodes to the saved vectors, and ``allv`` leaves out the branch currents of the sources. The clock bench's entry then runs

.. code-block:: text

   python3 -m jinzu check voltages --raw "$SIGNOFF_DIR/voltages.raw" --deck benches/clkgen.sp --netlist "$SIGNOFF_NETLIST"

where ``$SIGNOFF_NETLIST`` is the file of cells that signoff included in the run, schematic or extracted.

Every X instance of ``sg13_lv_nmos`` or ``sg13_lv_pmos`` in the deck and the netlists is a device, with its terminals in the kit's order of drain, gate, source and bulk. Instances of the project's subcircuits are flattened as ngspice flattens them. A net inside ``Xdut`` is ``xdut.net``, a net one level lower is ``xdut.x1.net``, and a port takes the net of the level above. Magic writes a flat extracted cell whose inner nets are named like ``x1_n``, which ngspice then saves as ``xdut.x1_n``. Node 0 and ``gnd`` are ground and need no vector. The first definition of a subcircuit counts, as in the run itself, where signoff includes the cells ahead of the deck. The deck's first line is its title, and its ``.control`` block is skipped. Instances of ``cap_cmim`` hold no device and are passed over.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``vdev_max_v``
     - the largest of abs(VGS), abs(VGD), abs(VGB) and abs(VDS) over every device and every time point
   * - ``vjunction_max_v``
     - the largest forward bias of any junction over every time point, 0 when no junction is forward-biased
   * - ``vjunction_reverse_max_v``
     - the largest reverse bias of any junction over every time point, printed without a limit

The three figures are printed as ``name = number`` lines, which signoff reads as figures of the bench. Each is followed by a line that names the worst device or well, its terminals and their nets, and the time of the worst point, and a last line gives the verdict. These lines are not of the ``name = number`` form, so signoff does not read them as figures. Signoff judges a printed figure only when a row names it. In run V1 below, ``vjunction_reverse_max_v`` was printed at every run and appeared in no table and in no verdict, so a row for it can be added later without a change to the check.

Junctions and the well rule
~~~~~~~~~~~~~~~~~~~~~~~~~~~

An NMOS has two junctions from its bulk (the anode) to its source and to its drain, and a PMOS has two from its source and its drain to its bulk. The netlists hold no wells, so the well junctions come from the rule of the architecture (*jinzu and the p-well body bias generator*, section Regions and wells) and not from the layout:

* the bulk net of every PMOS is an NWell over the p-substrate, which is at VSS,
* the bulk net of an NMOS that is not VSS is an isolated p-well, whose NWell ring and nBuLay are tied to VDD,
* that ring sits in the p-substrate too.

VSS is node 0 and VDD is the node ``vdd`` of the deck, unless ``--vss NODE`` and ``--vdd NODE`` name others. An NMOS whose bulk net is VSS counts as a substrate device even where the layout draws it in an isolated well, and a PMOS well is always taken as sitting in the substrate. Each well junction is counted once, however many devices share the well.

Limits
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Figure
     - Limit
     - Source
   * - ``vdev_max_v``
     - 1.65 V
     - SG13G2 Process Specification, section 2.1, for gate to source, gate to drain and drain to source. Gate to bulk is held to the same limit because it stresses the same oxide (*jinzu and the p-well body bias generator*, section Regions and wells).
   * - ``vjunction_max_v``
     - 0.3 V
     - *jinzu and the p-well body bias generator*, section Regions and wells
   * - ``vjunction_reverse_max_v``
     - none
     - The isolated p-well's junction to its ring sits 1.72 V in reverse bias at code -16 and 1.32 V by design.

The rows ``clk_vdev`` and ``clk_vjunction`` of the signoff configuration hold these limits at the three corners of the specification on the clock bench. The bench's run at VDD = 0.6 V is made for the stretch rows of that supply, and a row without conditions holds only the corners, so ``clk_vdev_0v6`` and ``clk_vjunction_0v6`` print its figures as stretch rows. Outside signoff, ``--max-vdev VOLTS`` and ``--max-forward VOLTS`` make the command exit with 1 when a figure is above the value. Neither has a default.

A run that cannot be judged fails with a single line and exit status 1, and prints no figure. This covers a raw file that is missing, empty, not text in its header, not real, with a count of points or vectors that is missing or garbled, a variable list out of order, no time as its first vector, data that is shorter or longer than the header says, an ASCII value that is no number, any value that is not finite, and a time that does not rise. It also covers a deck or netlist that cannot be read, an X instance with too few words, of a subcircuit that no file defines or with a port count that does not match, a device without four nodes, a subcircuit that instances itself, no MOS device at all, and any node of a device, VDD or VSS without a vector.

What the check does not cover
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The check sees only the time points that ngspice kept, and a peak between two of them is lost. The step is set by the truncation error of the device charges, not by the shape of a voltage. Run V3 repeats the clock bench with the tight settings of *Transient settings and simulation rate* (run T2) on the extracted netlist at tt and ff_hot_high, with 41,417 and 41,660 time points against 3,161 and 3,216. Its worst cases lie on the same device and node as in run V1, and its figures are 2.5 mV (tt) and 2.7 mV (ff_hot_high) higher. The well junctions follow the rule above and not the drawn wells, and only the voltage of a forward-biased junction is judged, not its current. The extracted netlists hold capacitance only, so every net is one node and a drop along a wire is not seen. Voltages across ``cap_cmim`` are not limited. Only benches that call the check are covered, which today leaves ``bbg_amp``, ``bbg_bias`` and ``bbg_adder`` unchecked, because none of them has a transient bench in the sign-off.

Results
~~~~~~~

Run V1 is ``signoff run signoff/bbg.toml --only spec`` on the extracted netlists of ``signoff run signoff/bbg.toml --only drc,lvs,pex``. The devices are named as in the extracted ``bbg_clkgen``, and the times are those of the worst point.

.. list-table::
   :header-rows: 1
   :widths: 14 10 30 10 26 10

   * - Run
     - ``vdev_max_v``
     - Worst device and pair
     - ``vjunction_max_v``
     - Worst junction
     - Reverse
   * - tt
     - 1.3871
     - abs(VGS) of PMOS ``X310``, gate ``xdb_m``, source VDD, 1527.7 ns
     - 0.1871
     - drain ``xdb_m`` of NMOS ``X272`` below its bulk at VSS, 1527.7 ns
     - 1.3871
   * - ss_cold_low
     - 1.0657
     - abs(VGB) of PMOS ``X214``, gate ``da``, bulk VDD, 1536.6 ns
     - 0.1657
     - drain ``da`` of NMOS ``X222`` below its bulk at VSS, 1536.6 ns
     - 1.0657
   * - ff_hot_high
     - 1.5425
     - abs(VGS) of PMOS ``X310``, gate ``xdb_m``, source VDD, 727.1 ns
     - 0.2225
     - drain ``xdb_m`` of NMOS ``X272`` below its bulk at VSS, 727.1 ns
     - 1.5425
   * - tt, VDD 0.6 V
     - 0.7022
     - abs(VGS) of PMOS ``X288``, gate ``kb``, source MAG3, 354.0 ns
     - 0.1022
     - drain ``kb`` of PMOS ``X311`` above its bulk at VDD, 354.0 ns
     - 0.7022

Both rows are met at every corner, ``clk_vdev`` with 0.108 V and ``clk_vjunction`` with 0.078 V to spare at ff_hot_high. Every worst case at the three corners lies on a node of the slow inverter pairs of the bank phases (``bbg_delay_bank``), the inner node of the pair that makes DB at tt and ff_hot_high and the output DA of the other pair at ss_cold_low. At ff_hot_high NB falls in about 0.5 ns while the inner node is held low only by a 1.3 um long NMOS that the same edge turns off, so the gate capacitance of the long devices pulls the node 0.22 V below VSS before the PMOS lifts it. DB then rises 0.09 V above VDD. At VDD = 0.6 V the worst node is the clock KB of register B, which rises 0.10 V above VDD.

Run V2 measured the cost of the lines above. The tt deck that signoff wrote was run with plain ngspice, one thread each and two at a time, with and without the ``save`` and ``write`` lines. Both took 53.1 s of user time for 3,161 time points, 53.09 s without the lines and 53.16 s with them, and printed the same figures to every digit. The binary raw file holds the time and 159 node voltages and is 4.05 MB, the check took 0.8 s on it, and ngspice used 57 MB of memory with ``save nointernals`` against 80 MB without. The bench's four runs therefore add about 15 MB to the run folders and about 4 s to a CI run.

The pytest cases run the check on a deck of one NMOS and one PMOS with every terminal held by a source, which the tests run with ngspice to write its binary and ASCII raw files. The NMOS sits two levels down, with its source on an inner net of its subcircuit, so the flattened names are those that ngspice writes. From the sources, the largest device voltage is abs(VGB) of the NMOS at 1.1 + 0.4 = 1.5 V from 150 ns, the largest forward bias is the PMOS source at 1.2 V over its well at 0.9 V, 0.3 V from 450 ns, and the largest reverse bias is the isolated p-well at -0.4 V under its ring at 1.2 V, 1.6 V. The check gives these within 1 uV at the same times. Other cases cover each figure just past and just inside its ``--max`` option, the worst device first and last in the deck, the worst time first and last, the well rule, and the inputs listed above that cannot be judged.
