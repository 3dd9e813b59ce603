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

Clock generator layout
----------------------

``bbg_clkgen`` is drawn from its schematic by a row placer and a channel router. The schematic is flattened to its leaf gates, and each gate becomes an instance of a gate cell drawn with the kit's nmos and pmos PCells. Sizes and instances are read at every build, so new sizes in ``bbg_delay`` and ``bbg_delay_bank`` or another number of output inverters need no change to the generator. A gate kind without a cell, a device with more than one finger, a gate input on a rail other than a transmission gate's enable, or a garbled schematic line stops the build with an error that names the gate or the line.

Gate cells
~~~~~~~~~~

All gate cells share one vertical plan, so that they abut in a row and join their rails. The plan is fitted to the widest nmos and the widest pmos finger of the schematic. Heights are given from the centre of the VSS rail.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Level
     - Height
   * - VSS rail, ptap under Metal1
     - 0
   * - bottom of the widest nmos
     - 0.48 um, which keeps the tie's pSD 0.30 um from the nmos gates
   * - pins and gate contacts
     - 0.325 um above the nmos tops
   * - pmos bottoms
     - 0.65 um above the nmos tops
   * - VDD rail, ntap under Metal1
     - 0.48 um above the top of the widest pmos

Pins stand on columns 0.51 um apart. That is the pitch of 0.30 um Metal3 risers at their 0.21 um space, and also the strip pitch of two 0.13 um devices on shared diffusion. Each pin is a Via1 with a Metal2 pad, on which the router lands a Via2. Cells that are alike in kind, sizes and tied enables are drawn once and instanced.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Gate
     - Columns
     - Layout
   * - ``bbg_inv``
     - 2
     - Sources run to the rails, both gates join one poly stub with its contact on the left column, and the drains join in Metal1 at the right column.
   * - ``bbg_nor2``
     - 3
     - The nmos share their output strip and the pmos are in series on shared diffusion. The output reaches the pmos drain over Metal2.
   * - ``bbg_nand2``
     - 3
     - The nmos are in series and the pmos share their supply strip. The three drains meet over Metal2 at the middle column.
   * - ``bbg_tg``
     - 4
     - Each side is joined over Metal2. The nmos gate has its contact on the left column and the pmos gate on the right one. An enable on VDD or VSS is tied to its rail in Metal1 and has no pin.
   * - ``bbg_delay``, ``bbg_delay_bank``
     - 8 at l = 1 um, more for longer devices
     - Two stages drawn as ``bbg_inv`` side by side, the first drain running in Metal1 to the second input. The widths follow the schematic, and nmos and pmos lengths may differ.

In the stacked gates and the transmission gate the strips must land on the columns, so these keep the unit length of 0.13 um, and a gate that differs is refused.

Rows
~~~~

The gates are cut into rows of about equal width in netlist order, and each top-level instance, such as a flip-flop with its eight gates, stays in one row. The rows run as a snake, the second one from right to left, so that the gates on either side of a cut stand one above the other. Two columns of rail cells close each row at both ends, and there Metal3 straps join all VDD rails and all VSS rails through a Via1 and a Via2 on each rail.

The netlist order is then improved, and a step is kept only where it saves tracks, or track length at the same track count. Twelve rounds of barycentres move each top-level instance to the mean place of the other instances on its nets, each net weighted by one over its fanout. Two passes of swaps between neighbouring instances follow.

Channel router
~~~~~~~~~~~~~~

Each row has a channel above it, with horizontal Metal2 tracks at a pitch of 0.51 um. Every pin rises on Metal3 in its own column to its net's track in the channel above its row. A net with pins on several rows climbs from each of those rows to the next in one column. That column is best one of the net's pins on the upper row, where the climb ends on the pin, and otherwise a column that is free on the upper row. The rows in between must be free in it, the end columns are kept for the rail straps, and of the columns left the one that stretches the net's tracks least is taken. A climb that starts above another net's pin makes that net's track the lower one.

The tracks of each channel are assigned by the left-edge algorithm under these constraints, and a net goes on a track only once every net that must pass under it lies on a lower track. Constraints that form a cycle, or a climb with no free column, stop the build with an error that names the nets. A net with a single pin is routed only when it is a port. Every signal port is labelled on its track in the lowest channel that carries it, and VDD and VSS on their straps.

Results
~~~~~~~

The figures below come from ``.ci/run`` on a clean clone of the final sources, which builds the layouts and runs ``signoff run signoff/bbg.toml`` whole, with the default of three rows.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - ``bbg_clkgen``
   * - gates and transistors
     - 159 and 386
   * - rows and tracks per channel
     - 3 rows of 174 columns, 8, 9 and 10 tracks
   * - size
     - 88.74 um by 22.96 um
   * - area, ``bbg_clkgen.area_um2``
     - 2037.9 um²
   * - wiring capacitance, ``bbg_clkgen.wiring_fF``
     - 940.7 fF
   * - drc, lvs and pex
     - passed
   * - antenna check of ``jinzu check bbg``
     - 0 violations

The first layout of the cell, with 155 gates and ``bbg_delay`` at l = 1 um, was also built with other row counts. With one row it gave 244.80 um by 9.04 um (2214.2 um²), with two rows 2199.9 um² and with four 1969.5 um². These three layouts, and one whose delay devices were changed to 0.8 um by 2 um (nmos) and 0.6 um by 1.5 um (pmos) with one output inverter fewer, passed signoff's drc and lvs under a scratch configuration that listed ``bbg_clkgen`` alone. They were not run through pex or the antenna check.

Six nets take six tracks of each register row's channel: R and RN reach all ten register flip-flops, and KA, KAN, KB and KBN five each. Placing the two banks in rows of their own would shorten four of them, which neither improvement step finds.

The schematic reader, the track assignment with its constraints, the climbs, the row cuts and the ordering are covered by pytest cases on small made-up rows. Further cases build the cell in KLayout and check that every port is labelled and that the drawn gate lengths equal the schematic's, also with changed delay sizes and one output inverter fewer, and that a bad schematic stops the build.
