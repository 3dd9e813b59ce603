import math
import re
from dataclasses import dataclass

import klayout.db as db

from jinzu.layout import kit
from jinzu.layout.gates import PITCH, column

# rule values of the kit's deck for the upper metals and the MIM, in um
METAL5_SPACE = 0.21
MIM_SPACE = 0.60
TOPMETAL1_WIDTH = 1.64
TOPMETAL1_SPACE = 1.64
TOPVIA1 = 0.42
TOPVIA1_METAL5 = 0.10
TOPVIA1_TOPMETAL1 = 0.42

# a plate pad sits this far below the lowest plates
PAD_GAP = 0.25
ROW_SPACE = 0.22
DROP_COLUMN = 6
SECOND_COLUMN = 2

NAMES = re.compile(r"XC(?P<kind>2|1|3|F)(?P<bank>[A-Z])(?P<bit>\d*)_(?P<index>\d+)$")


class CapError(ValueError):
    pass


@dataclass
class Bank:
    """One bank's capacitors: plates lists (net, units) of the C2 bits from the least and then C1."""

    letter: str
    summing: str
    node_f: str
    plate_f: str
    plates: list
    c3: int
    cf: int


@dataclass
class CapRequest:
    model: str
    w: str
    l: str
    banks: list
    rows: int = 8


@dataclass
class CapArray:
    """The array cell, its Metal4 terminals by net (each box ends on the bottom edge) and its extent."""

    cell: db.Cell
    terminals: dict
    box: db.DBox


def request_from_schematic(capacitors, rows=8):
    """Banks of the adder from its capacitor instances, named XC2<bank><bit>_<n>, XC1<bank>_<n>,
    XC3<bank>_<n> and XCF<bank>_<n>, with the nets each role must share."""
    if not capacitors:
        raise CapError("the schematic holds no capacitor")
    groups = {}
    units = set()
    for cap in capacitors.values():
        match = NAMES.match(cap.name)
        if match is None:
            raise CapError(f"{cap.name}: not a capacitor of a bank (XC2<bank><bit>_n, XC1, XC3 or XCF<bank>_n)")
        kind, bank, bit = match["kind"], match["bank"], match["bit"]
        if (kind == "2") != bool(bit):
            raise CapError(f"{cap.name}: only C2 units carry a bit number")
        groups.setdefault(bank, {}).setdefault((kind, int(bit) if bit else 0), []).append(cap)
        units.add((cap.model, kit.um(cap.w), kit.um(cap.l)))
    if len(units) != 1:
        raise CapError(f"the capacitors are not all one unit: {sorted(units)}")
    model, w, l = units.pop()

    banks = []
    for letter in sorted(groups):
        found = groups[letter]
        for kind in ("1", "3", "F"):
            if (kind, 0) not in found:
                raise CapError(f"bank {letter} has no C{kind} units")
        bits = sorted(bit for kind, bit in found if kind == "2")
        if not bits:
            raise CapError(f"bank {letter} has no C2 units")

        def nets(kind, bit=0):
            caps = found[(kind, bit)]
            pairs = {(c.plus, c.minus) for c in caps}
            if len(pairs) != 1:
                raise CapError(f"bank {letter}: the C{kind} units do not share their nets: {sorted(pairs)}")
            return pairs.pop()

        node_f, summing = nets("3")
        node_f_cf, plate_f = nets("F")
        if node_f_cf != node_f:
            raise CapError(f"bank {letter}: CF's top plate {node_f_cf} is not C3's top plate {node_f}")
        plates = []
        for kind, bit in [("2", b) for b in bits] + [("1", 0)]:
            top, bottom = nets(kind, bit)
            if top != summing:
                raise CapError(f"bank {letter}: C{kind}{bit if kind == '2' else ''}'s top plate {top} "
                               f"is not the summing node {summing}")
            plates.append((bottom, len(found[(kind, bit)])))
        everything = [summing, node_f, plate_f] + [net for net, _ in plates]
        if len(set(everything)) != len(everything):
            raise CapError(f"bank {letter}: one net plays two roles among {everything}")
        banks.append(Bank(letter, summing, node_f, plate_f, plates, len(found[("3", 0)]), len(found[("F", 0)])))
    return CapRequest(model, f"{w:g}u", f"{l:g}u", banks, rows)


