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

``jinzu place caps`` draws the capacitors of both adder banks as one array of ``cap_cmim`` units inside a ring of dummy units, and ``place_caps`` hands the same array to the adder's layout generator. The counts of one bank are given as C1:C2:C3:CF. C2 is either 2^n - 1 units, which are split into binary bits, or its bits written most significant first, as in ``16:8+4+2+1:32:32``. ``--w`` and ``--l`` set the unit, and ``--cell`` and ``--name`` name the cell drawn, ``<cell>__caps_<name>``, by default ``bbg_adder__caps_array``. Only two banks are drawn.

Rows
~~~~

Each row holds units of one bank whose top plates share a net. In the C3 and CF rows that net is node F, and in the rows of C1 and C2 it is the summing node. From the centre out the rows are CF and C3 of bank A, the C1 and C2 row of bank A, that of bank B, and C3 and CF of bank B, and the same order is mirrored below the centre. Every capacitor fills slot pairs that are point-symmetric about the centre of the array, so that its centroid is the common centroid of both banks. Along the C1 and C2 rows the pairs of each bit are dealt out evenly from one end to the other. Spare slots are left at the row ends, next to the ring, as dummies.

The unit of C2's least bit has no partner. Bank A's unit sits next to the centre column in bank A's lower C1 and C2 row, and bank B's unit in the point-symmetric slot of bank A's upper row. A TopMetal1 link joins bank B's unit to bank B's row just above, and a TopMetal2 bridge carries bank A's summing node over it. For 16:15:32:32 both units lie two and a half rows and half a column from the centroid.

The order keeps node F away from other nets. Bank A's node F is one block of rows across the centre, bordered only by its own summing node. Bank B's node F borders its own summing node and the ring, and its two blocks are joined by a TopMetal2 bus beside the array. The banks meet only where their C1 and C2 rows touch, and neither summing node faces the other bank's node F. A Metal5 ground line, 0.3 um wide, runs in the gap between a C3 row and a row whose bottom plates switch, so that the summing node on C3's bottom plates does not couple to the plates of CF, C1 or C2. The pitch is the same over the whole array, 5.95 um by 6.50 um for 4.5 um units, set by the Metal5 plates 0.25 um apart and by the ground line.

Odd C3 and CF counts
~~~~~~~~~~~~~~~~~~~~

A capacitor with an odd count cannot fill point-symmetric pairs alone. Its single unit could stand near the centre only in bank A's rows, since bank B's C3 and CF rows begin four and a half rows out, and a first moment that large fails the array check. With an odd C3 or CF count each bank has one C3 row and one CF row in each half, and the units of both capacitors are dealt over these four rows together. In the upper half each capacitor keeps its own row as one run. In the lower half either capacitor may also take slots in the other one's row, up to three runs in a row, so that units nearer to and farther from the centre balance its first moment from top to bottom, and the places of the runs balance it from side to side. The splits of the units over the four rows are ranked by their vertical moments, and of the first 60 the arrangement that can be routed (Routing) with the least first moment is drawn. The array is made as narrow as the C1 and C2 rows and both capacitors' units allow, and it is widened column by column while the first moment of C3 or CF would exceed that of a single unit two and a half rows and half a column out, as the least bit's unit stands.

For 16:15:29:35 the array has 18 columns, two more than the C1 and C2 rows need. In bank A the odd C3 unit takes the slot next to the centre column that CF's odd count leaves in the lower CF row, and it is joined to the C3 row below. In bank B the lower C3 and CF rows each hold runs of both capacitors. The C3 and CF units of both banks then have their centroids 4.41 um from the common centroid, against 16.52 um for the least bit's single unit.

Routing
~~~~~~~

Neighbouring top plates on one net are joined by TopMetal1 links. Neighbouring bottom plates of C3 and of CF are joined by a Metal5 link along the lower edge of the plates, clear of the TopMetal1 link above. Under each C1 and C2 row a Metal4 track for each net collects the bottom plates through a Via4 under every unit. A run of C3 or CF units with no unit between it and its bank's side leaves through one Via4 under its outermost unit and a Metal4 wire under the ring, so that no other net runs below a C3 or CF plate. With even counts every C3 and CF row is such a run. A run that cannot leave sideways is joined by a Metal5 strap, 1 um wide, to a run of its own capacitor in the next row of its bank where both have a unit in one column, and failing that, in the first or last row, it leaves through a Via4 and Metal4 straight into the ring row beyond, which carries it to the bus. There the exit nearest the bank's side takes the line nearest the array, so that no line crosses another exit's drop, and three lines fit. Where a Metal5 strap crosses a ground line, the line is cut, and only the pieces that reach the ring stay. A run that has none of these ways out stops the placer with its row and columns. The summing node of each C1 and C2 row and node F of each block leave over the ring on TopMetal2.

