import math
import re
from dataclasses import dataclass, fields
from fractions import Fraction

import klayout.db as db

from jinzu.layout import caps

ROLE_KEY = 1
UNIT_TEXT = re.compile(r"jinzu cap=(?:(dummy)|(C1|C2\.\d+|C3|CF) bank=(\w+))")
METAL5 = (67, 0)

# conductors from poly up, joined layer to layer; those below Metal5 may carry only the plate's own net
STACK = [("GatPoly", (5, 0)), ("Cont", (6, 0)), ("Metal1", (8, 0)), ("Via1", (19, 0)), ("Metal2", (10, 0)),
         ("Via2", (29, 0)), ("Metal3", (30, 0)), ("Via3", (49, 0)), ("Metal4", (50, 0)), ("Via4", (66, 0)),
         ("Metal5", (67, 0)), ("TopVia1", (125, 0)), ("TopMetal1", (126, 0)), ("TopVia2", (133, 0)),
         ("TopMetal2", (134, 0))]
BELOW = [name for name, _ in STACK[:STACK.index(("Metal5", METAL5))]]
# no device may sit below a plate
DEVICES = [("Activ", (1, 0)), ("NWell", (31, 0)), ("nBuLay", (32, 0))]


class ArrayError(Exception):
    pass


@dataclass
class ArraySpec:
    cell: str
    name: str
    banks: tuple
    moment_max: float
    schematic: str
    nets: caps.Nets

    @property
    def label(self):
        return f"{self.cell}/{self.name}"

    @property
    def array_cell(self):
        return f"{self.cell}__caps_{self.name}"


@dataclass
class Unit:
    capacitor: str
    bank: str
    box: object
    plate: object
    where: str

    @property
    def x2(self):
        return self.box.left + self.box.right

    @property
    def y2(self):
        return self.box.bottom + self.box.top


def array_from(entry, where, schematics, error):
    def value(key, kind):
        if key not in entry:
            raise error(f"{where}: '{key}' is missing")
        found = entry[key]
        if not isinstance(found, kind) or isinstance(found, bool):
            raise error(f"{where}: '{key}' = {found!r} is not a {getattr(kind, '__name__', 'number')}")
        return found

    cell, name = value("cell", str), value("name", str)
    where = f"{where} ({cell}/{name})"
    banks = value("banks", list)
    if not banks or not all(isinstance(bank, str) and re.fullmatch(r"\w+", bank) for bank in banks) \
            or len(set(banks)) != len(banks):
        raise error(f"{where}: banks = {banks!r} must be distinct names such as \"A\"")
    moment_max = value("moment_max", (int, float))
    if not moment_max > 0 or not math.isfinite(moment_max):
        raise error(f"{where}: moment_max = {moment_max} must be a positive number of um")
    names = entry.get("nets", {})
    known = {item.name for item in fields(caps.Nets)}
    if not isinstance(names, dict) or set(names) - known or not all(isinstance(v, str) and v for v in names.values()):
        raise error(f"{where}: nets must map some of {', '.join(sorted(known))} to net names")
    return ArraySpec(cell, name, tuple(banks), float(moment_max), schematics.format(cell=cell), caps.Nets(**names))


def units_of(layout, cell):
    plate_layer = layout.find_layer(*METAL5)
    units, others = [], 0
    for instance in cell.each_inst():
        raw = instance.property(ROLE_KEY)
        origin = instance.trans.disp
        where = f"instance of {instance.cell.name} at {um(origin.x * layout.dbu)},{um(origin.y * layout.dbu)} um"
        if raw is None:
            others += 1
            continue
        match = UNIT_TEXT.fullmatch(raw.strip()) if isinstance(raw, str) else None
        if not match:
            raise ArrayError(f"property {ROLE_KEY} {raw!r} on {where} is not 'jinzu cap=dummy' "
                             f"or 'jinzu cap=<capacitor> bank=<bank>'")
        if instance.cell.bbox().empty():
            raise ArrayError(f"{where} has an empty unit cell")
        capacitor = "dummy" if match.group(1) else match.group(2)
        plate = instance.cell.bbox_per_layer(plate_layer) if plate_layer is not None else db.Box()
        for trans in instance.cell_inst.each_cplx_trans():
            units.append(Unit(capacitor, match.group(3), instance.cell.bbox().transformed(trans),
                              None if plate.empty() else plate.transformed(trans), where))
    return units, others


def um(value):
    text = f"{float(value):.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


# items of one array

