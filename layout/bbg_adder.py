import math
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from jinzu.layout import bus, caps, channel, kit, logic, schematic, well
from jinzu.layout.gates import PITCH, RAILS, Frame, Library, column
from jinzu.layout.route import write_cell

CELL = "bbg_adder"

# the isolated well keeps clear of the core rows by more than the nBuLay spacing rules (NBL.c, NBL.d)
WELL_GAP = 4.0
BUS_GAP = 0.50
# node F's reset switch stands this far from the array's edge, level with node F's terminal
SIDE_GAP = 1.0
# the side cell's own nets leave it downwards and take Metal4 here, below its ties
SIDE_DROP = 1.0
# Each core row holds an nmos with every terminal on VSS, which LVS drops as shorted. VSS carries the
# array's dummy plates, and against the gates of the two pull-up stacks alone that metal fails Ant.e.
ANTENNA = schematic.Device("XMN", ["VSS", "VSS", "VSS", "VSS"], "sg13_lv_nmos", {"w": "1u", "l": "1u", "ng": "1"})


class AdderError(RuntimeError):
    pass


# sizes, counts, nets and ports come from the schematic
netlist = globals().get("netlist") or os.path.join(ROOT, "design", f"{CELL}.spice")
ports, devices, capacitors = schematic.read_with_capacitors(netlist, CELL)
core = {name: d for name, d in devices.items() if d.body in RAILS}
inside = {name: d for name, d in devices.items() if d.body not in RAILS}
elsewhere = {n for d in inside.values() for n in d.nets} | {n for c in capacitors.values() for n in c.nets}
gates = logic.find(core, ports, elsewhere)
found = caps.read_banks(capacitors)
banks = found.banks
request = found.request(CELL, grid=PITCH)
if len(banks) != 2:
    raise AdderError(f"{len(banks)} banks; the floorplan puts one core row on each side of the well")

wells = {d.body for d in inside.values()}
if len(wells) != 1:
    raise AdderError(f"the isolated-well devices have bodies on {sorted(wells)}, one net expected")
well_net = wells.pop()


def well_row(bank):
    """CF's plate switch to VPW, its switch to VSS and the pull-downs of the latter's gate."""
    on_plate = [d for d in inside.values() if bank.plate_f in (d.drain, d.source)]
    to_vss = [d for d in on_plate if "VSS" in (d.drain, d.source)]
    others = [d for d in on_plate if d not in to_vss]
    if len(to_vss) != 1 or len(others) != 1:
        raise AdderError(f"bank {bank.letter}: {bank.plate_f} needs one switch to VSS and one other in the well, "
                         f"found {[d.name for d in on_plate]}")
    pulls = [d for d in inside.values() if to_vss[0].gate in (d.drain, d.source)]
    return others + to_vss + pulls


rows_of = [well_row(bank) for bank in banks]
row = []
for index, members in enumerate(rows_of):
    row += members[::-1] if index % 2 else members
if len(row) != len(inside) or set(inside) - {d.name for d in row}:
    raise AdderError(f"isolated-well devices outside every bank's row, or in two: {sorted(d.name for d in row)}")

# each core gate belongs to the bank whose capacitor or well nets it reaches through inner nets
owner = {}
for index, bank in enumerate(banks):
    mine = {bank.summing, bank.node_f, bank.plate_f} | {net for net, _ in bank.plates}
    theirs = {n for other, members in enumerate(rows_of) if other != index for d in members for n in d.nets}
    mine |= {n for d in rows_of[index] for n in d.nets} - theirs
    for net in mine - set(RAILS) - set(ports):
        owner[net] = index
bank_of = {}
changed = True
while changed:
    changed = False
    for gate in gates:
        nets = [n for n in gate.nets.values() if n not in RAILS and n not in ports]
        owners = {owner[n] for n in nets if n in owner}
        if len(owners) > 1:
            raise AdderError(f"{gate.name} joins the nets of banks {sorted(banks[i].letter for i in owners)}")
        if owners and gate.name not in bank_of:
            bank_of[gate.name] = owners.pop()
            for n in nets:
                owner.setdefault(n, bank_of[gate.name])
            changed = True
lost = [g.name for g in gates if g.name not in bank_of]
if lost:
    raise AdderError(f"{', '.join(lost[:4])} reach no bank's capacitors or well devices")

