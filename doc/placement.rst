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

Adder layout
------------

``bbg_adder`` holds both banks of the adder. Its capacitor units form a grid on top. A bus of horizontal Metal3 tracks runs under the grid, and under the bus stand two core rows, one for each bank, with the isolated p-well between them under the middle of the grid. Every size, unit count and net is read from the schematic at each build, so a new schematic from the sizer with other sizes or counts and the same instance names needs no change to the generator. A schematic with other unit counts, 5 um units and wider switches was built and passed signoff's drc, lvs and pex (Results).

Core rows
~~~~~~~~~

The schematic is flat, so the generator first splits its core transistors into gates that the gate cells of the clock generator can draw (Clock generator layout). Two transistors of one kind in series, joined by an inner net that nothing else touches, form a ``bbg_nand2`` or ``bbg_nor2`` with the two transistors of the other kind. An nmos from VSS and a pmos from VDD on one gate and one output form a ``bbg_inv``, and an nmos and a pmos across the same two nets form a ``bbg_tg``. Two gate cells were added for the adder.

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

A transistor that fits no cell, a core transistor with its body off the rails, or one with more than one finger stops the build with its name. Each gate belongs to the bank whose capacitor or well nets it reaches through inner nets, and a gate that reaches both banks stops the build.

The gates of a plate (its NAND2, inverter, transmission gate and pull-down) are placed as one group. A group's anchor is the mean place of the capacitor and well terminals its nets reach, or else of the groups it shares inner nets with. The groups are sorted by anchor and placed by the Abacus method for one row: overlapping neighbours are pushed together and each cluster sits where the sum of its groups' squared misses is least, the gaps being filled with rail cells. The reset switch of node F is held so that its node F pin stands in the same column as node F's terminal, and the other groups keep their order on whichever side has room. Each row is routed by the channel router of the clock generator. A net that leaves its row rises on Metal4 from its track at one of its pin columns, and a net with one pin in the row rises straight from that pin through a Via2 and a Via3.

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

Capacitor grid
~~~~~~~~~~~~~~

The capacitors are drawn as a plain grid of the schematic's ``cap_cmim`` units until the common-centroid array of ``jinzu place caps`` takes its place. The grid's function takes the layout and a request built from the schematic, and returns the array cell, its Metal4 terminals by net, each ending on the grid's bottom edge, and its extent, as the array of ``jinzu place caps`` will. The unit pitch is a whole number of 0.51 um columns across, so that every terminal stands on the column grid of the rows and the bus. Units of 4.5 um take 12 columns (6.12 um) across and 5.92 um up.

Each bank runs half of its C2 and C1 columns, then C3, CF and the other half, each block filled column by column from the bottom, so that node F's top plates face only the summing node's top plates across the grid. The second bank is the mirror image of the first. The number of rows is the one that gives the least area with the rows and the well below, 11 for the present counts.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Plate
     - Connection
   * - C2 and C1 bottom plates
     - One Metal4 line for each net in a column, under that column's own units, with two Via4 on every unit of the net. The line leaves at the bottom edge.
   * - C3 and CF bottom plates
     - One Metal5 sheet each, joining neighbouring plates, with a Metal5 tab under the bottom row to a Via4.
   * - top plates
     - TopMetal1 straps up every column and along the bottom row of each block. Each block drops to Metal4 from a bottom-row unit through a TopMetal1 tab, a TopVia1, a Metal5 pad and a Via4.

No shape of another net lies under the C3 and CF sheets. A KLayout query of the built layout found only the sheets' own tabs and their Via4 there, below the bottom row.

Bus
~~~

The bus joins the grid's terminals, which come from above, with the rows' and the well's exits, which come from below. Each net gets one Metal3 track over its columns, at a pitch of 0.51 um, and the tracks are assigned by the left-edge method of the channel router. Where a column holds a stub from below and a stub from above of two nets, the lower net takes the lower track, and two stubs of different nets from one side in one column stop the build. A net all of whose stubs stand in one column, from both sides, gets one straight Metal4 wire and no track. Node F of both banks is such a net, because its reset switch stands under its terminal. VSS and VDD reach the bus from the inner end of each row and from the well, and VREF, VBIAS, X, VGH and both rails are labelled on their tracks.

Node F check
~~~~~~~~~~~~

``jinzu check bbg --only node_f`` weighs node F of each bank in the netlist that ``signoff extract signoff/bbg.toml bbg_adder`` writes, and ``make check`` makes that netlist first. The schematic's capacitor names give each bank's node F, summing node and CF plate. Cp_F is the sum of the extracted wiring capacitors between node F and every net except the summing node and CF's plate, whose wiring adds to C3 and to CF. C3 + CF is the sum of the node F units in the extracted netlist at the kit's typical 1.5 fF/um² of area and 40 aF/um of perimeter. A bank passes when Cp_F is at most 0.5 % of its C3 + CF.

