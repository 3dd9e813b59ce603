from dataclasses import dataclass

import klayout.db as db

from jinzu.layout import kit
from jinzu.layout.gates import PITCH, column
from jinzu.layout.route import SPACE, MIN_LENGTH, RouteError, Tracks

# the isolated p-well, from the p-well tie's Activ outwards: the kit's deck asks for 0.39 um
# from NWell to that Activ (nmosi.c), 1.24 um of nBuLay beyond it (nmosi.b) and 0.62 um of
# NWell over nBuLay in the ring (nmosi.d)
WELL_INNER = 0.50
RING_TAP = 0.85
NBULAY = 1.35
WELL_OUTER = 1.75

DEVICE_GAP = 0.90
LEVEL_PITCH = kit.TRACK_PITCH
FIRST_LEVEL = 0.55
STRIP_CLEARANCE = 0.55
GATE_CLEARANCE = 1.00
MARGIN = 0.60
# a tie between two rows keeps its contacts this far from the ring's, which run along the ring's sides
RUNG_INSET = kit.CONT_SPACE


class WellError(ValueError):
    pass


@dataclass
class Exit:
    """A point on Metal3 where a Via3 takes a net up to Metal4."""

    net: str
    x: float
    y: float


@dataclass
class WellBlock:
    cell: db.Cell
    exits: list
    wires: dict
    outline: db.DBox


class Columns(dict):
    """Exit columns of a cell, each mapped to its net. Two nets of guard never rise on Metal4
    in neighbouring columns."""

    def __init__(self, guard=()):
        super().__init__()
        self.guard = set(guard)

    def blocked(self, net):
        found = []
        for x, owner in self.items():
            if owner != net:
                found.append(x)
                if owner in self.guard and net in self.guard:
                    found += [x - PITCH, x + PITCH]
        return found


def _assign(spans):
    """Left-edge levels for x spans {net: (low, high)}: nets on one level keep the Metal2 space."""
    order = sorted(spans, key=lambda net: (spans[net][0], spans[net][1], net))
    level_of = {}
    ends = []
    for net in order:
        low, high = spans[net][0] - kit.VIA_PAD / 2, spans[net][1] + kit.VIA_PAD / 2
        if high - low < MIN_LENGTH:
            middle = (low + high) / 2
            low, high = middle - MIN_LENGTH / 2, middle + MIN_LENGTH / 2
        for index, end in enumerate(ends):
            if low - end >= SPACE + 0.01:
                level_of[net] = index
                ends[index] = high
                break
        else:
            level_of[net] = len(ends)
            ends.append(high)
    return level_of


def _stretch(spans, net, x):
    low, high = spans.get(net, (x, x))
    spans[net] = (min(low, x), max(high, x))


def row_width(widths):
    """Inner width of a row of devices whose Activs are widths wide."""
    return MARGIN + sum(widths) + DEVICE_GAP * (len(widths) - 1) + MARGIN


def split_rows(devices, widths, limit):
    """Devices in rows whose inner width stays within limit, widest first into the first row with room.

    widths maps each device's name to its Activ width. Each row keeps the devices in their given
    order; a device too wide for limit stands alone in a row.
    """
    rows = []
    for device in sorted(devices, key=lambda d: -widths[d.name]):
        for row in rows:
            if row_width([widths[d.name] for d in row] + [widths[device.name]]) <= limit + 1e-6:
                row.append(device)
                break
        else:
            rows.append([device])
    order = {device.name: index for index, device in enumerate(devices)}
    return [sorted(row, key=lambda d: order[d.name]) for row in rows]


def draw(layout, name, devices, well, ring, outside):
    """The isolated p-well with its devices in one row (draw_rows)."""
    return draw_rows(layout, name, [devices], well, outside, ring=ring)