Bank A's nets leave to the left and bank B's to the right. There each net has a vertical Metal3 bus that runs down to a terminal at the bottom edge. The summing node's bus is the outermost and keeps 3 um from the others. Node F stays on TopMetal2 and ends in a via stack with a Metal3 terminal on the side edge, at mid-height for bank B and at its strap for bank A. The dummies' plates are merged into bands, tied top to bottom through TopVia1s in the gaps, and joined by the ground lines. Ground has a Metal3 terminal at the middle of the bottom edge.

Interface
~~~~~~~~~

The adder's generator runs inside KLayout with the kit's PCells and calls ``jinzu.layout.caps``.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Name
     - Use
   * - ``CapRequest(counts, unit, w, l, banks, cell, name, nets, grid)``
     - The array to draw. ``counts`` is a ``Counts`` of one bank, or text such as ``16:15:32:32``. ``nets`` holds the net names as templates, by default ``SUM{bank}``, ``F{bank}``, ``P1{bank}``, ``P2{bank}{bit}``, ``PF{bank}`` and ``VSS``, the names of the adder's schematic. A ``grid`` in um, 0 by default, puts every terminal on the bottom edge at a multiple of it from the centroid, and the buses at the smallest multiple that keeps the Metal3 space.
   * - ``read_banks(capacitors)``, ``.request(cell, name, grid)``
     - The banks of a schematic from its ``cap_cmim`` instances, named ``XC2<bank><bit>_<n>``, ``XC1<bank>_<n>``, ``XC3<bank>_<n>`` and ``XCF<bank>_<n>``, with each role's nets, and the ``CapRequest`` that draws them. Banks with other counts or with nets other than those of ``nets`` are refused.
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

The entry of ``bbg_adder`` sets ``moment_max`` to 20 um, above the 16.5 um of the least bit's single unit in the array that ``jinzu place caps`` draws for 16:15:32:32 or 16:15:29:35 in 4.5 um units. An input that cannot be judged fails, as for the pairs, and so does a missing or unreadable schematic or a unit on nets of no capacitor.

The check is covered by pytest cases on small arrays drawn with the ``klayout`` module, with a limit just past the moment, the larger of two displaced capacitors in either order, holes in the ring, foreign and own metal below a plate, and garbled entries, properties, layouts and schematics. Further cases draw arrays with the kit's PCells and pass them through the check.

Results
~~~~~~~

The sizes are those printed by ``jinzu place caps`` and the area figure of ``signoff run CONFIG --only drc,lvs`` on the scratch configuration above. The capacitances come from ``signoff extract CONFIG`` on the same configuration, which gives Magic's capacitances between nets without resistance. Cp_F is node F's capacitance to every net but its bank's summing node and CF plate. The coupling to those two adds to C3 and CF themselves. The budget is 0.5 % of C3 + CF, with a unit of 1.5 fF/um² of area plus 40 aF/um of perimeter. pex was not run for the two 16:15:32:32 arrays, and nothing was simulated. The 16:15:29:35 array was drawn by the placer for odd counts and passed drc, lvs and pex on a scratch configuration of the same kind.

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Figure
     - 16:15:32:32, 4.5 um units
     - 16:15:32:32, 3.5 um units
     - 16:15:29:35, 4.5 um units
   * - slots, units and dummies
     - 18 x 14, 190 and 62
     - 18 x 14, 190 and 62
     - 20 x 14, 190 and 90
   * - pitch
     - 5.95 um x 6.50 um
     - 4.95 um x 5.50 um
     - 5.95 um x 6.50 um
   * - size and area
     - 130.75 um x 90.80 um, 11872 um²
     - 112.75 um x 76.80 um, 8659 um²
     - 142.65 um x 90.80 um, 12953 um²
   * - C3 + CF and the Cp_F budget
     - 1990 fF, 9.95 fF
     - 1212 fF, 6.06 fF
     - 1990 fF, 9.95 fF
   * - Cp_F of FA
     - 12.3 fF (0.62 %)
     - 10.1 fF (0.83 %)
     - 14.9 fF (0.75 %)
   * - Cp_F of FB
     - 26.3 fF (1.32 %)
     - 21.4 fF (1.76 %)
     - 28.6 fF (1.44 %)
   * - FA to SUMA and to PFA
     - 23.4 fF and 16.2 fF
     - 17.9 fF and 12.3 fF
     - 20.4 fF and 17.5 fF
   * - SUMA to all nets and to ground
     - 149 fF and 82.5 fF
     - 120 fF and 68.1 fF
     - 146 fF and 96.8 fF

