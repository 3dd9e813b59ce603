Placement
=========

Placement check
---------------

``jinzu check bbg`` judges the matched pairs of the built layouts against their ``[[pair]]`` entries in ``specs/bbg.toml``, and the capacitor arrays against their ``[[caps]]`` entries (Capacitor array, Array check). By default it checks every cell named in such an entry and reads that cell's layout from ``build/gds/<cell>.gds``. Cell names given on the command line narrow the list, and ``--gds DIR`` and ``--spec FILE`` point at another layout folder or placement file. The layout is read with the ``klayout`` Python module, so no KLayout session or PCell library is needed.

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

Capacitor array
---------------

``jinzu place caps`` draws the capacitors of both adder banks as one array of ``cap_cmim`` units inside a ring of dummy units, and ``place_caps`` hands the same array to the adder's layout generator. The counts of one bank are given as C1:C2:C3:CF. C2 is either 2^n - 1 units, which are split into binary bits, or its bits written most significant first, as in ``16:8+4+2+1:32:32``. ``--w`` and ``--l`` set the unit, and ``--cell`` and ``--name`` name the cell drawn, ``<cell>__caps_<name>``, by default ``bbg_adder__caps_array``. Only two banks are drawn, and C3 and CF need even counts.

Rows
~~~~

Each row holds units of one bank whose top plates share a net. In the C3 and CF rows that net is node F, and in the rows of C1 and C2 it is the summing node. From the centre out the rows are CF and C3 of bank A, the C1 and C2 row of bank A, that of bank B, and C3 and CF of bank B, and the same order is mirrored below the centre. Every capacitor fills slot pairs that are point-symmetric about the centre of the array, so that its centroid is the common centroid of both banks. Along the C1 and C2 rows the pairs of each bit are dealt out evenly from one end to the other. Spare slots are left at the row ends, next to the ring, as dummies.

The unit of C2's least bit has no partner. Bank A's unit sits next to the centre column in bank A's lower C1 and C2 row, and bank B's unit in the point-symmetric slot of bank A's upper row. A TopMetal1 link joins bank B's unit to bank B's row just above, and a TopMetal2 bridge carries bank A's summing node over it. For 16:15:32:32 both units lie two and a half rows and half a column from the centroid.

The order keeps node F away from other nets. Bank A's node F is one block of rows across the centre, bordered only by its own summing node. Bank B's node F borders its own summing node and the ring, and its two blocks are joined by a TopMetal2 bus beside the array. The banks meet only where their C1 and C2 rows touch, and neither summing node faces the other bank's node F. A Metal5 ground line, 0.3 um wide, runs in the gap between a C3 row and a row whose bottom plates switch, so that the summing node on C3's bottom plates does not couple to the plates of CF, C1 or C2. The pitch is the same over the whole array, 5.95 um by 6.50 um for 4.5 um units, set by the Metal5 plates 0.25 um apart and by the ground line.

Routing
~~~~~~~

Neighbouring top plates on one net are joined by TopMetal1 links. Neighbouring bottom plates of C3 and of CF are joined by a Metal5 link along the lower edge of the plates, clear of the TopMetal1 link above. Under each C1 and C2 row a Metal4 track for each net collects the bottom plates through a Via4 under every unit. Each C3 and CF row leaves through one Via4 under its outermost unit and a Metal4 wire under the ring, so that no other net runs below a C3 or CF plate. The summing node of each C1 and C2 row and node F of each block leave over the ring on TopMetal2.

Bank A's nets leave to the left and bank B's to the right. There each net has a vertical Metal3 bus that runs down to a terminal at the bottom edge. The summing node's bus is the outermost and keeps 3 um from the others. Node F stays on TopMetal2 and ends in a via stack with a Metal3 terminal on the side edge, at mid-height for bank B and at its strap for bank A. The dummies' plates are merged into bands, tied top to bottom through TopVia1s in the gaps, and joined by the ground lines. Ground has a Metal3 terminal at the middle of the bottom edge.

Interface
~~~~~~~~~

The adder's generator runs inside KLayout with the kit's PCells and calls ``jinzu.layout.caps``.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Name
     - Use
   * - ``CapRequest(counts, unit, w, l, banks, cell, name, nets)``
     - The array to draw. ``counts`` is a ``Counts`` of one bank, or text such as ``16:15:32:32``. ``nets`` holds the net names as templates, by default ``SUM{bank}``, ``F{bank}``, ``P1{bank}``, ``P2{bank}{bit}``, ``PF{bank}`` and ``VSS``, the names of the adder's schematic.
   * - ``place_caps(layout, request, labels=False)``
     - Draws the array in its own cell of ``layout`` with the common centroid at (0, 0) and returns a ``CapArray``.
   * - ``CapArray.cell``, ``.bbox``
     - The cell drawn and its bounding box in um.
   * - ``CapArray.terminals``
     - For every net a list of (layer, box) pairs, each a Metal3 box on the edge of ``bbox``.
   * - ``CapArray.units``, ``.plan``, ``.pitch``
     - Every unit by slot with its capacitor, bank, nets and plate boxes, the placement plan and the pitch.
   * - ``dummy_count(counts)``
     - The dummy units that the array draws for the counts of one bank, the ring and the spare slots, without the kit. ``counts`` may also be a mapping with ``c1``, ``c2``, ``c3`` and ``cf``.
   * - ``schematic_counts(path, cell)``
     - The units of each capacitor of each bank and the dummies, counted from the ``cap_cmim`` instances of a schematic by their nets.