def draw_rows(layout, name, rows, body, outside, ring=None, columns=None):
    """Devices in rows, one well for all, the first row at the bottom, gates up and strips down.

    nmos stand in an isolated p-well: a p-well tie ring on body inside an NWell ring tied to
    ring, with nBuLay under both. pmos stand in an NWell filled inside a well tie ring on body.
    A tie across the block under every row but the first joins the ring's sides.

    In each row a device turns the strip that shares a net with its left neighbour to the left,
    or the one that shares a net with its right neighbour to the right. Every strip runs down to
    a Metal2 level of its net below the row, and every gate up to a level of its net above it;
    body strips also reach the tie under their row. Nets in outside leave through Metal3 pads for
    a Via3, the ring's net through a stack on the top of the ring; every other net is labelled
    on a level. columns, a Columns, holds the exit columns already taken in the cell, in this
    block's x, and the block adds its own, so that no two nets rise on Metal4 in one column.
    """
    kinds = {kit.MODELS.get(device.model) for devices in rows for device in devices}
    if kinds == {"nmos"}:
        if ring is None:
            raise WellError("an isolated p-well needs the net of its NWell ring")
    elif kinds == {"pmos"}:
        if ring is not None:
            raise WellError(f"an NWell of pmos has no ring net, {ring} given")
    else:
        raise WellError(f"one well holds nmos or pmos, found {sorted(str(kind) for kind in kinds)}")
    kind = kinds.pop()
    for devices in rows:
        if not devices:
            raise WellError("an empty row")
        for device in devices:
            if device.body != body:
                raise WellError(f"{device.name}: only {kind} with the body on {body} go in the well")
            if device.ng != 1:
                raise WellError(f"{device.name}: ng={device.ng}; the well row draws one finger")
    columns = Columns() if columns is None else columns
    cell = layout.create_cell(name)

    widths = [[kit.activ_box(kit.device_cell(layout, d.model, d.w, d.l, d.ng)).width() for d in devices]
              for devices in rows]
    right = max(row_width(found) for found in widths)
    exits, wires = [], {}
    rungs = []
    base = 0.0
    for index, devices in enumerate(rows):
        if index:
            rungs.append(base)
            base += kit.TAP_WIDTH
        top = _row(cell, devices, base, right, body, outside, columns, exits, wires)
        base = top

    inner = db.DBox(0.0, 0.0, right, base)
    if kind == "nmos":
        ptap = kit.guard_ring(cell, "ptap", inner)
        for y in rungs:
            _rung(cell, "ptap", right, y)
        ntap_inner = ptap.enlarged(RING_TAP, RING_TAP)
        ntap = kit.guard_ring(cell, "ntap", ntap_inner, well_ring=True)
        well_ring = db.DPolygon(ptap.enlarged(WELL_OUTER, WELL_OUTER))
        hole = ptap.enlarged(WELL_INNER, WELL_INNER)
        well_ring.insert_hole([db.DPoint(hole.left, hole.bottom), db.DPoint(hole.left, hole.top),
                               db.DPoint(hole.right, hole.top), db.DPoint(hole.right, hole.bottom)])
        cell.shapes(kit.layer(cell, kit.NWELL)).insert(well_ring)
        nbulay = ptap.enlarged(NBULAY, NBULAY)
        kit.rect(cell, kit.NBULAY, nbulay.left, nbulay.bottom, nbulay.right, nbulay.top)

        # ring net: a stack from the tie's Metal1 up to Metal3 on the top of the ring
        ring_y = (ntap.top + ntap_inner.top) / 2
        taken = columns.blocked(ring)
        ring_x = free_column((ntap.left + ntap.right) / 2, taken, ntap.left + 0.5, ntap.right - 0.5)
        kit.stack(cell, ring_x, ring_y, 1, 3)
        kit.area_pad(cell, 3, ring_x, ring_y)
        exits.insert(0, Exit(ring, ring_x, ring_y))
        columns[ring_x] = ring
        outline = ptap.enlarged(WELL_OUTER, WELL_OUTER)
    else:
        ntap = kit.guard_ring(cell, "ntap", inner)
        for y in rungs:
            _rung(cell, "ntap", right, y)
        outline = ntap.enlarged(kit.NWELL_OVER_TAP, kit.NWELL_OVER_TAP)
    return WellBlock(cell, exits, wires, outline)


