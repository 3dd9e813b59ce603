import re
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from jinzu import placement_caps, tomlfile

ROLE_KEY = 1
ROLE_TEXT = re.compile(r"jinzu role=(A|B|dummy)")
ACTIV = (1, 0)
FAILED = "placement check failed"
PASSED = "placement check passed"


class SpecError(Exception):
    pass


class LayoutError(Exception):
    pass


@dataclass
class Pair:
    cell: str
    name: str
    device: str
    pattern: str
    dummies: int
    guard: bool

    @property
    def label(self):
        return f"{self.cell}/{self.name}"

    @property
    def pair_cell(self):
        return f"{self.cell}__pair_{self.name}"


@dataclass
class Item:
    label: str
    topic: str
    passed: bool
    text: str

    def line(self):
        return f"{'PASS' if self.passed else 'FAIL'} {self.label} {self.topic}: {self.text}"


@dataclass
class Unit:
    role: str
    box: object
    where: str

    @property
    def x2(self):
        return self.box.left + self.box.right

    @property
    def y2(self):
        return self.box.bottom + self.box.top


@dataclass
class Report:
    items: list = field(default_factory=list)
    pairs: int = 0
    arrays: int = 0
    offsets: list = field(default_factory=list)
    moments: list = field(default_factory=list)

    def add(self, label, topic, passed, text):
        self.items.append(Item(label, topic, passed, text))

    @property
    def passed(self):
        return bool(self.items) and all(item.passed for item in self.items)

    def lines(self):
        lines = [item.line() for item in self.items]
        figures = []
        if self.offsets:
            offset, label, axis = max(self.offsets, key=lambda entry: entry[0])
            figures.append(f"largest centroid offset {um(offset)} um" + (f" ({label}, {axis})" if offset else ""))
        elif self.pairs or not self.arrays:
            figures.append("no centroid measured")
        if self.moments:
            moment, label, which = max(self.moments, key=lambda entry: entry[0])
            figures.append(f"largest moment {um(round(moment, 4))} um ({label}, {which})")
        largest = "; ".join(figures)
        parts = [count(self.pairs, "pair")] if self.pairs or not self.arrays else []
        if self.arrays:
            parts.append(count(self.arrays, "capacitor array"))
        checked = " and ".join(parts)
        failed = [f"{item.label} {item.topic}" for item in self.items if not item.passed]
        if self.passed:
            lines.append(f"{PASSED}: {count(len(self.items), 'item')} on {checked}, {largest}")
        elif not self.items:
            lines.append(f"{FAILED}: nothing was checked")
        else:
            lines.append(f"{FAILED}: {len(failed)} of {len(self.items)} items failed "
                         f"({', '.join(failed)}); {largest}")
        return lines


def count(number, word):
    return f"{number} {word}{'' if number == 1 else 's'}"


def um(value):
    text = f"{float(value):.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


# spec