# node F's reset switch of each bank leaves the rows for a cell of its own beside the array
beside = []
for index, bank in enumerate(banks):
    on_f = [g for g in gates if bank.node_f in g.nets.values()]
    if len(on_f) != 1 or on_f[0].kind != "bbg_tg":
        raise AdderError(f"bank {bank.letter}: {bank.node_f} needs one transmission gate to reset it, "
                         f"found {[g.name for g in on_f]}")
    beside.append(on_f[0])
members_of = [[g for g in gates if bank_of[g.name] == index and g not in beside] for index in range(len(banks))]
for index, members in enumerate(members_of):
    members.append(schematic.Gate(f"antenna_{banks[index].letter.lower()}", "bbg_antenna", {"VDD": "VDD", "VSS": "VSS"},
                                  {"XMN": ANTENNA}))

layout = kit.new_layout()
top = layout.create_cell(CELL)

# isolated p-well: nets that reach the core or the capacitors leave it
core_nets = {n for d in core.values() for n in d.nets} | {n for c in capacitors.values() for n in c.nets}
well_nets = {n for d in inside.values() for n in (d.drain, d.gate, d.source)}
outside = sorted((well_nets & core_nets) - {well_net})
block = well.draw(layout, f"{CELL}__well", row, well_net, "VDD", outside)

frame = Frame.fit(gates)
library = Library(layout, CELL, frame)
array = caps.place_caps(layout, request)
box = array.bbox


def side_cell(index):
    """Node F's reset switch in a row of its own, with its pins and rails taken down below it.

    Node F rises from its pin over the cell, level with the array's node F terminal. Every other
    pin and one strap of each rail run down on Metal3 to a Via3 under the cell, where Metal4 takes
    them on to the bus. The rails' straps stand at the end away from the array.
    """
    gate = beside[index]
    cell_of = library.get(gate)
    width = cell_of.columns + 2 * channel.END_COLUMNS
    the_row = channel.row_at([(gate, channel.END_COLUMNS)], library, width)
    cell = layout.create_cell(f"{CELL}__side_{banks[index].letter.lower()}")
    for slot in the_row.slots:
        cell.insert(db.DCellInstArray(slot.cell.cell.cell_index(), db.DTrans(slot.column * PITCH, 0.0)))
    drop = -SIDE_DROP
    wire = kit.snap_up(frame.well_top + BUS_GAP + kit.TRACK / 2)
    pins, node_f = [], None
    for pin in cell_of.pins:
        net = gate.nets[pin.port]
        x = column(channel.END_COLUMNS) - PITCH / 2 + pin.x
        kit.via2(cell, x, pin.y)
        if net == banks[index].node_f:
            kit.riser(cell, x, pin.y - kit.VIA_PAD / 2, wire + kit.TRACK / 2)
            node_f = x
        else:
            kit.riser(cell, x, drop - kit.VIA_PAD / 2, pin.y + kit.VIA_PAD / 2)
            pins.append((net, x))
    straps = (0, 1) if index == 0 else (width - 1, width - 2)
    for net, k in zip(("VSS", "VDD"), straps):
        x, y = column(k), frame.rail(net)
        kit.via1(cell, x, y)
        kit.rect(cell, kit.METAL2, x - channel.RAIL_PAD[0] / 2, y - channel.RAIL_PAD[1] / 2,
                 x + channel.RAIL_PAD[0] / 2, y + channel.RAIL_PAD[1] / 2)
        kit.via2(cell, x, y)
        kit.riser(cell, x, drop - kit.VIA_PAD / 2, y + kit.VIA_PAD / 2)
        pins.append((net, x))
    for net, x in pins:
        kit.via3(cell, x, drop)
    return cell, width, pins, node_f, wire


sides = [side_cell(index) for index in range(len(banks))]

# bank A's side cell, the array and bank B's side cell from left to right
gap = math.ceil(WELL_GAP / PITCH)
array_x = column(math.ceil((sides[0][1] * PITCH + SIDE_GAP - box.left) / PITCH))
side_b = math.ceil((array_x + box.right + SIDE_GAP) / PITCH)
total = side_b + sides[1][1]
side_x = [0.0, side_b * PITCH]

# core rows, one for each bank on either side of the well, which stands under the array's centre
needs = [sum(library.get(g).columns for g in members) + 2 * channel.END_COLUMNS for members in members_of]
well_x = round((array_x - block.outline.center().x) / PITCH) * PITCH
left_end = math.floor((well_x + block.outline.left) / PITCH) - gap
right_start = math.ceil((well_x + block.outline.right) / PITCH) + gap
if needs[0] > left_end or needs[1] > total - right_start:
    raise AdderError(f"the core rows need {needs[0]} and {needs[1]} columns, and {left_end} and "
                     f"{total - right_start} are free beside the well")