def _row(cell, devices, base, right, body, outside, columns, exits, wires):
    """One row of the block from base up; returns the top of its inner box."""
    layout = cell.layout()

    # devices: strips to nets, then x spans of each net below the row
    placed = []
    x = MARGIN
    for device in devices:
        probe = kit.device_cell(layout, device.model, device.w, device.l, device.ng)
        placed.append((device, x))
        x += kit.activ_box(probe).width() + DEVICE_GAP

    turned = set()
    for index, device in enumerate(devices):
        before = set(devices[index - 1].nets[:3]) if index else set()
        after = set(devices[index + 1].nets[:3]) if index + 1 < len(devices) else set()

        def score(left, right):
            return (left in before) + (right in after)

        if score(device.drain, device.source) > score(device.source, device.drain):
            turned.add(device.name)

    def strip_nets(device):
        return [device.drain, device.source] if device.name in turned else [device.source, device.drain]

    probes = {}
    strips = []
    for device, left in placed:
        probe = kit.device_cell(layout, device.model, device.w, device.l, device.ng)
        activ = kit.activ_box(probe)
        xs = sorted(b.center().x - activ.left + left for b in kit.boxes(probe, kit.METAL1))
        probes[device.name] = xs
        for x_strip, net in zip(xs, strip_nets(device)):
            strips.append((net, x_strip))
    spans = {}
    for net, x_strip in strips:
        _stretch(spans, net, x_strip)

    # a net on a gate and on a strip climbs between its two levels in a column of its own
    gate_x = {device.name: sum(probes[device.name]) / len(probes[device.name]) for device, _ in placed}
    climbs = {}
    taken = []
    for device, _ in placed:
        net = device.gate
        if net in spans and net not in climbs:
            target = [x_strip for n, x_strip in strips if n == net]
            middle = (gate_x[device.name] + sum(target) / len(target)) / 2
            blocked = taken + (columns.blocked(net) if net in outside else [])
            climbs[net] = free_column(middle, blocked, 0.0, right)
            taken.append(climbs[net])
            _stretch(spans, net, climbs[net])

    # exits of outside nets on their strip level, in columns clear of the climbs; a column that
    # the net already rises in from a row below is taken again where it lies within the net's span
    exits_x = {}
    for net in outside:
        if net in climbs:
            exits_x[net] = climbs[net]
        elif net in spans:
            low, high = spans[net]
            exits_x[net] = _exit_column(net, (low + high) / 2, (low, high), taken, columns, right)
            taken.append(exits_x[net])
            _stretch(spans, net, exits_x[net])

    level_of = _assign(spans)
    count = max(level_of.values()) + 1 if level_of else 0
    levels = {f"strip{k}": base + FIRST_LEVEL + (count - 1 - k) * LEVEL_PITCH for k in range(count)}
    bottom = base + FIRST_LEVEL + (count - 1) * LEVEL_PITCH + STRIP_CLEARANCE

    mos = {}
    for device, left in placed:
        mos[device.name] = kit.Mos(cell, device.model, device.w, device.l, device.ng, x=left, y=bottom)
        mos[device.name].strap_gates()

    # gate levels: each gate's contact, the climbs' tops and the exits of nets found on gates alone
    gate_spans = {}
    for device, _ in placed:
        _stretch(gate_spans, device.gate, kit.snap(mos[device.name].gate_bar.center().x))
    for net, x_climb in climbs.items():
        _stretch(gate_spans, net, x_climb)
    for net in outside:
        if net in gate_spans and net not in spans:
            low, high = gate_spans[net]
            exits_x[net] = _exit_column(net, (low + high) / 2, (low, high), taken, columns, right)
            taken.append(exits_x[net])
            _stretch(gate_spans, net, exits_x[net])
    gate_of = _assign(gate_spans)
    tallest = max(kit.um(device.w) for device in devices)
    first_gate = kit.snap_up(bottom + tallest + kit.GATE_BAR[1] + GATE_CLEARANCE)
    gate_levels = {net: "gate" if k == 0 else f"gate{k}" for net, k in gate_of.items()}
    for net, k in gate_of.items():
        levels[gate_levels[net]] = first_gate + k * LEVEL_PITCH
    top = first_gate + max(gate_of.values()) * LEVEL_PITCH + MARGIN
    tracks = Tracks(cell, levels)

    tap_y = base - kit.TAP_WIDTH / 2
    for device, _ in placed:
        m = mos[device.name]
        for index, net in enumerate(strip_nets(device)):
            level = f"strip{level_of[net]}"
            if net == body:
                tracks.tie(m, index, level, net, tap_y)
            else:
                tracks.strip(m, index, level, net)
        tracks.gate(m, gate_levels[device.gate], device.gate, x=kit.snap(m.gate_bar.center().x))
    for net, x_climb in climbs.items():
        tracks.riser(net, x_climb, [f"strip{level_of[net]}", gate_levels[net]])
    for net, x_exit in exits_x.items():
        columns[x_exit] = net
        if net in climbs:
            exits.append(Exit(net, x_exit, levels[gate_levels[net]]))
            continue
        level = f"strip{level_of[net]}" if net in level_of else gate_levels[net]
        y = levels[level]
        tracks.reach(level, net, x_exit)
        tracks.keep_out(net, x_exit, y - kit.AREA_PAD[1] / 2, y + kit.AREA_PAD[1] / 2)
        kit.via2(cell, x_exit, y)
        kit.area_pad(cell, 3, x_exit, y)
        exits.append(Exit(net, x_exit, y))
    segments = tracks.draw()
    for (level, net), box in segments.items():
        if net not in outside and net not in wires:
            wires[net] = box
    return top