Node F exceeds its budget in both banks. FB has 15.4 fF to ground against 5.2 fF for FA, most of the difference to the ring row beside its outer CF rows, and about 4 fF more to the substrate from the bus that joins its two blocks. The banks' gains therefore differ by about 0.7 % at 4.5 um. Node F's coupling to its own summing node, larger than that to its CF plates because the C3 rows face the C1 and C2 rows, makes C3 about 0.7 % larger than CF. The summing node's parasitic adds to Cg in the noise gain.

At 16:15:29:35 the array is two columns wider, and spare slots stand beside node F's units in bank A's C3 rows. Cp_F is 2.6 fF larger than at 16:15:32:32 in bank A and 2.3 fF larger in bank B, and FA has 13.9 fF and FB 27.6 fF to VSS and the substrate together.

In the same run drc and lvs passed for 16:15:32:32, 16:15:30:30, 16:15:34:34, 16:15:32:28, 15:15:32:32, 16:7:32:32 and 4:3:4:4 at 4.5 um and for 16:15:32:32 at 3.5 um. For odd counts they passed for 16:15:29:35, 16:15:29:32, 16:15:31:31 and 8:7:15:17 at 4.5 um.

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

Adder layout
------------

``bbg_adder`` holds both banks of the adder. The capacitor array of ``jinzu place caps`` stands on top, and node F's reset switch of each bank, XS3A and XS3B, stands in a cell of its own beside the array, level with node F's terminal on the array's edge. A bus of horizontal Metal3 tracks runs under the array, and under the bus stand two core rows, one for each bank, with the isolated p-well between them under the array's centre. Every size, unit count and net is read from the schematic at each build, so a new schematic from the sizer with other sizes or counts and the same instance names needs no change to the generator. A schematic with other unit counts, 5 um units and other switches was built and passed signoff's drc, lvs and pex (Results).

Core rows
~~~~~~~~~

The schematic is flat, so the generator first splits its core transistors into gates that the gate cells of the clock generator can draw (Clock generator layout). Two transistors of one kind in series, joined by an inner net that nothing else touches, form a ``bbg_nand2`` or ``bbg_nor2`` with the two transistors of the other kind. An nmos from VSS and a pmos from VDD on one gate and one output form a ``bbg_inv``, and an nmos and a pmos across the same two nets form a ``bbg_tg``. Three gate cells were added for the adder.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Gate
     - Columns
     - Layout
   * - ``bbg_pulldown``
     - 2
     - A lone nmos from VSS, drawn as the nmos half of ``bbg_inv``. It draws the plates' switches to VSS.
   * - ``bbg_pstack``
     - 5
     - Two pmos in series on shared diffusion from a port that is not a rail, each end reaching its pin over Metal2. The upper gate has its contact on the left column and the lower one on the right column, where a gate on a rail is tied to it in Metal1. It draws the stacked pull-up of GSA and GSB from VGH.
   * - ``bbg_antenna``
     - 5 at l = 1 um
     - An nmos with gate, strips and body on VSS, which LVS drops as shorted. One stands in each core row, because VSS carries the array's dummy plates, and against the gates of XDLA and XDLB alone that metal failed the kit's antenna rule Ant.e by 0.8 %.

Only ``bbg_tg`` draws a transistor with several fingers, and its nmos and pmos may have different finger counts. The strips lie on the columns, even strips on A and odd strips on Y. Each device joins its A strips in a Metal2 bar low in its Activ and its Y strips in a bar high in it. Y passes from the nmos to the pmos in its first column, and A in its first column and in the last column that holds an A strip, where the pmos A bar, cut for Y, ends. A and Y thus run side by side only across the middle of the row. Every gate finger reaches one poly bar in the middle of the row, the nmos bar to the enable's contact on the left column and the pmos bar to the other enable's on the right column. Fingers need 0.99 um of Activ for the two Via1 rows, and a shorter one stops the build.

A transistor that fits no cell, a core transistor with its body off the rails, or one with several fingers outside a transmission gate stops the build with its name. Each gate belongs to the bank whose capacitor or well nets it reaches through inner nets, and a gate that reaches both banks stops the build.

