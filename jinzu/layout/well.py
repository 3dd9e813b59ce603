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


def draw(layout, name, devices, well, ring, outside):
    """The isolated p-well with its devices in one row, gates up and strips down.

    devices are kit transistors in row order, all nmos with their body on the well net. Each
    turns the strip that shares a net with its left neighbour to the left, or the one that shares
    a net with its right neighbour to the right. Every strip runs down to a Metal2 level of its
    net, and every gate up to one level above; the well net's strips also reach the p-well tie.
    Nets in outside leave through Metal3 pads for a Via3, the ring's net through a stack on the
    top of the ring. Every other net is labelled on its level.
    """
    for device in devices:
        if kit.MODELS.get(device.model) != "nmos" or device.body != well:
            raise WellError(f"{device.name}: only nmos with the body on {well} go in the well")
        if device.ng != 1:
            raise WellError(f"{device.name}: ng={device.ng}; the well row draws one finger")
    cell = layout.create_cell(name)

    # devices: strips to nets, then x spans of each net below the row and on the gate level
    placed = []
    x = MARGIN
    for device in devices:
        probe = kit.device_cell(layout, device.model, device.w, device.l, device.ng)
        width = kit.activ_box(probe).width()
        placed.append((device, x))
        x += width + DEVICE_GAP
    right = x - DEVICE_GAP + MARGIN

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
        low, high = spans.get(net, (x_strip, x_strip))
        spans[net] = (min(low, x_strip), max(high, x_strip))

    # a net on a gate and on a strip climbs between its two levels in a column of its own
    gate_x = {device.name: sum(probes[device.name]) / len(probes[device.name]) for device, _ in placed}
    climbs = {}
    taken = []
    for device, _ in placed:
        net = device.gate
        if net in spans and net not in climbs:
            target = [x_strip for n, x_strip in strips if n == net]
            middle = (gate_x[device.name] + sum(target) / len(target)) / 2
            climbs[net] = _free_column(middle, taken, 0.0, right)
            taken.append(climbs[net])
            low, high = spans[net]
            spans[net] = (min(low, climbs[net]), max(high, climbs[net]))

    # exits of outside nets on their strip level, in columns clear of the climbs
    exits_x = {}
    for net in outside:
        if net in climbs:
            exits_x[net] = climbs[net]
        elif net in spans:
            low, high = spans[net]
            exits_x[net] = _free_column((low + high) / 2, taken, 0.0, right)
            taken.append(exits_x[net])
            spans[net] = (min(low, exits_x[net]), max(high, exits_x[net]))

    level_of = _assign(spans)
    count = max(level_of.values()) + 1 if level_of else 0
    levels = {f"strip{k}": FIRST_LEVEL + (count - 1 - k) * LEVEL_PITCH for k in range(count)}
    bottom = FIRST_LEVEL + (count - 1) * LEVEL_PITCH + STRIP_CLEARANCE
    tallest = max(kit.um(device.w) for device in devices)
    levels["gate"] = kit.snap_up(bottom + tallest + kit.GATE_BAR[1] + GATE_CLEARANCE)
    inner = db.DBox(0.0, 0.0, right, levels["gate"] + MARGIN)
    tracks = Tracks(cell, levels)

    mos = {}
    for device, left in placed:
        mos[device.name] = kit.Mos(cell, device.model, device.w, device.l, device.ng, x=left, y=bottom)
    tap_y = -kit.TAP_WIDTH / 2
    for device, _ in placed:
        m = mos[device.name]
        m.strap_gates()
        for index, net in enumerate(strip_nets(device)):
            level = f"strip{level_of[net]}"
            if net == well:
                tracks.tie(m, index, level, net, tap_y)
            else:
                tracks.strip(m, index, level, net)
        tracks.gate(m, "gate", device.gate, x=kit.snap(m.gate_bar.center().x))
    for net, x_climb in climbs.items():
        tracks.riser(net, x_climb, [f"strip{level_of[net]}", "gate"])
    for net, x_exit in exits_x.items():
        if net in climbs:
            continue
        y = levels[f"strip{level_of[net]}"]
        tracks.reach(f"strip{level_of[net]}", net, x_exit)
        tracks.keep_out(net, x_exit, y - kit.AREA_PAD[1] / 2, y + kit.AREA_PAD[1] / 2)
        kit.via2(cell, x_exit, y)
        kit.area_pad(cell, 3, x_exit, y)
    segments = tracks.draw()

    # p-well tie, NWell ring with its tie, nBuLay under both
    ptap = kit.guard_ring(cell, "ptap", inner)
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
    ring_x = _free_column((ntap.left + ntap.right) / 2, list(exits_x.values()), ntap.left + 0.5, ntap.right - 0.5)
    kit.stack(cell, ring_x, ring_y, 1, 3)
    kit.area_pad(cell, 3, ring_x, ring_y)

    exits = [Exit(ring, ring_x, ring_y)]
    for net, x_exit in exits_x.items():
        exits.append(Exit(net, x_exit, levels["gate"] if net in climbs else levels[f"strip{level_of[net]}"]))
    wires = {}
    for (level, net), box in segments.items():
        if net not in outside and net not in wires:
            wires[net] = box
    outline = ptap.enlarged(WELL_OUTER, WELL_OUTER)
    return WellBlock(cell, exits, wires, outline)


def _free_column(x, taken, low, high):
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