def check_array(report, layout, top, spec):
    label = spec.label
    cell = layout.cell(spec.array_cell)
    if cell is None:
        report.add(label, "instance", False, f"cell {spec.array_cell} not found in the layout; array not checked")
        return
    placed = cell.cell_index() in top.called_cells()
    report.add(label, "instance", placed, f"{spec.array_cell} is {'' if placed else 'not '}instanced under {top.name}")

    try:
        units, others = units_of(layout, cell)
    except ArrayError as error:
        report.add(label, "units", False, f"{error}; array not checked further")
        return
    active = [unit for unit in units if unit.capacitor != "dummy"]
    if not active:
        report.add(label, "units", False, "no active unit; array not checked further")
        return

    check_counts(report, spec, units, others)
    grid = check_grid(report, label, units, layout.dbu)
    check_centroid(report, spec, active, layout.dbu)
    if grid is not None:
        check_ring(report, label, units, grid, layout.dbu)
    check_under(report, label, layout, top, cell, active)


def check_counts(report, spec, units, others):
    label = spec.label
    try:
        wanted, _, _ = caps.schematic_counts(spec.schematic, spec.cell, spec.banks, spec.nets)
    except caps.CapError as error:
        report.add(label, "counts", False, f"schematic: {error}")
        return
    found = {bank: {} for bank in spec.banks}
    strangers = sorted({unit.bank for unit in units if unit.capacitor != "dummy" and unit.bank not in found})
    for unit in units:
        if unit.capacitor != "dummy" and unit.bank in found:
            found[unit.bank][unit.capacitor] = found[unit.bank].get(unit.capacitor, 0) + 1
    differ = []
    for bank in spec.banks:
        for capacitor in sorted(set(wanted[bank]) | set(found[bank]), key=caps.NAMES.index):
            have, want = found[bank].get(capacitor, 0), wanted[bank].get(capacitor, 0)
            if have != want:
                differ.append(f"{capacitor} of bank {bank}: {have} drawn, {want} in the schematic")
    if strangers:
        differ.append(f"units of banks {', '.join(strangers)}, which the entry does not list")
    dummies = sum(unit.capacitor == "dummy" for unit in units)
    total = sum(sum(counts.values()) for counts in found.values())
    text = f"{total} units as in {spec.schematic} and {dummies} dummies" if not differ else "; ".join(differ)
    if others:
        text += f"; {others} instances without a role ignored"
    report.add(label, "counts", not differ, text)


def check_grid(report, label, units, dbu):
    """(x0, y0, pitch_x, pitch_y) in doubled dbu when every unit is the same size on one grid, else None."""
    sizes = {(unit.box.width(), unit.box.height()) for unit in units}
    if len(sizes) != 1:
        report.add(label, "grid", False, f"units differ in size: {len(sizes)} sizes")
        return None
    pitches = []
    for axis in ("x2", "y2"):
        values = sorted({getattr(unit, axis) for unit in units})
        steps = [b - a for a, b in zip(values, values[1:])]
        pitch = min(steps) if steps else 0
        size = 2 * (units[0].box.width() if axis == "x2" else units[0].box.height())
        if steps and pitch < size:
            report.add(label, "grid", False, f"unit centres in {axis[0]} come {um(pitch * dbu / 2)} um apart, closer "
                                             f"than a unit's {um(size * dbu / 2)} um, so they are not on one grid")
            return None
        if steps and any(step % pitch for step in steps):
            report.add(label, "grid", False, f"unit centres in {axis[0]} are not on one pitch "
                                             f"(steps {' '.join(um(step * dbu / 2) for step in sorted(set(steps)))} um)")
            return None
        pitches.append((values[0], pitch))
    (x0, px), (y0, py) = pitches
    report.add(label, "grid", True, f"{len(units)} units on a {um(px * dbu / 2)} by {um(py * dbu / 2)} um grid")
    return x0, y0, px, py


def check_centroid(report, spec, active, dbu):
    """Largest first moment of a capacitor's units about the centroid of all active units."""
    reference = (Fraction(sum(unit.x2 for unit in active), 2 * len(active)),
                 Fraction(sum(unit.y2 for unit in active), 2 * len(active)))
    groups = {}
    for unit in active:
        groups.setdefault((unit.bank, unit.capacitor), []).append(unit)
    moments = []
    for (bank, capacitor), members in groups.items():
        dx = Fraction(sum(unit.x2 for unit in members), 2) - len(members) * reference[0]
        dy = Fraction(sum(unit.y2 for unit in members), 2) - len(members) * reference[1]
        moment = math.hypot(dx, dy) * dbu
        moments.append((moment, f"{capacitor} of bank {bank}", moment / len(members)))
    moment, which, offset = max(moments, key=lambda entry: (entry[0], entry[1]))
    report.moments.append((moment, spec.label, which))
    passed = moment <= spec.moment_max
    report.add(spec.label, "centroid", passed,
               f"largest moment {um(round(moment, 4))} um, {which} with its centroid {um(round(offset, 4))} um "
               f"from the common centroid (limit {um(spec.moment_max)} um)")


