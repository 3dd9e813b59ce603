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