One line is printed for each bank with Cp_F, its share, the five largest parts and the wiring to the summing node and to CF's plate. The last line starts with ``node F check passed`` or ``node F check failed`` and names the bank with the largest share. The exit status is 1 on any failure. A missing or unreadable netlist or schematic, a subcircuit or ``.ends`` that is missing, a value that is no finite number or is negative, a capacitor line without two nets and a value, a unit without w or l, a bank with no C3 or CF units, and capacitor names or nets that do not form the banks all fail with their own line. ``--extracted FILE`` and ``--adder FILE`` replace the defaults.

The device capacitance of the open reset switch is in the transistor models, not in the extracted wiring, so the check leaves it out. A deck with XS3A's two devices at their extracted sizes, off as in amplification, gave 2.33 fF at 0.2 V, 2.35 fF at 0.4 V and 2.38 fF at 0.6 V on node F (ngspice ``ac`` at 1 MHz, tt, 27 C). With it, Cp_F of bank A is 0.566 % of C3 + CF, over the budget, and the row ``jinzu:budget:node_f_switch`` of the open items waits for ``jinzu size adder``.

The planted fault ``node_f_detour`` stops the generator from holding the reset switch under node F's terminal, so node F of both banks detours over a bus track. Its Cp_F then reached 0.530 % in bank A and 0.556 % in bank B, and the check failed. The check is covered by pytest cases on small made-up netlists, with a case on each side of the budget, the worse bank in both orders, and each kind of garbled input.

Results
~~~~~~~

The figures come from ``make layouts``, then ``signoff run signoff/bbg.toml --only drc,lvs,pex`` and ``jinzu check bbg`` after ``signoff extract signoff/bbg.toml bbg_adder``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - ``bbg_adder``
   * - capacitor units and grid
     - 190 units of 4.5 um by 4.5 um in 11 rows of 18 columns, 110.16 um by 66.19 um with the pads
   * - core rows
     - two rows of 85 columns, 26 gates each, with 6 and 5 tracks
   * - isolated p-well
     - 6 devices, 14.66 um by 12.50 um to the outer edge of the NWell ring
   * - bus
     - 10 tracks
   * - size
     - 110.16 um by 84.79 um
   * - area, ``bbg_adder.area_um2``
     - 9340.5 um²
   * - wiring capacitance, ``bbg_adder.wiring_fF``
     - 752.7 fF
   * - drc, lvs and pex
     - passed
   * - Cp_F of bank A and bank B
     - 8.92 fF and 8.63 fF, 0.448 % and 0.434 % of C3 + CF (1990.08 fF each)
   * - largest parts of Cp_F in bank A
     - VSS 5.84 fF, VREF 1.14 fF, P1A 0.67 fF, X 0.48 fF, BKA 0.36 fF
   * - node F's wiring to the summing node and to CF's plate
     - 24.83 fF and 18.68 fF in bank A, 25.03 fF and 18.68 fF in bank B
   * - antenna check of ``jinzu check bbg``
     - 0 violations

The 5.84 fF to VSS comes from the grid, not the routing. Magic counts the fringe from the outer edge of the TopMetal1 plates of node F's block to the substrate nearly in full, although the Metal5 sheet reaches 0.96 um further out. A grid of 4 by 4 units alone, extracted with Magic, gave 3.33 fF from its top plates to the substrate, about 55 aF for each um of the block's outer edge. Carrying the sheets 1.5 um past the top row and shielding the gap between the C3 and CF sheets from below with the summing node on Metal4 saved only 0.28 fF, so neither was kept.

The grid's wiring between top and bottom plates does not grow with the units alike, which the common-centroid array will have to weigh. A lone unit, extracted with Magic, gave 0.25 fF between its plates besides the MIM. In the grid, node F's wiring to the summing node and to CF's plate is 0.78 fF and 0.58 fF for each unit, and the summing node's wiring to the plates is 0.46 fF for the unit of bit 0, 0.51, 0.76 and 0.91 fF for each unit of bits 1 to 3, and 1.35 fF for each C1 unit (bank A). With the kit's typical unit of 31.10 fF, this alone makes the step from code -1 to code 0 1.28 times the mean C2 unit, a DNL of +0.28 LSB. The difference was not traced to single shapes by a run. The TopMetal1 straps over the plates and the Metal4 lines under the C2 and C1 columns are what a lone unit lacks.

A schematic with two more C3 and CF units and one more C1 unit in each bank, units of 5 um by 5 um, XS1NA at 1.5 um, XFPA at 6 um and XR2B3P at 3 um was built and passed drc, lvs and pex under a scratch configuration that listed ``bbg_adder`` alone. It gave 200 units in 12 rows, 128.52 um by 101.57 um, and Cp_F of 0.386 % and 0.349 %. It was not run through the antenna check.

Pytest cases cover the splitting into gates, the banks read from the capacitor names, the row placement with a held group, the bus's track order, straight nets and refusals, and builds in KLayout of the schematic, of one with other counts and sizes, and of six bad schematics that must stop the build.