def check_ring(report, label, units, grid, dbu):
    x0, y0, px, py = grid
    taken = {((unit.x2 - x0) // px if px else 0, (unit.y2 - y0) // py if py else 0): unit for unit in units}
    holes = []
    for (i, j), unit in sorted(taken.items()):
        if unit.capacitor == "dummy":
            continue
        for di in (-1, 0, 1):
            for dj in (-1, 0, 1):
                if (i + di, j + dj) not in taken:
                    holes.append((i + di, j + dj))
    holes = sorted(set(holes), key=lambda slot: (slot[1], slot[0]))
    if holes:
        i, j = holes[0]
        report.add(label, "ring", False,
                   f"{len(holes)} slots next to active units hold no unit (first at "
                   f"{um((x0 + i * px) * dbu / 2)},{um((y0 + j * py) * dbu / 2)} um)")
        return
    dummies = sum(unit.capacitor == "dummy" for unit in units)
    report.add(label, "ring", True, f"every active unit has a unit on all eight sides; {dummies} dummies")


def placements(layout, top, cell):
    """Transformations of every instance of cell into the top cell's coordinates."""
    found = []
    walk = db.RecursiveInstanceIterator(layout, top)
    walk.targets = [cell.cell_index()]
    while not walk.at_end():
        if walk.inst_cell().cell_index() == cell.cell_index():
            found.append(walk.trans() * walk.current_inst_element().specific_cplx_trans())
        walk.next()
    return found


def netlist(layout, top):
    """Nets of a flat copy of the top cell, joined through the metal stack above the poly.

    The copy is returned with them; the device regions read it for as long as they are used.
    """
    flat = db.Layout()
    flat.dbu = layout.dbu
    flat_top = flat.create_cell(top.name)
    flat_top.copy_tree(top)
    flat_top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))
    regions = {name: l2n.make_layer(flat.layer(*spec), name) for name, spec in STACK}
    names = [name for name, _ in STACK]
    for lower, upper in zip(names, names[1:]):
        l2n.connect(regions[lower])
        l2n.connect(regions[lower], regions[upper])
    l2n.connect(regions[names[-1]])
    l2n.extract_netlist()
    devices = {name: db.Region(flat_top.begin_shapes_rec(flat.layer(*spec))) for name, spec in DEVICES}
    return flat, l2n, regions, devices


def check_under(report, label, layout, top, cell, active):
    """No shape of another net on a layer below the Metal5 plate of a C3 or CF unit."""
    plates = [unit for unit in active if unit.capacitor in ("C3", "CF")]
    if not plates:
        report.add(label, "under", False, "no C3 or CF unit found")
        return
    found = placements(layout, top, cell)
    if not found:
        report.add(label, "under", False, f"{cell.name} is not placed in {top.name}, so no plate was checked")
        return
    flat, l2n, regions, devices = netlist(layout, top)
    bad, own, checked = [], {}, 0
    for trans in found:
        for unit in plates:
            checked += 1
            name = f"{unit.capacitor} of bank {unit.bank} ({unit.where})"
            if unit.plate is None:
                bad.append(f"{name} has no Metal5 plate")
                continue
            box = unit.plate.transformed(trans)
            net = l2n.probe_net(regions["Metal5"], db.DPoint(box.center().x * layout.dbu, box.center().y * layout.dbu))
            area = db.Region(box)
            problem = next((f"{layer} below the plate" for layer, region in devices.items()
                            if not (region & area).is_empty()), None)
            for layer in BELOW:
                if problem:
                    break
                inside = regions[layer] & area
                if inside.is_empty():
                    continue
                if net is not None:
                    key = (net.cluster_id, layer)
                    if key not in own:
                        own[key] = l2n.shapes_of_net(net, regions[layer], True)
                    inside -= own[key]
                if not inside.is_empty():
                    problem = f"another net on {layer}"
            if problem:
                bad.append(f"{name}: {problem}")
    if bad:
        report.add(label, "under", False, f"{len(bad)} of {checked} C3 and CF plates have foreign shapes below "
                                          f"(first: {bad[0]})")
    else:
        report.add(label, "under", True, f"only their own nets below the {checked} C3 and CF plates")
