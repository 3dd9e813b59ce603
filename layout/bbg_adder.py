import math
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from jinzu.layout import bus, capgrid, channel, kit, logic, schematic, well
from jinzu.layout.gates import PITCH, RAILS, Frame, Library, column
from jinzu.layout.route import write_cell

CELL = "bbg_adder"

# the isolated well keeps clear of the core rows by more than the nBuLay spacing rules (NBL.c, NBL.d)
WELL_GAP = 4.0
BUS_GAP = 0.50
ROWS = range(4, 17)
CHANNEL_GUESS = 6.0


class AdderError(RuntimeError):
    pass


# sizes, counts, nets and ports come from the schematic
netlist = globals().get("netlist") or os.path.join(ROOT, "design", f"{CELL}.spice")
ports, devices, capacitors = schematic.read_with_capacitors(netlist, CELL)
core = {name: d for name, d in devices.items() if d.body in RAILS}
inside = {name: d for name, d in devices.items() if d.body not in RAILS}
elsewhere = {n for d in inside.values() for n in d.nets} | {n for c in capacitors.values() for n in c.nets}
gates = logic.find(core, ports, elsewhere)
request = capgrid.request_from_schematic(capacitors)
banks = request.banks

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
        found = {owner[n] for n in nets if n in owner}
        if len(found) > 1:
            raise AdderError(f"{gate.name} joins the nets of banks {sorted(banks[i].letter for i in found)}")
        if found and gate.name not in bank_of:
            bank_of[gate.name] = found.pop()
            for n in nets:
                owner.setdefault(n, bank_of[gate.name])
            changed = True
lost = [g.name for g in gates if g.name not in bank_of]
if lost:
    raise AdderError(f"{', '.join(lost[:4])} reach no bank's capacitors or well devices")

layout = kit.new_layout()
top = layout.create_cell(CELL)

# isolated p-well: nets that reach the core or the capacitors leave it
core_nets = {n for d in core.values() for n in d.nets} | {n for c in capacitors.values() for n in c.nets}
well_nets = {n for d in inside.values() for n in (d.drain, d.gate, d.source)}
outside = sorted((well_nets & core_nets) - {well_net})
block = well.draw(layout, f"{CELL}__well", row, well_net, "VDD", outside)

# gate cells and the widths of the core rows, one for each bank
frame = Frame.fit(gates)
library = Library(layout, CELL, frame)
members_of = [[g for g in gates if bank_of[g.name] == index] for index in range(len(banks))]
if len(banks) != 2:
    raise AdderError(f"{len(banks)} banks; the floorplan puts one core row on each side of the well")
needs = [sum(library.get(g).columns for g in members) + 2 * channel.END_COLUMNS for members in members_of]
gap = math.ceil(WELL_GAP / PITCH)
well_columns = math.ceil(block.outline.width() / PITCH) + 1
bottom_width = (sum(needs) + 2 * gap + well_columns) * PITCH
bottom_height = max(frame.well_top + CHANNEL_GUESS, block.outline.height()) + CHANNEL_GUESS


def area(rows):
    request.rows = rows
    width, height = capgrid.extent(layout, request)
    return max(width, bottom_width) * (height + bottom_height), rows


request.rows = min(area(rows) for rows in ROWS)[1]
array = capgrid.place_grid(layout, request, f"{CELL}__caps")

# columns: the well under the middle of the grid, a core row on each side
array_columns = round(array.box.width() / PITCH)
well_x = round((array.box.center().x - block.outline.center().x) / PITCH) * PITCH
left_end = math.floor((well_x + block.outline.left) / PITCH) - gap
right_start = math.ceil((well_x + block.outline.right) / PITCH) + gap
spans = [(min(0, left_end - needs[0]), left_end), (right_start, max(array_columns, right_start + needs[1]))]


def terminal_x(net):
    return [box.center().x for box in array.terminals.get(net, [])]


fixed = {net: terminal_x(net) for net in array.terminals}
for exit_point in block.exits:
    fixed.setdefault(exit_point.net, []).append(well_x + exit_point.x)
shared = {n for g in members_of[0] for n in g.nets.values()} & {n for g in members_of[1] for n in g.nets.values()}
bus_nets = (set(fixed) | shared) - set(RAILS)
above_columns = {bus.column_of(x) for net in array.terminals for x in terminal_x(net)}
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


