import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from jinzu.layout import bus, kit, mim, schematic, well
from jinzu.layout.gates import RAILS
from jinzu.layout.route import write_cell

CELL = "bbg_clkls"

# the isolated well's ring keeps 2.4 um of p-well from other wells, which puts its nBuLay 2.8 um from
# them against the 2.2 um of NBL.d; a substrate tie on VSS runs along the middle of the gap
WELL_GAP = 2.4
BUS_GAP = 0.50
ARRAY_ROWS = 4


class LevelShifterError(RuntimeError):
    pass


# sizes, nets and ports come from the schematic
netlist = globals().get("netlist") or os.path.join(ROOT, "design", f"{CELL}.spice")
ports, devices, capacitors = schematic.read_with_capacitors(netlist, CELL)
for rail in RAILS:
    if rail not in ports:
        raise LevelShifterError(f"{rail} is no port of {CELL}")

# the isolated well's nmos, the negative region's pmos and the core pmos
nmos = [d for d in devices.values() if kit.MODELS[d.model] == "nmos"]
pmos = [d for d in devices.values() if kit.MODELS[d.model] == "pmos"]
lost = [d.name for d in nmos if d.body == "VSS"]
if lost:
    raise LevelShifterError(f"{', '.join(lost)}: core nmos, which this cell has no row for")
core = [d for d in pmos if d.body == "VDD"]
negative = [d for d in pmos if d.body != "VDD"]
bodies = {"isolated": {d.body for d in nmos}, "negative": {d.body for d in negative}}
for region, found in bodies.items():
    if len(found) > 1:
        raise LevelShifterError(f"the {region} devices have bodies on {sorted(found)}, one net expected")

layout = kit.new_layout()
top = layout.create_cell(CELL)

# the array sets the width that the rows fill
found = mim.plan(layout, list(capacitors.values()), ARRAY_ROWS)
ring_width = kit.TAP_WIDTH + well.WELL_OUTER
widths = {d.name: kit.activ_box(kit.device_cell(layout, d.model, d.w, d.l, d.ng)).width() for d in devices.values()}
limit = found.width - 2 * ring_width

# core pmos and the isolated well stand under the bus, the negative region's pmos over it
under, over = [], []
if core:
    under.append(("core", core, "VDD", None))
if nmos:
    under.append(("well", nmos, nmos[0].body, "VDD"))
if negative:
    over.append(("negative", negative, negative[0].body, None))
blocks = under + over
below_bus = {name for name, *_ in under}
supplies = set(RAILS) | {d.body for d in devices.values()}


def nets_of(group):
    return {n for d in group for n in d.nets[:3]}


# devices on the phases take rows of their own nearest the array, and of the other rows those with
# the most nets that leave the block stand nearest the bus, so that the gate drive's nets stay short
phases = {n for c in capacitors.values() for n in c.nets} - supplies
leaving = {}
rows_of = {}
for name, members, body, ring in blocks:
    elsewhere = set(ports) | {n for c in capacitors.values() for n in c.nets}
    for other, group, _, _ in blocks:
        if other != name:
            elsewhere |= nets_of(group) | {d.body for d in group}
    leaving[name] = nets_of(members) & elsewhere
    clocked = [d for d in members if set(d.nets[:3]) & phases]
    quiet = [d for d in members if d not in clocked]
    rows = sorted(well.split_rows(quiet, widths, limit), key=lambda row: len(nets_of(row) & leaving[name] - {body}))
    clock_rows = well.split_rows(clocked, widths, limit)
    rows_of[name] = (rows if name in below_bus else rows[::-1]) + clock_rows

# the cell's width, and the array centred over it with its terminals placed first
extent = {name: max(well.row_width([widths[d.name] for d in row]) for row in rows_of[name]) for name, *_ in blocks}
margin = {name: ring_width if ring else kit.TAP_WIDTH + kit.NWELL_OVER_TAP for name, _, _, ring in blocks}
left = min(-margin[name] for name, *_ in blocks)
right = max(extent[name] + margin[name] for name, *_ in blocks)

# Signal nets keep a free column and a free track between each other. The gate drive's nodes
# rise through long devices, and wiring beside another signal slowed the selector in the block bench.
signals = ({n for d in devices.values() for n in d.nets} | phases) - supplies
columns = well.Columns(guard=signals)
array = mim.draw(layout, f"{CELL}__caps", found, (left + right) / 2 - found.width / 2, avoid=columns)
for terminal in array.terminals:
    columns[terminal.x] = terminal.net