The gates of a plate (its NAND2, inverter, transmission gate and pull-down) are placed as one group. A group's anchor is the mean place of the terminals its nets reach on the array, the side cells and the well, or else of the groups it shares inner nets with. The groups are sorted by anchor and placed by the Abacus method for one row: overlapping neighbours are pushed together and each cluster sits where the sum of its groups' squared misses is least, the gaps being filled with rail cells. Each row is routed by the channel router of the clock generator. A net that leaves its row rises on Metal4 from its track at one of its pin columns, and a net with one pin in the row rises straight from that pin through a Via2 and a Via3.

Isolated p-well
~~~~~~~~~~~~~~~

XFPA, XFNA and XDDA and the same devices of bank B stand in one row in one isolated p-well, bank B mirrored, with gates up and strips down. Each device turns the strip it shares with its left neighbour to the left. Strips run down to Metal2 levels of their nets and gates up to one level above, and GSA and GSB climb in Metal3 from the drain of XDD to the gate of XFN. The well's own tie carries VLOW and the NWell ring's tie carries VDD. The clearances come from the kit's deck and are given from the outer edge of the p-well tie's Activ.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Edge
     - Distance
     - Rule
   * - NWell ring, inner edge
     - 0.50 um
     - nmosi.c, NWell 0.39 um from Iso-PWell-Activ
   * - ntap ring of VDD
     - 0.85 to 1.15 um
     - NW.e, 0.24 um of NWell around the tie
   * - nBuLay edge
     - 1.35 um
     - nmosi.b, 1.24 um beyond Iso-PWell-Activ; nmosi.d, 0.85 um of NWell over nBuLay against 0.62 um
   * - NWell ring, outer edge
     - 1.75 um
     - 0.40 um of NWell beyond nBuLay
   * - core rows
     - 4.0 um beyond the ring
     - NBL.c and NBL.d, 3.2 um and 2.2 um of p-well between nBuLay and other wells

Signoff's LVS extracts the body of the six devices on the well's own tie, which carries VLOW. VPW, VLOW, GPA, GPB, GNA and GNB are labelled on their Metal2 levels inside the well. PFA, PFB, GSA, GSB, VSS and VDD leave it on Metal4.

Capacitor array
~~~~~~~~~~~~~~~

The array is drawn by ``place_caps`` (Capacitor array) from ``read_banks`` of the schematic's capacitors, with the schematic's unit and counts, and with a grid of 0.51 um, so that every terminal on its bottom edge stands on a column of the rows and the bus. The array's origin lies on a column centre. Its dummy units are not in the schematic, and signoff's LVS drops them with both plates on VSS. Apart from the Via3s on its bottom terminals and node F's wires, which end on its side terminals, no shape of the adder lies within the array's outline, and the array check's ``under`` item passes on the array's own wiring.

Node F and its reset switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The array puts node F's terminal of bank A on its left edge, at the height of bank A's node F strap, and that of bank B on its right edge, at mid-height. XS3A stands in a row of its own, between rail cells, at the first column at least 1 um left of the array's edge, and XS3B as far right of it. Node F rises on Metal3 from XS3's pin over the cell and runs straight to the terminal, which sets the cell's height. The cell's other pins, VREF and the two enables, and a strap of each rail at the end away from the array run down on Metal3 to a Via3 1 um below the cell, where Metal4 stubs take them on to the bus.

Bus
~~~

The bus joins the terminals that come from above, those of the array's bottom edge and the side cells' stubs, with the rows' and the well's exits, which come from below. At each of the array's terminals a Via3 takes the net to a Metal4 stub. Each net gets one Metal3 track over its columns, at a pitch of 0.51 um, and the tracks are assigned by the left-edge method of the channel router. Where a column holds a stub from below and a stub from above of two nets, the lower net takes the lower track, and two stubs of different nets from one side in one column stop the build. A net all of whose stubs stand in one column, from both sides, gets one straight Metal4 wire and no track. VSS and VDD reach the bus from the inner end of each row, from the well and from the side cells, and VREF, VBIAS, X, VGH and both rails are labelled on their tracks.

Node F check
~~~~~~~~~~~~

``jinzu check bbg --only node_f`` weighs node F of each bank in the netlist that ``signoff extract signoff/bbg.toml bbg_adder`` writes, and ``make check`` makes that netlist first. The schematic's capacitor names give each bank's node F, summing node and CF plate. Cp_F is the sum of the extracted wiring capacitors between node F and every net except the summing node and CF's plate, whose wiring adds to C3 and to CF. C3 + CF is the sum of the node F units in the extracted netlist at the kit's typical 1.5 fF/um² of area and 40 aF/um of perimeter. A bank passes when Cp_F is at most 0.5 % of its C3 + CF.