@dataclass
class _Unit:
    column: int
    row: int
    top: str
    bottom: str
    block: str


def _shape(probe, spec):
    found = kit.boxes(probe, spec)
    if len(found) != 1:
        raise CapError(f"the {probe.name} PCell drew {len(found)} shapes on {spec}")
    return found[0]


def pitches(layout, request):
    """Columns of the grid that one unit takes, and the unit's pitch across and up, in um."""
    probe = kit.capacitor_cell(layout, request.model, request.w, request.l)
    mim, plate, top = _shape(probe, kit.MIM), _shape(probe, kit.METAL5), _shape(probe, kit.TOPMETAL1)
    span = max(plate.width() + METAL5_SPACE, top.width() + TOPMETAL1_SPACE, mim.width() + MIM_SPACE)
    unit_columns = math.ceil(span / PITCH - 1e-6)
    pitch_y = kit.snap_up(max(plate.height() + ROW_SPACE, top.height() + TOPMETAL1_SPACE, mim.height() + MIM_SPACE))
    return unit_columns, unit_columns * PITCH, pitch_y


def extent(layout, request):
    """Width and height of the grid in um, pads under the bottom row included."""
    _, pitch_x, pitch_y = pitches(layout, request)
    probe = kit.capacitor_cell(layout, request.model, request.w, request.l)
    plate = _shape(probe, kit.METAL5)
    columns = sum(sum(columns_of(bank, request.rows)) for bank in request.banks)
    pads = PAD_GAP + 2 * (TOPVIA1 / 2 + TOPVIA1_METAL5) + TOPVIA1_TOPMETAL1
    return columns * pitch_x, (request.rows - 1) * pitch_y + plate.height() + pads


def columns_of(bank, rows):
    """Unit columns of a bank's three blocks: C2 and C1 together, C3, CF."""
    return (math.ceil(sum(n for _, n in bank.plates) / rows), math.ceil(bank.c3 / rows), math.ceil(bank.cf / rows))


