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