One line is printed for each bank with Cp_F, its share, the five largest parts and the wiring to the summing node and to CF's plate. The last line starts with ``node F check passed`` or ``node F check failed`` and names the bank with the largest share. The exit status is 1 on any failure. A missing or unreadable netlist or schematic, a subcircuit or ``.ends`` that is missing, a value that is no finite number or is negative, a capacitor line without two nets and a value, a unit without w or l, a bank with no C3 or CF units, and capacitor names or nets that do not form the banks all fail with their own line. ``--extracted FILE`` and ``--adder FILE`` replace the defaults.

The device capacitance of the open reset switch is in the transistor models, not in the extracted wiring, so the check leaves it out. ``jinzu size adder`` puts XS3's junctions and overlap at up to 1.8 % of C3 + CF (Adder sizing, run A1), so with the wiring below node F's whole parasitic reaches about 2.9 % in bank A and 3.6 % in bank B. The rows ``jinzu:node_f:FA``, ``jinzu:node_f:FB`` and ``jinzu:size_adder:cp_f`` of the open items hold both parts. A bank over the budget passes the node F check only while it is listed as ``jinzu:node_f:NET``, and a listed bank within the budget fails it, so the check stays in ``make check`` and shows the misses as listed.

The planted fault ``node_f_detour`` stands XS3 of both banks 40 um from the array instead of 1 um, so node F runs 40 um further on Metal3. The check fails without the fault as well, so signoff's ``faults`` item cannot show it and stands in the open items as ``bbg:faults:node_f_detour``. The check is covered by pytest cases on small made-up netlists, with a case on each side of the budget, the worse bank in both orders, and each kind of garbled input.

Results
~~~~~~~

The runs that made the figures are listed at the end of the section.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - ``bbg_adder``
   * - capacitor array
     - 190 units of 4.5 um by 4.5 um and 90 dummies in 20 x 14 slots, 142.60 um by 90.80 um (L1)
   * - node F's reset switches
     - one cell of 7.65 um by 10.42 um on each side, 1.38 um from the array (L1)
   * - core rows
     - two rows of 134 and 135 columns, each with 25 gates and a shorted nmos and with 6 tracks (L1)
   * - isolated p-well
     - 6 devices, 14.66 um by 11.00 um to the outer edge of the NWell ring (L1)
   * - bus
     - 11 tracks (L1)
   * - size
     - 160.65 um by 109.17 um (L1)
   * - area, ``bbg_adder.area_um2``
     - 17538 um² (L2)
   * - wiring capacitance, ``bbg_adder.wiring_fF``
     - 1765.1 fF (L2)
   * - drc, lvs and pex
     - passed for all four cells (L2)
   * - Cp_F of bank A and bank B
     - 22.09 fF and 35.60 fF, 1.110 % and 1.789 % of C3 + CF (1990.08 fF each), against 0.5 % (L3)
   * - largest parts of Cp_F
     - VSS 14.50 fF, VREF 5.59 fF and VDD 0.52 fF in bank A, VSS 28.03 fF, VREF 5.61 fF and P1B 0.49 fF in bank B (L3)
   * - node F's wiring to the summing node and to CF's plate
     - 20.40 fF and 17.54 fF in bank A, 23.92 fF and 16.51 fF in bank B (L3)
   * - placement check
     - passed, largest moment 16.52 um for C2.0 of bank B, 4.41 um for C3 and CF (L3)
   * - antenna check
     - 0 violations (L3)
   * - with the fault ``node_f_detour``
     - Cp_F of 24.70 fF and 38.12 fF, 1.241 % and 1.915 % (L4)

The capacitor array alone gives 14.93 fF of Cp_F on FA and 28.60 fF on FB (Capacitor array, Results). XS3's cell and node F's wire add about 7 fF in each bank, 5.6 fF of it to VREF. An earlier wiring of the transmission gate, with a Metal2 column from each nmos strip to its pmos strip, gave 7.60 fF between FA and VREF in XS3A's cell extracted alone (L7), and the present wiring gives 5.59 fF in the whole adder (L3). The sizer's gain allows 0.25 % of C3 + CF for node F's wiring. With the measured 1.110 % and 1.789 % in its place, ``jinzu size adder`` puts the Monte Carlo error row at 32.35 mV and 35.25 mV at tt and code -16, against 30 mV, and the other rows still hold (L6).