def read_spec(path):
    """[[pair]] and [[caps]] entries of the placement file, pairs first."""
    path = Path(path)
    data = tomlfile.load(path, SpecError)
    schematics = data.get("schematics", "design/{cell}.spice")
    if not isinstance(schematics, str):
        raise SpecError(f"{path}: 'schematics' = {schematics!r} is not a path template")

    found = []
    for key, read in (("pair", pair_from),
                      ("caps", lambda entry, where: placement_caps.array_from(entry, where, schematics, SpecError))):
        entries = data.get(key, [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise SpecError(f"{path}: '{key}' must be an array of tables ([[{key}]])")
        for number, entry in enumerate(entries, 1):
            found.append(read(entry, f"{path} [[{key}]] entry {number}"))
    if not found:
        raise SpecError(f"{path} has no [[pair]] or [[caps]] entry")

    seen = set()
    for entry in found:
        key = (type(entry), entry.label)
        if key in seen:
            raise SpecError(f"{path}: {'pair' if isinstance(entry, Pair) else 'array'} {entry.label} is listed twice")
        seen.add(key)
    return found


def pair_from(entry, where):
    def value(key, kind):
        if key not in entry:
            raise SpecError(f"{where}: '{key}' is missing")
        found = entry[key]
        # bool is a subclass of int, so a dummy count of true must be refused explicitly
        if not isinstance(found, kind) or (kind is int and isinstance(found, bool)):
            raise SpecError(f"{where}: '{key}' = {found!r} is not a {kind.__name__}")
        return found

    pair = Pair(value("cell", str), value("name", str), value("device", str),
                value("pattern", str), value("dummies", int), value("guard", bool))
    where = f"{where} ({pair.label})"
    if not re.fullmatch(r"[AB]+", pair.pattern) or "A" not in pair.pattern or "B" not in pair.pattern:
        raise SpecError(f"{where}: pattern '{pair.pattern}' must be made of A and B and hold both")
    if pair.dummies < 0 or pair.dummies % 2:
        raise SpecError(f"{where}: dummies = {pair.dummies} cannot be split equally between both ends")
    return pair


# layout

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} not found")
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.properties_enabled = True
    try:
        layout.read(str(path), options)
    except Exception as error:
        raise LayoutError(f"{path} cannot be read: {error}") from error
    return layout


def units_of(layout, cell):
    units = []
    others = 0
    for instance in cell.each_inst():
        child = instance.cell
        raw = instance.property(ROLE_KEY)
        origin = instance.trans.disp
        where = f"instance of {child.name} at {um(origin.x * layout.dbu)},{um(origin.y * layout.dbu)} um"
        if raw is None:
            others += 1
            continue
        match = ROLE_TEXT.fullmatch(raw.strip()) if isinstance(raw, str) else None
        if not match:
            raise LayoutError(f"property {ROLE_KEY} {raw!r} on {where} is not 'jinzu role=A', "
                              f"'jinzu role=B' or 'jinzu role=dummy'")
        if child.bbox().empty():
            raise LayoutError(f"{where} has an empty unit cell")
        for trans in instance.cell_inst.each_cplx_trans():
            units.append(Unit(match.group(1), child.bbox().transformed(trans), where))
    return units, others


# items of one pair

def check_pair(report, layout, top, pair):
    label = pair.label
    dbu = layout.dbu

    cell = layout.cell(pair.pair_cell)
    if cell is None:
        report.add(label, "instance", False, f"cell {pair.pair_cell} not found in the layout; pair not checked")
        return
    placed = cell.cell_index() in top.called_cells()
    report.add(label, "instance", placed,
               f"{pair.pair_cell} is {'' if placed else 'not '}instanced under {top.name}")

    try:
        units, others = units_of(layout, cell)
    except LayoutError as error:
        report.add(label, "units", False, f"{error}; pair not checked further")
        return

    counts = {role: sum(unit.role == role for unit in units) for role in ("A", "B", "dummy")}
    wanted = {"A": pair.pattern.count("A"), "B": pair.pattern.count("B"), "dummy": pair.dummies}
    found_text = ", ".join(f"{counts[role]} {role}" for role in counts)
    wanted_text = ", ".join(f"{wanted[role]} {role}" for role in wanted)
    text = f"{found_text} (spec {wanted_text})"
    if others:
        text += f"; {others} instances without a role ignored"
    report.add(label, "counts", counts == wanted, text)

    row = sorted(units, key=lambda unit: (unit.x2, unit.y2))
    check_order(report, label, pair, row)
    check_centroid(report, label, row, dbu)
    check_dummies(report, label, pair, row)
    check_row(report, label, row, dbu)
    check_pitch(report, label, row, dbu)
    if pair.guard:
        check_guard(report, label, layout, cell, row)


def check_order(report, label, pair, row):
    order = "".join(unit.role for unit in row if unit.role != "dummy")
    report.add(label, "order", order == pair.pattern,
               f"active units left to right {order or 'none'} (spec {pair.pattern})")


def check_centroid(report, label, row, dbu):
    a_units = [unit for unit in row if unit.role == "A"]
    b_units = [unit for unit in row if unit.role == "B"]
    if not a_units or not b_units:
        report.add(label, "centroid", False, "no centroid: the pair needs at least one A and one B unit")
        return

    def centroid(units, attribute):
        return Fraction(sum(getattr(unit, attribute) for unit in units), 2 * len(units))

    # offsets are kept as exact fractions of a database unit; equal means exactly equal
    dx = centroid(a_units, "x2") - centroid(b_units, "x2")
    dy = centroid(a_units, "y2") - centroid(b_units, "y2")
    report.offsets.append((abs(dx) * Fraction(dbu), label, "x"))
    report.offsets.append((abs(dy) * Fraction(dbu), label, "y"))
    report.add(label, "centroid", dx == 0 and dy == 0,
               f"A-B offset x {um(dx * Fraction(dbu))} um, y {um(dy * Fraction(dbu))} um "
               f"({um(dx)} and {um(dy)} dbu)")


def check_dummies(report, label, pair, row):
    roles = [unit.role for unit in row]
    total = roles.count("dummy")
    left = next((index for index, role in enumerate(roles) if role != "dummy"), len(roles))
    right = next((index for index, role in enumerate(reversed(roles)) if role != "dummy"), len(roles))
    if left == len(roles):
        right = 0
    between = total - left - right
    half = pair.dummies // 2
    report.add(label, "dummies", left == half and right == half and between == 0,
               f"{left} at the left end, {right} at the right end, {between} between active units "
               f"(spec {half} at each end)")


def check_row(report, label, row, dbu):
    if not row:
        report.add(label, "row", False, "no unit found")
        return
    heights = [unit.y2 for unit in row]
    spread = Fraction(max(heights) - min(heights), 2)
    report.add(label, "row", spread == 0,
               f"unit centres spread {um(spread * Fraction(dbu))} um in y")


def check_pitch(report, label, row, dbu):
    if len(row) < 2:
        report.add(label, "pitch", False, f"{len(row)} unit found, no pitch to measure")
        return
    steps = [Fraction(right.x2 - left.x2, 2) for left, right in zip(row, row[1:])]
    low, high = min(steps), max(steps)
    if low == high and low > 0:
        report.add(label, "pitch", True, f"uniform pitch {um(low * Fraction(dbu))} um")
        return
    listed = " ".join(um(step * Fraction(dbu)) for step in steps)
    report.add(label, "pitch", False,
               f"pitch not uniform, {um(low * Fraction(dbu))} to {um(high * Fraction(dbu))} um "
               f"(steps {listed} um)")


def check_guard(report, label, layout, cell, row):
    index = layout.find_layer(*ACTIV)
    region = db.Region() if index is None else db.Region(cell.shapes(index))
    ring = list(region.merged().each())
    if len(ring) != 1:
        report.add(label, "guard", False,
                   f"Activ drawn in the pair cell merges to {len(ring)} polygons, a closed ring is one")
        return
    polygon = ring[0]
    if polygon.holes() == 0:
        report.add(label, "guard", False, "Activ ring is not closed (one polygon without a hole)")
        return

    holes = db.Region()
    for hole in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    outside = [unit for unit in row if not (db.Region(unit.box) - holes).is_empty()]
    if outside:
        report.add(label, "guard", False,
                   f"closed ring, but {len(outside)} units are not inside "
                   f"a hole (first: {outside[0].where})")
        return
    report.add(label, "guard", True,
               f"closed Activ ring ({count(polygon.holes(), 'hole')}) around all {len(row)} units")


# whole check

def check(spec_path, gds_dir, cells=None):
    report = Report()
    try:
        entries = read_spec(spec_path)
    except SpecError as error:
        report.add("spec", "read", False, str(error))
        return report

    listed = list(dict.fromkeys(entry.cell for entry in entries))
    for cell in cells or listed:
        chosen = [entry for entry in entries if entry.cell == cell]
        if not chosen:
            report.add(cell, "spec", False, f"no [[pair]] or [[caps]] entry for cell {cell} in {spec_path}")
            continue
        check_cell(report, Path(gds_dir) / f"{cell}.gds", cell, chosen)
    return report


def topic(entry):
    return "pair" if isinstance(entry, Pair) else "array"


def check_cell(report, path, cell, entries):
    try:
        layout = read_layout(path)
    except LayoutError as error:
        report.add(cell, "layout", False, str(error))
        for entry in entries:
            report.add(entry.label, topic(entry), False, "not checked, the layout cannot be read")
        return

    top = layout.cell(cell)
    if top is None or not top.is_top():
        state = "not found" if top is None else "not a top cell"
        report.add(cell, "layout", False, f"cell {cell} is {state} in {path}")
        for entry in entries:
            report.add(entry.label, topic(entry), False, f"not checked, top cell {cell} is {state}")
        return

    for entry in entries:
        if isinstance(entry, Pair):
            report.pairs += 1
            judge = check_pair
        else:
            report.arrays += 1
            judge = placement_caps.check_array
        try:
            judge(report, layout, top, entry)
        except Exception as error:
            report.add(entry.label, topic(entry), False, f"check stopped: {type(error).__name__}: {error}")
