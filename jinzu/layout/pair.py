from dataclasses import dataclass, field

import klayout.db as db

from jinzu import tomlfile
from jinzu.layout import kit, schematic

UNIT_GAP = 0.30
RING_GAP = 0.40
RING_CLEARANCE = 0.45
UPPER_FIRST = 0.90
LOWER_FIRST = 0.60
DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class PairError(ValueError):
    pass


@dataclass
class PairRequest:
    cell: str
    name: str
    device: str
    w: str
    l: str
    pattern: str = "ABBA"
    dummies: int = 2
    guard: bool = True
    gate_a: str = "GA"
    gate_b: str = "GB"
    drain_a: str = "DA"
    drain_b: str = "DB"
    source: str = "S"
    body: str = ""
    instances_a: list = field(default_factory=list)
    instances_b: list = field(default_factory=list)

    @property
    def cell_name(self):
        return f"{self.cell}__pair_{self.name}"

    @property
    def body_net(self):
        return self.body or self.source

    @property
    def kind(self):
        return DEVICES[self.device]

    def units(self):
        side = ["dummy"] * (self.dummies // 2)
        return side + list(self.pattern) + side

    def check(self):
        if self.device not in DEVICES:
            raise PairError(f"device {self.device!r} is not one of {', '.join(DEVICES)}")
        for key in ("w", "l"):
            try:
                value = kit.um(getattr(self, key))
            except ValueError:
                raise PairError(f"{key} {getattr(self, key)!r} is not a size such as 4u") from None
            if value <= 0:
                raise PairError(f"{key} {getattr(self, key)!r} is not positive")
        if not self.pattern or set(self.pattern) - {"A", "B"}:
            raise PairError(f"pattern {self.pattern!r} must be made of the letters A and B")
        if "A" not in self.pattern or "B" not in self.pattern:
            raise PairError(f"pattern {self.pattern!r} must hold both A and B")
        if not isinstance(self.dummies, int) or isinstance(self.dummies, bool) or self.dummies < 0:
            raise PairError(f"dummies {self.dummies!r} must be a whole number of units")
        if self.dummies % 2:
            raise PairError(f"dummies {self.dummies} is odd; the count is split equally between both ends")
        for letter, names in (("A", self.instances_a), ("B", self.instances_b)):
            if names and len(names) != self.pattern.count(letter):
                raise PairError(f"pattern {self.pattern!r} has {self.pattern.count(letter)} {letter} units "
                                f"but {letter} lists {len(names)} instances")
        nets = [self.gate_a, self.gate_b, self.drain_a, self.drain_b, self.source]
        if not all(nets):
            raise PairError("every net of the pair must be named")
        if not self.cell or not self.name:
            raise PairError("the pair needs a cell and a name")
        return self


def request_from_spec(path, cell, name):
    spec = tomlfile.load(path, PairError)
    pairs = spec.get("pair")
    if not isinstance(pairs, list):
        raise PairError(f"{path}: no [[pair]] list")
    found = [p for p in pairs if p.get("cell") == cell and p.get("name") == name]
    if len(found) != 1:
        raise PairError(f"{path}: {len(found)} [[pair]] entries with cell {cell!r} and name {name!r}")
    entry = found[0]
    try:
        a, b = entry["a"], entry["b"]
        if "w" in entry or "l" in entry:
            w, l = entry["w"], entry["l"]
        else:
            w, l = unit_size(spec.get("schematics", "design/{cell}.spice").format(cell=cell), cell, name,
                             list(a.get("instances", [])) + list(b.get("instances", [])))
        return PairRequest(
            cell=cell, name=name, device=entry["device"], w=w, l=l,
            pattern=entry.get("pattern", "ABBA"), dummies=entry.get("dummies", 2),
            guard=entry.get("guard", True),
            gate_a=a["gate"], gate_b=b["gate"], drain_a=a["drain"], drain_b=b["drain"],
            source=entry["source"], body=entry.get("body", ""),
            instances_a=list(a.get("instances", [])), instances_b=list(b.get("instances", [])),
        ).check()
    except KeyError as error:
        raise PairError(f"{path}: pair {cell}/{name} has no {error.args[0]}") from None


def unit_size(path, cell, name, instances):
    """w and l of a pair's unit as the schematic draws it; every unit must be the same."""
    if not instances:
        raise PairError(f"pair {cell}/{name} names no instances, so its size can't be read from {path}")
    try:
        _, devices = schematic.read(path, cell)
    except schematic.SchematicError as error:
        raise PairError(str(error)) from None
    sizes = set()
    for instance in instances:
        if instance not in devices:
            raise PairError(f"pair {cell}/{name}: {instance} is not in {path}")
        device = devices[instance]
        sizes.add((f"{kit.um(device.w):g}u", f"{kit.um(device.l):g}u", device.ng))
    if len(sizes) != 1:
        raise PairError(f"pair {cell}/{name}: the units differ in {path}: {sorted(sizes)}")
    w, l, ng = sizes.pop()
    if ng != 1:
        raise PairError(f"pair {cell}/{name}: a unit has ng={ng} in {path}; a unit is one finger")
    return w, l


@dataclass
class Pair:
    request: PairRequest
    cell: object
    units: list
    terminals: dict
    ring: object
    pitch: float
    risers: list


def _ordered(names):
    seen = []
    for name in names:
        if name not in seen:
            seen.append(name)
    return seen


def place_pair(layout, request):
    """Draw the pair in its own cell of layout and return it with its terminal rails."""
    request.check()
    cell = layout.create_cell(request.cell_name)
    roles = request.units()
    w, l = kit.um(request.w), kit.um(request.l)

    # units in one row
    units = []
    x = 0.0
    pitch = None
    for role in roles:
        unit = kit.Mos(cell, request.kind, w, l, 1, x=x, y=0.0, role=role)
        if pitch is None:
            pitch = kit.snap(unit.activ.width() + UNIT_GAP)
        units.append((role, unit))
        x += pitch
    first, last = units[0][1], units[-1][1]
    height = first.activ.height()

    # rail plan
    upper = _ordered([request.gate_a, request.gate_b])
    lower = [n for n in _ordered([request.drain_a, request.drain_b]) if n != request.source] + [request.source]
    upper_y = {net: kit.snap(height + UPPER_FIRST + k * kit.TRACK_PITCH) for k, net in enumerate(upper)}
    lower_y = {net: kit.snap(-LOWER_FIRST - k * kit.TRACK_PITCH) for k, net in enumerate(lower)}

    inner = db.DBox(first.activ.left - RING_GAP, min(lower_y.values()) - RING_CLEARANCE,
                    last.activ.right + RING_GAP, max(upper_y.values()) + RING_CLEARANCE)
    if request.guard:
        outer = kit.guard_ring(cell, "ptap" if request.kind == "nmos" else "ntap", inner)
        left, right = outer.left - kit.NWELL_OVER_TAP, outer.right + kit.NWELL_OVER_TAP
    else:
        outer = None
        left, right = inner.left, inner.right

    # rails to both edges
    terminals = {}
    for net, y in list(upper_y.items()) + list(lower_y.items()):
        terminals.setdefault(net, []).append(kit.track(cell, left, right, y))

    # gates, drains and sources
    nets = {"A": (request.gate_a, request.drain_a), "B": (request.gate_b, request.drain_b)}
    source_y = lower_y[request.source]
    for role, unit in units:
        if role == "dummy":
            span = (unit.strips[0].left, unit.strips[-1].right)
            bar = unit.strap_gates(metal_span=span)
            for strip in (unit.strips[0], unit.strips[-1]):
                kit.rect(cell, kit.METAL1, strip.left, strip.top, strip.right, bar.bottom + 0.05)
            unit.strip_to(0, source_y)
            unit.strip_to(1, source_y)
            continue
        gate, drain = nets[role]
        unit.strap_gates()
        unit.gate_to(unit.gates[0].center().x, upper_y[gate])
        unit.strip_to(0, source_y)
        unit.strip_to(1, lower_y[drain])

    # nets on both sides of the row are joined by Metal3 over the gaps nearest the middle
    gaps = [units[j][1].activ.right + UNIT_GAP / 2 for j in range(len(units) - 1)]
    middle = (len(gaps) - 1) // 2
    order = sorted(range(len(gaps)), key=lambda j: (abs(j - middle), j))
    joined = [net for net in upper if net in lower_y]
    if len(joined) > len(order):
        raise PairError("too few gaps between units to join the rails")
    risers = []
    for net, j in zip(joined, order):
        x = kit.snap(gaps[j])
        risers.append((net, x, lower_y[net], upper_y[net]))
        kit.riser(cell, x, lower_y[net] - kit.VIA_PAD / 2, upper_y[net] + kit.VIA_PAD / 2)
        kit.via2(cell, x, lower_y[net])
        kit.via2(cell, x, upper_y[net])

    # body
    if request.guard:
        ring_x = (outer.left + kit.TAP_WIDTH / 2, outer.right - kit.TAP_WIDTH / 2)
        if request.body_net == request.source:
            for x in ring_x:
                kit.via1(cell, x, source_y)
        else:
            y = outer.bottom + kit.TAP_WIDTH / 2
            terminals.setdefault(request.body_net, []).append(kit.track(cell, left, right, y))
            for x in ring_x:
                kit.via1(cell, x, y)
    elif request.kind == "pmos":
        grown = db.DBox(first.activ.left, first.activ.bottom, last.activ.right, last.activ.top)
        grown = grown.enlarged(kit.NWELL_OVER_PACTIV, kit.NWELL_OVER_PACTIV)
        kit.rect(cell, kit.NWELL, grown.left, grown.bottom, grown.right, grown.top)

    return Pair(request=request, cell=cell, units=units, terminals=terminals, ring=outer, pitch=pitch, risers=risers)


def label_terminals(pair, cell=None, trans=None):
    """Pin labels on each net's first rail, at its left end."""
    cell = cell or pair.cell
    trans = trans or db.DTrans()
    for net, rails in pair.terminals.items():
        rail = rails[0].transformed(trans)
        kit.pin(cell, db.DBox(rail.left, rail.bottom, rail.left + 0.6, rail.top), net)