spans = [(0, left_end), (right_start, total)]

# the array's terminals on its bottom edge, the side cells' drops and the well's exits fix where nets are
bottom_terminals = {}
for net, boxes in array.terminals.items():
    for _, terminal in boxes:
        if abs(terminal.bottom - box.bottom) < 1e-6:
            bottom_terminals.setdefault(net, []).append(array_x + terminal.center().x)
fixed = {net: list(xs) for net, xs in bottom_terminals.items()}
for index, (_, _, pins, _, _) in enumerate(sides):
    for net, x in pins:
        fixed.setdefault(net, []).append(side_x[index] + x)
for exit_point in block.exits:
    fixed.setdefault(exit_point.net, []).append(well_x + exit_point.x)
shared = {n for g in members_of[0] for n in g.nets.values()} & {n for g in members_of[1] for n in g.nets.values()}
bus_nets = (set(fixed) | shared) - set(RAILS)
above_columns = {bus.column_of(x) for net, xs in fixed.items() for x in xs if net not in {e.net for e in block.exits}}
plates = {net for bank in banks for net, _ in bank.plates}


def groups_of(members):
    """Gates of a plate drive it as one group; so do the gates that drive only that group."""
    groups = {}
    for gate in members:
        out = gate.nets.get("Y")
        groups.setdefault(out if out in plates else gate.name, []).append(gate)
    for key in list(groups):
        if key in plates:
            continue
        out = groups[key][0].nets.get("Y")
        joined = [k for k in groups if k in plates and any(out in g.nets.values() for g in groups[k])]
        if len(joined) == 1 and out not in fixed and out not in ports:
            groups[joined[0]] += groups.pop(key)
    return groups


def anchors_of(groups):
    """x of each group: the mean of the terminals its nets reach, else of the groups it shares nets with."""
    anchors = {}
    for key, group in groups.items():
        xs = [x for n in {n for g in group for n in g.nets.values()} - set(RAILS) for x in fixed.get(n, [])]
        if xs:
            anchors[key] = sum(xs) / len(xs)
    for _ in range(4):
        for key, group in groups.items():
            if any(fixed.get(n) for g in group for n in g.nets.values() if n not in RAILS):
                continue
            nets = {n for g in group for n in g.nets.values() if n not in RAILS and n not in ports}
            near = [anchors[k] for k, others in groups.items() if k != key and k in anchors
                    and nets & {n for g in others for n in g.nets.values()}]
            if near:
                anchors[key] = sum(near) / len(near)
    return anchors


stubs = []
labels = {}
rows_drawn = []
for index, members in enumerate(members_of):
    low, high = spans[index]
    width = high - low
    middle = (low + high) / 2 * PITCH
    groups = groups_of(members)
    anchors = anchors_of(groups)
    anchors = {k: anchors.get(k, middle) for k in groups}
    order = sorted(groups, key=lambda k: (anchors[k], list(groups).index(k)))
    widths = {k: sum(library.get(g).columns for g in groups[k]) for k in order}
    wanted = [anchors[k] / PITCH - low for k in order]
    firsts = channel.spread([widths[k] for k in order], wanted, channel.END_COLUMNS, width - channel.END_COLUMNS)
    placed = []
    for key, first in zip(order, firsts):
        for gate in groups[key]:
            placed.append((gate, first))
            first += library.get(gate).columns

    # the row and its channel; a net with one pin leaves from the pin, others from their track
    row_cell = layout.create_cell(f"{CELL}__logic_{banks[index].letter.lower()}")
    the_row = channel.row_at(placed, library, width)
    pins = {}
    for t in channel.terminals([the_row]):
        pins.setdefault(t.net, []).append(t)
    leaving = sorted(n for n in pins if n in bus_nets)
    routed = {n for n in leaving if len(pins[n]) > 1}
    own_ports = [p for p in ports if p in pins and p not in bus_nets and p not in RAILS]
    plan = channel.plan([the_row], routed | set(own_ports))
    tracks, straps = channel.draw(row_cell, plan, frame)
    x0 = low * PITCH
    top.insert(db.DCellInstArray(row_cell.cell_index(), db.DTrans(x0, 0.0)))
    rows_drawn.append((row_cell, plan, tracks))

    for net in leaving:
        others = fixed.get(net, [])
        target = sum(others) / len(others) if others else middle
        best = min(pins[net], key=lambda t: (bus.column_of(x0 + column(t.column)) in above_columns,
                                              abs(x0 + column(t.column) - target)))
        x = x0 + column(best.column)
        if net in routed:
            y = tracks.y((0, plan.tracks[0][net]))
        else:
            y = best.y
            kit.via2(top, x, y)
            kit.area_pad(top, 3, x, y)
        stubs.append(bus.Stub(net, x, y, True))
    for net, k in (("VSS", width - 1), ("VDD", width - 2)) if index == 0 else (("VSS", 0), ("VDD", 1)):
        stubs.append(bus.Stub(net, x0 + column(k), kit.snap(straps[net].top - kit.VIA_PAD / 2), True))
    for port in own_ports:
        labels[port] = tracks.segment((0, plan.tracks[0][port]), port).moved(db.DVector(x0, 0.0))