def anchored(row):
    """The row ordered by the mean column of each device's signals where other blocks already leave,
    devices with no such signal last."""
    anchors = {}
    for index, device in enumerate(row):
        xs = [x for x, net in columns.items() if net in set(device.nets[:3]) - supplies]
        anchors[device.name] = (0, sum(xs) / len(xs)) if xs else (1, index)
    return sorted(row, key=lambda d: anchors[d.name])


# the block over the bus is drawn last, its rows ordered under the columns of the blocks below
drawn = {}
for name, members, body, ring in blocks:
    if name not in below_bus:
        rows_of[name] = [anchored(row) for row in rows_of[name]]
    rows = rows_of[name]
    shared = {n for index, row in enumerate(rows) for n in nets_of(row)
              if any(n in nets_of(other) for k, other in enumerate(rows) if k != index)}
    outside = sorted(leaving[name] | shared)
    block = well.draw_rows(layout, f"{CELL}__{name}", rows, body, outside, ring=ring, columns=columns)
    if body in outside and body not in {e.net for e in block.exits}:
        raise LevelShifterError(f"{name}: {body} reaches no strip, so the well's ties cannot leave the block")
    drawn[name] = block


def tie(y):
    """A substrate tie on VSS across the cell, its stack rising in a free column."""
    kit.tap(top, "ptap", left, y - kit.TAP_WIDTH / 2, right, y + kit.TAP_WIDTH / 2)
    x = well.free_column((left + right) / 2, columns.blocked("VSS"), left + 0.5, right - 0.5)
    kit.stack(top, x, y, 1, 3)
    kit.area_pad(top, 3, x, y)
    columns[x] = "VSS"
    return bus.Stub("VSS", x, y, True)


# the blocks under the bus bottom up, with a substrate tie in each gap and one under the bus
stubs = []
y = 0.0
for index, (name, *_) in enumerate(under):
    block = drawn[name]
    if index:
        stubs.append(tie(y + WELL_GAP / 2))
        y += WELL_GAP
    offset = kit.snap(y - block.outline.bottom)
    top.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(0.0, offset)))
    stubs += [bus.Stub(e.net, e.x, offset + e.y, True) for e in block.exits]
    y = offset + block.outline.top
stubs.append(tie(y + WELL_GAP / 2))
bus_bottom = y + WELL_GAP / 2 + kit.TAP_WIDTH / 2 + BUS_GAP

# the bus, the block over it and the array on top, whose stubs pass the block on Metal4
from_above = [(name, e) for name, *_ in over for e in drawn[name].exits]
above = [bus.Stub(e.net, e.x, 0.0, False) for _, e in from_above]
above += [bus.Stub(t.net, t.x, 0.0, False) for t in array.terminals]
bus_tracks, bus_spans = bus.plan(stubs + above, tracked=ports, upper=phases, apart=signals)
y = kit.snap_up(bus_bottom + bus.height(bus_tracks) + BUS_GAP)
offsets = {}
for name, *_ in over:
    block = drawn[name]
    offsets[name] = kit.snap(y - block.outline.bottom)
    top.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(0.0, offsets[name])))
    y = offsets[name] + block.outline.top + BUS_GAP
array_y = kit.snap_up(y + kit.VIA_PAD - array.bbox.bottom)
for stub, (name, e) in zip(above, from_above):
    stub.y = offsets[name] + e.y
    kit.via3(top, stub.x, stub.y)
for stub, terminal in zip(above[len(from_above):], array.terminals):
    stub.y = array_y + terminal.y
segments = bus.draw(top, stubs + above, bus_tracks, bus_spans, bus_bottom)
top.insert(db.DCellInstArray(array.cell.cell_index(), db.DTrans(0.0, array_y)))

print(f"{CELL}: {len(nmos)} nmos in {len(rows_of.get('well', []))} rows of the isolated well, "
      f"{len(negative)} pmos in {len(rows_of.get('negative', []))} rows of the negative region's NWell, "
      f"{len(core)} core pmos in {len(rows_of.get('core', []))} rows, {len(capacitors)} capacitor units in "
      f"{len(found.stacks)} columns at a pitch of {found.pitch:.2f} um, {max(bus_tracks.values()) + 1} bus tracks")

# every port on its bus track
missing = [p for p in ports if p not in segments]
if missing:
    raise LevelShifterError(f"{', '.join(missing)} have no bus track to carry their pins")
labels = {net: (segments[net], 3) for net in ports}
output = globals().get("output") or os.path.join(ROOT, "build", "gds", f"{CELL}.gds")
write_cell(layout, top, labels, ports, output)