def place_grid(layout, request, name):
    """A plain grid of unit capacitors, banks side by side, the second one mirrored.

    Each bank runs half of its C2 and C1 columns, C3, CF and the other half, each block filled
    column by column from the bottom, so that node F's plates face only the summing node's. C2 and C1 bottom plates reach their nets over Metal4 lines under
    their own units; C3's and CF's bottom plates are joined on Metal5 into one sheet each, and
    nothing else runs under them. Top plates are joined over TopMetal1 up each column and along the
    bottom row. Every net leaves on Metal4 at the bottom edge, on the column grid of the cell.
    """
    rows = request.rows
    if rows < 1:
        raise CapError(f"{rows} rows")
    cell = layout.create_cell(name)
    probe = kit.capacitor_cell(layout, request.model, request.w, request.l)
    mim, plate, top = _shape(probe, kit.MIM), _shape(probe, kit.METAL5), _shape(probe, kit.TOPMETAL1)
    unit_columns, pitch_x, pitch_y = pitches(layout, request)
    plate_left = kit.snap_down((pitch_x - plate.width()) / 2)
    lines = [k for k in range(unit_columns)
             if column(k) - kit.VIA_PAD / 2 >= plate_left + 0.01 and column(k) + kit.VIA_PAD / 2 <= plate_left + plate.width() - 0.01]
    if DROP_COLUMN not in lines or SECOND_COLUMN not in lines:
        raise CapError(f"a {request.w} by {request.l} unit leaves no room for the drop columns")

    # units and their grid places
    units = []
    first = 0
    layout_columns = []
    for index, bank in enumerate(request.banks):
        counts = columns_of(bank, rows)
        left = math.ceil(counts[0] / 2)
        order = ([("c21", k) for k in range(left)] + [("c3", k) for k in range(counts[1])]
                 + [("cf", k) for k in range(counts[2])] + [("c21", k) for k in range(left, counts[0])])
        if index % 2:
            order = order[::-1]
        places = {key: first + k for k, key in enumerate(order)}
        layout_columns.append(places)
        first += len(order)

        fill = [(net, bank.summing) for net, n in bank.plates for _ in range(n)]
        for block, content in (("c21", fill), ("c3", [(bank.summing, bank.node_f)] * bank.c3),
                               ("cf", [(bank.plate_f, bank.node_f)] * bank.cf)):
            for k, (bottom, top_net) in enumerate(content):
                units.append(_Unit(places[(block, k // rows)], k % rows, top_net, bottom, block))
    total_columns = first

    grid = {(u.column, u.row): u for u in units}

    def plate_box(u):
        x = u.column * pitch_x + plate_left
        y = u.row * pitch_y
        return db.DBox(x, y, x + plate.width(), y + plate.height())

    def top_box(u):
        box = plate_box(u)
        return db.DBox(box.left + top.left - plate.left, box.bottom + top.bottom - plate.bottom,
                       box.left + top.right - plate.left, box.bottom + top.top - plate.bottom)

    # unit PCells
    placed = {}
    for u in units:
        box = plate_box(u)
        trans = db.DTrans(box.left - plate.left, box.bottom - plate.bottom)
        cell.insert(db.DCellInstArray(probe.cell_index(), trans))
        placed[(u.column, u.row)] = u

    # pads under the bottom row: TopVia1 and Via4 drops of top plates, Metal5 tabs of the sheets
    pad_half = TOPVIA1 / 2 + TOPVIA1_METAL5
    pad_y = kit.snap_down(-PAD_GAP - pad_half)
    tab_bottom = pad_y - TOPVIA1 / 2 - TOPVIA1_TOPMETAL1
    edge = kit.snap_down(tab_bottom - 0.10)
    terminals = {}

    def terminal(net, x, y_top):
        box = kit.rect(cell, kit.METAL4, x - kit.TRACK / 2, edge, x + kit.TRACK / 2, y_top)
        terminals.setdefault(net, []).append(box)

    def drop(u, k):
        """Top plate down to Metal4: TopMetal1 tab, TopVia1, Metal5 pad, Via4."""
        x = u.column * pitch_x + column(k)
        plate_top = top_box(u)
        kit.rect(cell, kit.TOPMETAL1, x - TOPMETAL1_WIDTH / 2, tab_bottom, x + TOPMETAL1_WIDTH / 2, plate_top.bottom + 0.5)
        kit.rect(cell, kit.TOPVIA1, x - TOPVIA1 / 2, pad_y - TOPVIA1 / 2, x + TOPVIA1 / 2, pad_y + TOPVIA1 / 2)
        kit.rect(cell, kit.METAL5, x - pad_half, pad_y - pad_half, x + pad_half, pad_y + pad_half)
        kit.via4(cell, x, pad_y)
        terminal(u.top, x, pad_y + kit.VIA_PAD / 2)

    def tab(u, k):
        """A sheet's Metal5 down to a Via4 under the bottom row."""
        x = u.column * pitch_x + column(k)
        kit.rect(cell, kit.METAL5, x - pad_half, pad_y - pad_half, x + pad_half, plate_box(u).bottom + 0.1)
        kit.via4(cell, x, pad_y)
        terminal(u.bottom, x, pad_y + kit.VIA_PAD / 2)

    for index, bank in enumerate(request.banks):
        places = layout_columns[index]
        counts = columns_of(bank, rows)
        left = math.ceil(counts[0] / 2)
        parts = [sorted(places[("c21", k)] for k in range(left)),
                 sorted(places[("c21", k)] for k in range(left, counts[0]))]
        c21 = sorted(parts[0] + parts[1])
        c3 = sorted(places[("c3", k)] for k in range(counts[1]))
        cf = sorted(places[("cf", k)] for k in range(counts[2]))
        drops = [places[("c21", left - 1)]] + ([places[("c21", left)]] if counts[0] > left else [])
        c3_near_c21 = places[("c3", 0)]
        c3_near_cf = places[("c3", counts[1] - 1)]
        cf_near_c21 = places[("cf", counts[2] - 1)]

        # bottom plates of C2 and C1: one Metal4 line per net and column, a Via4 pair at each unit
        reserved = {c: {DROP_COLUMN} for c in drops}
        for c in c21:
            present = []
            for r in range(rows):
                u = grid.get((c, r))
                if u is not None and u.bottom not in present:
                    present.append(u.bottom)
            free = [k for k in lines if k not in reserved.get(c, set())]
            if len(present) > len(free):
                raise CapError(f"column {c} holds {len(present)} plate nets, more than its {len(free)} lines")
            for net, k in zip(present, free):
                x = c * pitch_x + column(k)
                mine = [grid[(c, r)] for r in range(rows) if (c, r) in grid and grid[(c, r)].bottom == net]
                highest = max(plate_box(u).center().y for u in mine)
                terminal(net, x, highest + 1.0 + kit.VIA_PAD / 2)
                for u in mine:
                    centre = plate_box(u).center().y
                    for dy in (-1.0, 1.0):
                        kit.via4(cell, x, centre + dy)

        # sheets of C3 and CF on Metal5: bridges between neighbours of one bottom net
        for c in c3 + cf:
            for r in range(rows):
                u = grid.get((c, r))
                if u is None:
                    continue
                box = plate_box(u)
                right = grid.get((c + 1, r))
                if right is not None and right.bottom == u.bottom and right.block in ("c3", "cf"):
                    other = plate_box(right)
                    kit.rect(cell, kit.METAL5, box.right - 0.1, box.bottom, other.left + 0.1, box.top)
                above = grid.get((c, r + 1))
                if above is not None and above.bottom == u.bottom:
                    other = plate_box(above)
                    kit.rect(cell, kit.METAL5, box.left, box.top - 0.1, box.right, other.bottom + 0.1)

        # top plates: straps up each column and along the bottom row of each block
        for block in [part for part in parts if part] + [c3 + cf]:
            for c in block:
                for r in range(rows - 1):
                    u, above = grid.get((c, r)), grid.get((c, r + 1))
                    if u is None or above is None:
                        continue
                    a, b = top_box(u), top_box(above)
                    x = a.center().x
                    kit.rect(cell, kit.TOPMETAL1, x - TOPMETAL1_WIDTH / 2, a.top - 0.1, x + TOPMETAL1_WIDTH / 2, b.bottom + 0.1)
            for c, d in zip(sorted(block), sorted(block)[1:]):
                u, v = grid.get((c, 0)), grid.get((d, 0))
                if u is None or v is None or u.top != v.top:
                    raise CapError(f"bank {bank.letter}: the bottom row is not whole between columns {c} and {d}")
                a, b = top_box(u), top_box(v)
                y = a.center().y
                kit.rect(cell, kit.TOPMETAL1, a.right - 0.1, y - TOPMETAL1_WIDTH / 2, b.left + 0.1, y + TOPMETAL1_WIDTH / 2)

        # every net down to Metal4 under the bottom row
        for c in drops:
            drop(grid[(c, 0)], DROP_COLUMN)
        drop(grid[(c3_near_cf, 0)], DROP_COLUMN)
        tab(grid[(c3_near_c21, 0)], SECOND_COLUMN if c3_near_c21 == c3_near_cf else DROP_COLUMN)
        tab(grid[(cf_near_c21, 0)], DROP_COLUMN)

    width = total_columns * pitch_x
    height = (rows - 1) * pitch_y + plate.height()
    box = db.DBox(0.0, edge, width, height)
    return CapArray(cell, terminals, box)