def _rung(cell, kind, right, y):
    """A tie across the block from y up, joined to the ring's sides."""
    top = y + kit.TAP_WIDTH
    kit.tap(cell, kind, RUNG_INSET, y, right - RUNG_INSET, top)
    kit.rect(cell, kit.ACTIV, 0.0, y, right, top)
    inset = (kit.TAP_WIDTH - kit.TAP_METAL) / 2
    kit.rect(cell, kit.METAL1, -kit.TAP_WIDTH / 2, y + inset, right + kit.TAP_WIDTH / 2, top - inset)
    if kind == "ptap":
        kit.rect(cell, kit.PSD, 0.0, y - kit.PSD_OVER_TAP, right, top + kit.PSD_OVER_TAP)


def _exit_column(net, x, span, taken, columns, right):
    """A free column for the net's exit near x, the net's own column from another row where one lies in span.

    Where the net leaves elsewhere in the cell and none of those columns lies in span, the exit
    stands at the end of span nearest to their mean.
    """
    blocked = taken + columns.blocked(net)
    mine = [c for c, owner in columns.items() if owner == net]
    own = [c for c in mine if span[0] - 1e-6 <= c <= span[1] + 1e-6
           and all(abs(c - t) > PITCH - 1e-6 for t in blocked)]
    if own:
        return min(own, key=lambda c: (abs(c - x), c))
    if mine:
        x = min(max(sum(mine) / len(mine), span[0]), span[1])
    return free_column(x, blocked, 0.0, right)


def free_column(x, taken, low, high):
    """The column nearest x, within low..high, at least one pitch from every column taken."""
    best = None
    k = 0
    while column(k) <= high + 1e-6:
        c = column(k)
        if c >= low - 1e-6 and all(abs(c - t) > PITCH - 1e-6 for t in taken):
            if best is None or abs(c - x) < abs(best - x):
                best = c
        k += 1
    if best is None:
        raise RouteError(f"no free column between {low:.2f} and {high:.2f} um")
    return best