Every unit instance carries GDS property 1, ``jinzu cap=<capacitor> bank=<bank>`` or ``jinzu cap=dummy``, with the capacitors named ``C1``, ``C2.0`` to ``C2.3``, ``C3`` and ``CF``.

For 16:15:32:32 the array has 16 columns and 12 rows of active slots. The ring holds 60 dummies and bank B's C1 and C2 rows two spare slots, so ``dummy_count`` gives 62.

Dummies and LVS
~~~~~~~~~~~~~~~

signoff's LVS drops capacitors whose plates are both on one net, in the layout and in the schematic alike. The dummies, with both plates on VSS, therefore need not be listed in the schematic. A schematic that lists all of them, some of them or none passes, while a listed dummy with one plate on another net fails. This was found with a scratch configuration outside the repository that listed the arrays alone, each with a schematic written for it, and ``signoff run CONFIG --only drc,lvs``.

Array check
~~~~~~~~~~~

A ``[[caps]]`` entry names the cell that holds the array, the array's name, its banks and ``moment_max``. The array cell must be instanced below the cell's top cell. The units' counts come from the cell's schematic, named by the placement file's ``schematics`` template (``design/{cell}.spice`` by default), where each ``cap_cmim`` instance is assigned to a capacitor by its two nets. A linear gradient of g per um changes a capacitor of n units with its centroid d away from the common centroid by n g d units, so the check bounds n d, the capacitor's first moment, rather than d alone. The single unit of a bit then counts as little as it weighs, and a capacitor of 32 units fails when one of its units sits one pitch off.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Item
     - Passes when
   * - ``instance``
     - The array cell exists and is instanced under the top cell.
   * - ``units``
     - Every property 1 in the array cell reads as a dummy or as a capacitor of a bank.
   * - ``counts``
     - Each capacitor of each bank has as many units as in the schematic, and no unit belongs to a bank that the entry does not list.
   * - ``grid``
     - All units have one size, and their centres lie on one grid whose pitch is no smaller than a unit.
   * - ``centroid``
     - No capacitor of any bank has a first moment about the centroid of all active units above ``moment_max``.
   * - ``ring``
     - Each of the eight grid slots around every active unit holds a unit.
   * - ``under``
     - Below the Metal5 plate of every C3 and CF unit, each shape from GatPoly to Via4 is on the plate's own net, and there is no Activ, NWell or nBuLay. Nets are traced through a flat copy of the layout from GatPoly to TopMetal2.

The entry of ``bbg_adder`` sets ``moment_max`` to 20 um, above the 16.5 um of the least bit's single unit in the array that ``jinzu place caps`` draws for 16:15:32:32 in 4.5 um units. An input that cannot be judged fails, as for the pairs, and so does a missing or unreadable schematic or a unit on nets of no capacitor.

The check is covered by pytest cases on small arrays drawn with the ``klayout`` module, with a limit just past the moment, the larger of two displaced capacitors in either order, holes in the ring, foreign and own metal below a plate, and garbled entries, properties, layouts and schematics. Further cases draw arrays with the kit's PCells and pass them through the check.

Results
~~~~~~~

The sizes are those printed by ``jinzu place caps`` and the area figure of ``signoff run CONFIG --only drc,lvs`` on the scratch configuration above. The capacitances come from ``signoff extract CONFIG`` on the same configuration, which gives Magic's capacitances between nets without resistance. Cp_F is node F's capacitance to every net but its bank's summing node and CF plate. The coupling to those two adds to C3 and CF themselves. The budget is 0.5 % of C3 + CF, with a unit of 1.5 fF/um² of area plus 40 aF/um of perimeter. pex was not run, and nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - 16:15:32:32, 4.5 um units
     - 16:15:32:32, 3.5 um units
   * - slots, units and dummies
     - 18 x 14, 190 and 62
     - 18 x 14, 190 and 62
   * - pitch
     - 5.95 um x 6.50 um
     - 4.95 um x 5.50 um
   * - size and area
     - 130.75 um x 90.80 um, 11872 um²
     - 112.75 um x 76.80 um, 8659 um²
   * - C3 + CF and the Cp_F budget
     - 1990 fF, 9.95 fF
     - 1212 fF, 6.06 fF
   * - Cp_F of FA
     - 12.3 fF (0.62 %)
     - 10.1 fF (0.83 %)
   * - Cp_F of FB
     - 26.3 fF (1.32 %)
     - 21.4 fF (1.76 %)
   * - FA to SUMA and to PFA
     - 23.4 fF and 16.2 fF
     - 17.9 fF and 12.3 fF
   * - SUMA to all nets and to ground
     - 149 fF and 82.5 fF
     - 120 fF and 68.1 fF

Node F exceeds its budget in both banks. FB has 15.4 fF to ground against 5.2 fF for FA, most of the difference to the ring row beside its outer CF rows, and about 4 fF more to the substrate from the bus that joins its two blocks. The banks' gains therefore differ by about 0.7 % at 4.5 um. Node F's coupling to its own summing node, larger than that to its CF plates because the C3 rows face the C1 and C2 rows, makes C3 about 0.7 % larger than CF. The summing node's parasitic adds to Cg in the noise gain.

In the same run drc and lvs passed for 16:15:32:32, 16:15:30:30, 16:15:34:34, 16:15:32:28, 15:15:32:32, 16:7:32:32 and 4:3:4:4 at 4.5 um and for 16:15:32:32 at 3.5 um.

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
