Placement
=========

Placement check
---------------

``jinzu check bbg`` judges the matched pairs of the built layouts against their ``[[pair]]`` entries in ``specs/bbg.toml``. By default it checks every cell named in such an entry and reads that cell's layout from ``build/gds/<cell>.gds``. Cell names given on the command line narrow the list, and ``--gds DIR`` and ``--spec FILE`` point at another layout folder or placement file. The layout is read with the ``klayout`` Python module, so no KLayout session or PCell library is needed.

The top cell must be ``<cell>``. Each pair is the cell ``<cell>__pair_<name>``, which must be instanced at some level below the top cell. Every instance in the pair cell whose GDS property 1 holds ``jinzu role=A``, ``jinzu role=B`` or ``jinzu role=dummy`` is a unit, and an array instance gives one unit per element. Instances without property 1 are ignored and counted in the ``counts`` line. The position of a unit is the centre of its bounding box in the pair cell's coordinates, and the units are ordered by x. All positions are kept in database units and compared exactly.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Item
     - Passes when
   * - ``instance``
     - The pair cell exists and is instanced under the top cell.
   * - ``units``
     - Every property 1 in the pair cell reads as one of the three roles.
   * - ``counts``
     - The numbers of A and B units equal those in ``pattern``, and the number of dummies equals ``dummies``.
   * - ``order``
     - The active units, read left to right, spell ``pattern``.
   * - ``centroid``
     - The mean centre of the A units equals the mean centre of the B units in x and in y. An offset of one database unit fails, and so does half of one.
   * - ``dummies``
     - Exactly ``dummies``/2 dummies stand at each end of the row and none stands between active units.
   * - ``row``
     - Every unit centre has the same y.
   * - ``pitch``
     - The steps between neighbouring unit centres are equal and greater than zero.
   * - ``guard``
     - Only with ``guard = true``. The Activ (1/0) shapes drawn directly in the pair cell merge into one polygon with at least one hole, and the bounding box of every unit lies inside a hole.

One line is printed for each item, starting with ``PASS`` or ``FAIL`` and giving the figures (the A to B centroid offset in um and in database units, the pitch, the dummies at each end). The last line starts with ``placement check passed`` or ``placement check failed``, names the failed items and gives the largest centroid offset of all pairs. The exit status is 1 on any failure.

An input that cannot be judged fails with its own line and is never skipped. This covers a missing or unreadable ``specs/bbg.toml``, a file without ``[[pair]]`` entries, an entry with a missing key, a wrong type, a pattern that is not made of A and B, an odd dummy count or a repeated name, a missing or unreadable GDS file, a missing top cell, a listed pair whose cell is absent, and a property 1 that does not parse. Pairs that could not be judged get a ``FAIL`` line of their own.

Note that the hole test takes the whole bounding box of a unit, including the NWell and implant shapes that the device PCell draws, so the inner edge of the guard ring must clear those as well as the unit's Activ. The row is taken to be horizontal, so a pair laid out as a column fails the ``row`` and ``pitch`` items.

The check is covered by pytest cases that draw small layouts with the ``klayout`` module in a temporary folder. The planted fault ``swap_abba`` changes the input pair of ``bbg_amp`` from ABBA to AABB, and the ``centroid`` item must then fail on the rebuilt layout.