# the well level with the top of the core rows' channels, the bus over both, the array and its side cells over the bus
logic_top = max(max(t.levels.values()) + kit.TRACK / 2 if t.levels else frame.well_top for _, _, t in rows_drawn)
well_y = kit.snap(logic_top - block.outline.top)
for exit_point in block.exits:
    stubs.append(bus.Stub(exit_point.net, well_x + exit_point.x, well_y + exit_point.y, True))
above = [bus.Stub(net, x, 0.0, False) for net, xs in bottom_terminals.items() for x in xs]
for index, (_, _, pins, _, _) in enumerate(sides):
    above += [bus.Stub(net, side_x[index] + x, 0.0, False) for net, x in pins]
bus_tracks, bus_spans = bus.plan(above + stubs)
bus_bottom = max(logic_top, well_y + block.outline.top) + BUS_GAP
array_y = kit.snap_up(bus_bottom + bus.height(bus_tracks) + BUS_GAP + kit.VIA_PAD - box.bottom)
terminal_y = array_y + box.bottom + caps.TERMINAL / 2
side_y = []
for index, bank in enumerate(banks):
    (_, terminal), = array.terminals[bank.node_f]
    side_y.append(kit.snap(array_y + terminal.center().y - sides[index][4]))
    if side_y[-1] - SIDE_DROP < terminal_y:
        raise AdderError(f"bank {bank.letter}: node F's terminal stands too low for its reset switch above the bus")
for stub in above:
    on_side = [index for index in range(len(sides)) if side_x[index] <= stub.x <= side_x[index] + sides[index][1] * PITCH]
    stub.y = side_y[on_side[0]] - SIDE_DROP if on_side else terminal_y
    if not on_side:
        kit.via3(top, stub.x, stub.y)
segments = bus.draw(top, above + stubs, bus_tracks, bus_spans, bus_bottom)
top.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(well_x, well_y)))
top.insert(db.DCellInstArray(array.cell.cell_index(), db.DTrans(array_x, array_y)))

# node F from its pin over the side cell straight to the array's terminal
for index, bank in enumerate(banks):
    cell, width, _, x, wire = sides[index]
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(side_x[index], side_y[index])))
    (_, terminal), = array.terminals[bank.node_f]
    y = side_y[index] + wire
    x = side_x[index] + x
    edge = array_x + (terminal.left if index == 0 else terminal.right)
    kit.rect(top, kit.METAL3, min(x, edge) - kit.TRACK / 2, y - kit.TRACK / 2, max(x, edge) + kit.TRACK / 2,
             y + kit.TRACK / 2)

print(f"{CELL}: {len(gates)} gates, {len(beside)} beside the array and the others in two rows of "
      f"{spans[0][1] - spans[0][0]} and {spans[1][1] - spans[1][0]} columns with "
      f"{[p.counts[0] for _, p, _ in rows_drawn]} tracks, {len(row)} devices in the isolated well, "
      f"{len(capacitors)} capacitor units in an array of {array.plan.columns} x {len(array.plan.rows)} slots and "
      f"{array.plan.dummies} dummies, {max(bus_tracks.values()) + 1} bus tracks")

# ports: a bank's own on its track, the well's on its levels, shared ones and the rails on the bus
for net, wire_box in block.wires.items():
    if net in ports:
        labels[net] = wire_box.moved(db.DVector(well_x, well_y))
for net in ports:
    if net in segments and net not in labels:
        labels[net] = (segments[net], 3)
output = globals().get("output") or os.path.join(ROOT, "build", "gds", f"{CELL}.gds")
write_cell(layout, top, labels, ports, output)
