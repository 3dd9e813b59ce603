import math
from collections import Counter
from dataclasses import dataclass

import klayout.db as db

from jinzu.layout import caps, kit
from jinzu.layout.caps import CapError, METAL4, METAL5, TOPMETAL1, TOPMETAL2
from jinzu.layout.gates import PITCH, column

# rule values of the kit's deck, in um: Metal5 wider than 10 um over a run of more than 10 um keeps 0.60 um (Mn.f)
WIDE_PLATE = 10.0
WIDE_PLATE_SPACE = 0.60

# drawing conventions of the columns
TAB = 2.00
DROP = 2.10
OFFSET = 2.50
VIA_INSET = 0.30
# terminals of one unit stand this many columns apart, since a stack's Metal4 pad is 0.40 um wide
TERMINAL_GAP = 2
SHIFT = 1


@dataclass
class Terminal:
    """The Metal4 end of a net under the array, where a stub from the bus ends."""

    net: str
    x: float
    y: float


@dataclass
class Plan:
    stacks: list
    pcell: db.Cell
    mim: db.DBox
    metal5: db.DBox
    plate: db.DBox
    pitch: float

    @property
    def width(self):
        return (len(self.stacks) - 1) * self.pitch + self.metal5.width()


@dataclass
class CapColumns:
    cell: db.Cell
    plan: Plan
    terminals: list
    bbox: db.DBox


def arrange(capacitors, rows):
    """Columns of units, bottom up, each on one bottom plate net and at most two top plate nets.

    Units of one bottom net fill columns of rows units in their given order, with the units of the
    commonest top net first; the units of a second top net stand above them.
    """
    if rows < 1:
        raise CapError(f"{rows} rows")
    if not capacitors:
        raise CapError("no capacitor to draw")
    sizes = {(c.model, kit.um(c.w), kit.um(c.l)) for c in capacitors}
    if len(sizes) != 1:
        raise CapError(f"the capacitors are not all one unit: {sorted(sizes)}")
    groups = {}
    for capacitor in capacitors:
        groups.setdefault(capacitor.minus, []).append(capacitor)
    stacks = []
    for units in groups.values():
        counts = Counter(c.plus for c in units)
        first = {}
        for index, unit in enumerate(units):
            first.setdefault(unit.plus, index)
        order = sorted(units, key=lambda c: (-counts[c.plus], first[c.plus]))
        for start in range(0, len(order), rows):
            stack = order[start:start + rows]
            tops = list(dict.fromkeys(c.plus for c in stack))
            if len(tops) > 2:
                raise CapError(f"{', '.join(c.name for c in stack)}: one column on {stack[0].minus} takes two top "
                               f"plate nets at most, found {', '.join(tops)}")
            stacks.append(stack)
    return stacks


def plan(layout, capacitors, rows):
    stacks = arrange(capacitors, rows)
    unit = stacks[0][0]
    pcell, mim, metal5, plate = caps.unit_shapes(layout, unit.model, unit.w, unit.l)
    space = WIDE_PLATE_SPACE if max(metal5.width(), metal5.height()) > WIDE_PLATE else caps.WIDE_SPACE
    pitch = math.ceil(100 * max(metal5.width() + space, plate.width() + caps.TM1_SPACE, mim.width() + caps.MIM_SPACE,
                                metal5.height() + space, plate.height() + caps.TM1_SPACE) - 1e-6) / 100
    return Plan(stacks, pcell, mim, metal5, plate, pitch)


def pick(target, avoid, used, net):
    """The column centre nearest target, within SHIFT columns of it, clear of the columns used
    and preferably of those that avoid gives to other nets."""
    k0 = round(target / PITCH - 0.5)
    choices = [k0 + d for d in range(-SHIFT, SHIFT + 1)]
    free = [k for k in choices if all(abs(k - u) >= TERMINAL_GAP for u in used)]
    if not free:
        raise CapError(f"{net}: no column near x={target:.2f} um keeps {TERMINAL_GAP} columns from the others")
    clear = [k for k in free if avoid.get(column(k), net) == net]
    k = min(clear or free, key=lambda k: (abs(column(k) - target), k))
    return k


def draw(layout, name, found, left, avoid=None):
    """The columns of found in a cell of their own, the first column's Metal5 at x = left, the
    first row's MIM centred on y = 0. Terminals stand on column centres; avoid maps columns that
    other nets rise in from below to those nets."""
    avoid = avoid or {}
    cell = layout.create_cell(name)
    middle = found.mim.center()
    terminals = []
    for j, stack in enumerate(found.stacks):
        cx = left - found.metal5.left + middle.x + j * found.pitch
        units = []
        for i, capacitor in enumerate(stack):
            trans = db.DTrans(kit.snap(cx - middle.x), kit.snap(i * found.pitch - middle.y))
            cell.insert(db.DCellInstArray(found.pcell.cell_index(), trans))
            units.append((capacitor, found.metal5.transformed(trans), found.plate.transformed(trans)))

        # plates of one net joined up the column
        for (lower, metal5, plate), (upper, metal5_up, plate_up) in zip(units, units[1:]):
            kit.rect(cell, METAL5, metal5.left, metal5.top, metal5.right, metal5_up.bottom)
            if lower.plus == upper.plus:
                kit.rect(cell, TOPMETAL1, plate.left, plate.top, plate.right, plate_up.bottom)

        # first run's top plate down a TopMetal1 tab, the second run's on TopMetal2, the bottom plates through a Via4
        _, metal5, plate = units[0]
        y = metal5.bottom - DROP
        used = []
        xa = column(pick(cx - OFFSET, avoid, used, stack[0].plus))
        used.append(round(xa / PITCH - 0.5))
        kit.rect(cell, TOPMETAL1, xa - TAB / 2, y, xa + TAB / 2, plate.bottom + TAB / 2)
        caps.plate_stack(cell, xa, y, METAL4, TOPMETAL1)
        terminals.append(Terminal(stack[0].plus, xa, y))
        second = [index for index, (capacitor, _, _) in enumerate(units) if capacitor.plus != stack[0].plus]
        if second:
            xb = column(pick(cx + OFFSET, avoid, used, stack[second[0]].plus))
            used.append(round(xb / PITCH - 0.5))
            _, _, plate_up = units[second[0]]
            top_y = plate_up.center().y
            caps.plate_stack(cell, xb, top_y, TOPMETAL1, TOPMETAL2)
            kit.rect(cell, TOPMETAL2, xb - TAB / 2, y, xb + TAB / 2, top_y)
            caps.plate_stack(cell, xb, y, METAL4, TOPMETAL2)
            terminals.append(Terminal(stack[second[0]].plus, xb, y))
        xc = column(pick(cx, avoid, used, stack[0].minus))
        yc = metal5.bottom + VIA_INSET
        kit.via4(cell, xc, yc)
        terminals.append(Terminal(stack[0].minus, xc, yc))
    return CapColumns(cell, found, terminals, cell.dbbox())