The width is the array's and the two side cells'. The array takes 12948 um², where the plain grid of the earlier layout took 110.16 um by 66.19 um, 7292 um², and the side cells with their gaps add 18.05 um to the width.

A schematic with two more C3 and CF units and one more C1 unit in each bank, units of 5 um by 5 um, XS1NA at 7.6 um, XS3PA at 12 um in 4 fingers (fewer than XS3NA's 6) and XFPA at 6 um was built and passed drc, lvs and pex under a scratch configuration that listed ``bbg_adder`` alone (L5). It gave 200 units in an array of 19 by 12 slots and 181.05 um by 119.20 um. It was not run through the antenna or node F check.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - What was run
   * - L1
     - ``make layouts``
   * - L2
     - ``signoff run signoff/bbg.toml --only drc,lvs,pex`` after L1
   * - L3
     - ``signoff extract signoff/bbg.toml bbg_adder``, then ``python3 -m jinzu check bbg`` (placement, antenna, node F and prediction), after L2
   * - L4
     - the patch ``node_f_detour`` applied in a copy of the sources, ``klayout -zz -r layout/bbg_adder.py``, ``signoff extract signoff/bbg.toml bbg_adder`` and ``python3 -m jinzu check bbg --only node_f`` in that copy
   * - L5
     - ``klayout -zz -r layout/bbg_adder.py`` with ``-rd netlist=`` on the changed schematic, then ``signoff run CONFIG --only drc,lvs,pex`` on a scratch configuration with that layout and schematic
   * - L6
     - ``python3 -m jinzu size adder --check`` on copies of ``specs/bbg.toml`` with ``cp_f_wiring`` at 0.0111 and 0.0179
   * - L7
     - XS3A's cell of the earlier wiring copied alone into a layout with its pins labelled, then ``signoff run CONFIG --only lvs`` and ``signoff extract CONFIG`` on a scratch configuration with XS3NA and XS3PA as its schematic

Pytest cases cover the splitting into gates, the refusal of fingers outside a transmission gate and of too short ones, the banks read from the capacitor names and the arrays they cannot draw, the bus's track order, straight nets and refusals, and builds in KLayout of the schematic, of two with other counts, units and switches, one with fewer pmos than nmos fingers, and of nine bad schematics that must stop the build. A build test also checks that the side cells stand beside the array, between its bottom and top, and that the rows and the well stay under it.

Clock level shifter layout
--------------------------

``bbg_clkls`` is drawn from its schematic, whose sizes, units and nets are read at every build. Its transistors stand in three blocks of rows, one for each well, and its ``cap_cmim`` units in columns on top. A bus of horizontal Metal3 tracks runs between the isolated p-well and the negative region's NWell and joins all of them. The layout was drawn for the schematic with the coupling capacitors' bottom plates on PHL0 to PHL3, the selector drive interlocked through XGPQ and XGNQ, and the VLOW reservoir XCL_0 and XCL_1.

Floor plan
~~~~~~~~~~

The parts stand one above the other, bottom up, all on one column grid of 0.51 um.

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Part
     - Height (K1)
     - Contents
   * - core NWell on VDD
     - 8.68 um
     - XU0 and XU1 in a row each, XU2 beside XU0
   * - substrate tie on VSS
     - 2.40 um gap
     - a ptap strip across the cell in the middle of the gap
   * - isolated p-well on VLOW
     - 22.80 um
     - all 18 nmos in three rows, XN0 to XN3 in the top row
   * - substrate tie on VSS and bus
     - 11.53 um
     - the tie, then 18 tracks
   * - negative region's NWell on VDDAUX
     - 40.18 um
     - all 20 pmos of the negative region in seven rows, XP2 and XP3 in the top row
   * - capacitor columns
     - 45.70 um
     - 19 units of 9 um by 9 um in five columns of up to four

The long, narrow devices set the width. XU0, XU1, XGPL and XYL are 40 um long and the four XHS devices 30 um, so the rows are filled up to the width of the capacitor columns, 53.40 um, less the isolated well's rings. Each block is filled widest device first, every device going into the first row with room, and each row keeps the schematic's order.

Every nmos has its body on VLOW, and all of them stand in the one isolated p-well. The pmos with their body on VDDAUX stand in their own NWell, outside the isolated well, since an NWell over nBuLay would join the ring. The core pmos XU0 to XU2 have their body on VDD and stand in an NWell of their own below the isolated well. The bus runs between the isolated well and the negative region's NWell because the comparator's and the gate drive's nets, DP, DN, MO, CO, GP, GN and Y, join devices in both, and from there each reaches them through one block only. The capacitor columns stand on top, over the negative region's NWell, and their Metal4 stubs pass that block on the way down to the bus.

Wells and rings
~~~~~~~~~~~~~~~

The isolated p-well is drawn as the adder's (Adder layout, Isolated p-well), with its p-well tie ring on VLOW, its NWell ring tied to VDD and nBuLay under both, but with three rows inside the ring. Each row above the first has a tie of its own below it, a strip of the ring's tie across the block that joins the ring's sides, so that every strip on the body net runs down to a tie in Metal1 as in the first row. The two NWells are drawn the same way with an ntap ring on their body net and NWell over the whole block. The ring of the isolated well keeps 2.4 um of p-well to the core NWell, which puts its nBuLay 2.8 um from that NWell against the 2.2 um of NBL.d, and the negative region's NWell stands beyond the bus. A ptap strip on VSS runs across the cell in the middle of the gap under the isolated well and another under the bus, since no device of the cell ties the substrate.

Rows
~~~~

Each row is routed as the adder's well row: strips down to Metal2 levels of their nets, gates up to Metal2 levels above, and a Metal3 climb for a net on both. The gates now take levels by the left-edge method as the strips do, since several nets share a row's gates. A net that leaves its row, because it reaches another row, another block, the capacitors or a port, leaves through a Metal3 pad and a Via3 in a column of its own, where a Metal4 stub takes it to the bus. An exit takes a column that the net already rises in from another row where one lies within the net's span in the row, and otherwise stands at the end of the span nearest to the net's other columns.

The rows of devices on the phases, XN0 to XN3 and XP2 and XP3, stand at the top of their blocks, nearest the capacitor columns. Of the other rows, those with more nets that leave the block stand nearer the bus. In the negative region's NWell, which is drawn last, each row is ordered by the mean column in which its devices' signal nets already leave the blocks below, and devices with no such net go last. The comparator's and the gate drive's pmos thus stand in the left 17 um of their row, above the nmos they join, and the 30 um XHS0 at its right end (K1).

Columns and bus
~~~~~~~~~~~~~~~

Two signal nets, every net but the rails and the two well bodies, never rise in neighbouring columns, and never run on neighbouring bus tracks where their spans overlap. A supply may stand next to a signal. The gate drive's nodes GP, GN and Y charge through devices 20 um to 40 um long, so their speed follows their wiring capacitance, and the free column and track beside each signal take its coupling to the next signal away. The phases PH0 to PH3 and PHL0 to PHL3 take the top tracks of the bus, above every other net. The bus is planned as the adder's (Adder layout, Bus). Stubs come from below from the core NWell, the isolated well and the two substrate ties, and from above from the negative region's NWell and the capacitor columns. Every port has a track, even where one straight Metal4 wire would join its stubs, and is labelled on it on Metal3, the highest metal on which the other cells label their ports.

Capacitor columns
~~~~~~~~~~~~~~~~~

The units are grouped by their bottom plate net, and each group fills columns of up to four units. Within a column the units of the commonest top plate net stand at the bottom. The columns hold XC0 to XC3 on PHL0 to PHL3 and, on VLOW, XCL_0 and XCL_1 with XCA_0 above them. The pitch is 10.80 um in both directions, set by the 0.60 um that Metal5 wider than 10 um keeps over a run of more than 10 um (Mn.f).

Bottom plates of a column are joined by Metal5 across the gaps, and top plates of one net by TopMetal1. The bottom plates leave through a Via4 under the lowest unit. The top plates of the lowest run leave down a TopMetal1 tab to a stack to Metal4 2.1 um below the Metal5 plate. A second top plate net in the column, VDDAUX on XCA_0, leaves from its plate on a TopMetal2 strap over the units below it to a stack beside the first. The three terminals of a column stand at least two columns apart. They are placed before the blocks, whose exits then keep out of their columns, and a signal's exit also out of the columns beside a phase's terminal. A column with a third top plate net, or units of two sizes, stops the build.

Narrow devices
~~~~~~~~~~~~~~

Under 0.16 um of width the kit's PCell widens the Activ at the contacts, and their Metal1 reaches 0.055 um past the channel. The gate strap of ``kit.Mos`` therefore stands 0.20 um beyond the outer edge of all the PCell's Activ and Metal1 rather than beyond the channel, and each gate finger is extended in GatPoly to the strap. For wider devices the two edges are the same, and the other four cells are drawn as before, shape for shape (K7).

Results
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - ``bbg_clkls``
   * - size
     - 53.40 um by 132.08 um (K1)
   * - area, ``bbg_clkls.area_um2``
     - 7053.1 um² (K2)
   * - rows
     - 2 in the core NWell, 3 in the isolated well, 7 in the negative region's NWell (K1)
   * - bus
     - 18 tracks (K1)
   * - wiring capacitance, ``bbg_clkls.wiring_fF``
     - 520.6 fF (K2)
   * - drc, lvs and pex
     - passed, 60 devices and 13 ports matched (K2)
   * - antenna check
     - 0 violations (K4)
   * - wiring on GP, GN and Y
     - 15.2 fF, 13.8 fF and 12.5 fF (K3)
   * - wiring on PHL0 to PHL3
     - 23.3 fF, 27.4 fF, 41.0 fF and 42.6 fF (K3)
   * - wiring on DP and DN
     - 19.7 fF each (K3)

The benches of the clock level shifter were run at tt on the extracted netlist and on the schematic (K5).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Schematic
     - Extracted
     - Row
   * - ``clkls.vlow_error_max_mv``
     - 0.91
     - 14.06
     - at most 10
   * - ``clkls.vddaux_min_v``
     - 1.031
     - 0.949
     - at least 0.75
   * - ``clkls.phase_high_min_v``
     - 1.037
     - 0.962
     - at least 0.75
   * - ``clkls.phase_low_max_mv``
     - 0.009
     - 0.110
     - at most 20
   * - ``clkls.ph_gap01_min_ns``
     - 1.016
     - 1.042
     - at least 0.5
   * - ``clkls.ph_skew_max_ns``
     - 0.263
     - 0.231
     - at most 0.5
   * - ``clkls.idd_mean_ua``
     - 2.45
     - 4.56
     - at most 12
   * - ``clkls.vlow_excess_max_mv``
     - 68
     - 183
     - at most 300
   * - ``clkls_start.vlow_excess_max_mv``
     - 173
     - 169
     - at most 300
   * - ``clkls_trip.trip_up_mv`` and ``trip_down_mv``
     - 8.0 and -8.9
     - 13.2 and -14.1
     - within 50
   * - ``clkls_trip.hysteresis_mv``
     - 16.9
     - 27.3
     - at least 5
   * - ``clkls_trip.break_ns``
     - 71
     - 180
     - at least 1

The extracted cell misses the VLOW error row at tt. The miss lies in the +25 mV window, where the comparator has just chosen VSS and GN is still rising through XGNL, so the VSS switch is not fully on. The selector breaks in 180 ns instead of 71 ns, and VLOW lags VPW's slew by up to 183 mV, because GP, GN and Y, which charge through long devices, carry 12 to 15 fF of wiring each. VDDAUX and the phases' high level fall by about 80 mV, since PHL0 to PHL3 carry 23 to 43 fF of wiring against their 0.5 pF coupling capacitors, and the phases' supply current nearly doubles. An earlier floor plan of the same generator, with all three blocks under the bus and signal nets at the least pitch, put 35 fF on GN and 44 fF on GP, and the block bench then found no rail chosen in one window at tt (K6). The rows were not run at the other corners, and the Monte Carlo rows of the trip bench were not run.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - What was run
   * - K1
     - ``make layouts``
   * - K2
     - ``signoff run signoff/bbg.toml --only drc,lvs,pex`` after K1
   * - K3
     - ``signoff extract signoff/bbg.toml bbg_clkls``, and the extracted wiring capacitors summed for each net
   * - K4
     - ``python3 -m jinzu check bbg --only antenna bbg_clkls``
   * - K5
     - ``signoff sim CONFIG BENCH --corner tt``, with and without ``--schematic``, for the block, start-up and trip benches of the clock level shifter as the schematic's commit 491655d has them, on a scratch configuration outside the repository that lists ``bbg_clkls`` and those benches
   * - K6
     - K1, K3 and the block bench of K5 on the generator before the bus was moved between the isolated well and the negative region's NWell
   * - K7
     - the layouts of ``bbg_bias``, ``bbg_amp``, ``bbg_clkgen``, ``bbg_adder`` and the input pair of ``bbg_amp`` built from the sources before and after the changes to the layout kit, and compared layer by layer with a KLayout XOR, which found no difference

Pytest cases cover the row filling and its limit, the refusals of a well, the exit columns and the guard between signals, the bus's top tracks, kept-apart nets and tracked ports, the columns of units and their refusals, the terminal columns, the gate strap of a narrow device, and builds in KLayout of the schematic, of one with other sizes and a fourth unit in the VLOW column, and of five bad schematics that must stop the build.