def pin_under(net, groups, order, widths, anchors, low, width):
    """The order with the group of net's only core pin moved where that pin can stand right under net's
    terminal, and the group's first column; the others keep their order on the side where they fit."""
    if len(terminal_x(net)) != 1:
        return order, {}
    found = {}
    for key in order:
        offset = 0
        for gate in groups[key]:
            cell = library.get(gate)
            for pin in cell.pins:
                if gate.nets[pin.port] == net:
                    found[key] = bus.column_of(terminal_x(net)[0]) - low - offset - round(pin.x / PITCH - 0.5)
            offset += cell.columns
    if len(found) != 1:
        return order, {}
    key, first = found.popitem()
    rest = [k for k in order if k != key]
    left_room = first - channel.END_COLUMNS
    right_room = width - channel.END_COLUMNS - first - widths[key]
    left = []
    for k in rest:
        if anchors.get(k, 0.0) <= anchors.get(key, 0.0) and widths[k] <= left_room - sum(widths[j] for j in left):
            left.append(k)
    right = [k for k in rest if k not in left]
    for k in list(right):
        if sum(widths[j] for j in right) <= right_room:
            break
        if widths[k] <= left_room - sum(widths[j] for j in left):
            left.append(k)
            right.remove(k)
    if sum(widths[j] for j in right) > right_room or first < channel.END_COLUMNS:
        raise AdderError(f"no order of the row puts {key} under {net}'s terminal")
    left.sort(key=rest.index)
    return left + [key] + right, {len(left): first}


stubs = []
labels = {}
rows_drawn = []
for index, members in enumerate(members_of):
    low, high = spans[index]
    width = high - low
    middle = (low + high) / 2 * PITCH
    groups = groups_of(members)
    found = anchors_of(groups)
    anchors = {k: found.get(k, middle) for k in groups}
    order = sorted(groups, key=lambda k: (anchors[k], list(groups).index(k)))
    widths = {k: sum(library.get(g).columns for g in groups[k]) for k in order}

    # node F's switch stands with its pin right under node F's terminal, which then needs no bus track
    order, pinned = pin_under(banks[index].node_f, groups, order, widths, anchors, low, width)
    wanted = [anchors[k] / PITCH - low for k in order]
    firsts = channel.spread([widths[k] for k in order], wanted, channel.END_COLUMNS, width - channel.END_COLUMNS, pinned)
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

# the well level with the top of the core rows' channels, the bus over both, the grid over the bus
logic_top = max(max(t.levels.values()) + kit.TRACK / 2 if t.levels else frame.well_top for _, _, t in rows_drawn)
well_y = kit.snap(logic_top - block.outline.top)
for exit_point in block.exits:
    stubs.append(bus.Stub(exit_point.net, well_x + exit_point.x, well_y + exit_point.y, True))
above = [bus.Stub(net, x, 0.0, False) for net in array.terminals for x in terminal_x(net)]
bus_tracks, bus_spans = bus.plan(above + stubs)
bus_bottom = max(logic_top, well_y + block.outline.top) + BUS_GAP
array_y = kit.snap_up(bus_bottom + bus.height(bus_tracks) + BUS_GAP - array.box.bottom)
for stub in above:
    stub.y = array_y + array.box.bottom
segments = bus.draw(top, above + stubs, bus_tracks, bus_spans, bus_bottom)
top.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(well_x, well_y)))
top.insert(db.DCellInstArray(array.cell.cell_index(), db.DTrans(0.0, array_y)))
print(f"{CELL}: {len(gates)} gates in two rows of {spans[0][1] - spans[0][0]} and {spans[1][1] - spans[1][0]} columns "
      f"with {[p.counts[0] for _, p, _ in rows_drawn]} tracks, {len(row)} devices in the isolated well, "
      f"{len(capacitors)} capacitor units in {request.rows} rows, {max(bus_tracks.values()) + 1} bus tracks")

# ports: a bank's own on its track, the well's on its levels, shared ones and the rails on the bus
for net, box in block.wires.items():
    if net in ports:
        labels[net] = box.moved(db.DVector(well_x, well_y))
for net in ports:
    if net in segments and net not in labels:
        labels[net] = (segments[net], 3)
output = globals().get("output") or os.path.join(ROOT, "build", "gds", f"{CELL}.gds")
write_cell(layout, top, labels, ports, output)
