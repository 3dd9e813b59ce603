import math
import re
from dataclasses import dataclass, field

import klayout.db as db

from jinzu.layout import kit, schematic

UNITS = {"cap_cmim": "cmim"}

MIM, METAL3, VIA3, METAL4, VIA4, METAL5 = kit.MIM, kit.METAL3, kit.VIA3, kit.METAL4, kit.VIA4, kit.METAL5
TOPVIA1, TOPMETAL1 = kit.TOPVIA1, kit.TOPMETAL1
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# rule values of the kit's deck, in um
WIDE_SPACE = 0.25
MIM_SPACE = 0.60
TM1_WIDTH = 1.64
TM1_SPACE = 1.64
TM2_WIDTH = 2.00
TM2_SPACE = 2.00
CUT = {VIA3: 0.19, VIA4: 0.19, TOPVIA1: 0.42, TOPVIA2: 0.90}

# drawing conventions of the array
SHIELD = 0.30
PLATE_LINK = 0.60
TRACK = 0.30
TRACK_PITCH = 0.60
BUS_GAP = 0.50
SUMMING_GAP = 3.00
TOP_PAD = 2.00
PAD = {METAL3: 0.40, METAL4: 0.40, METAL5: 0.80, TOPMETAL1: TOP_PAD, TOPMETAL2: TOP_PAD}
STACK = [METAL3, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2]
TERMINAL = 0.60
METAL_SPACE = 0.21
JOIN = 1.00
# Ring exits run on these lines under the ring row, inset from its edge that faces the array. They keep
# out of the row's middle, where the bottom ring row holds the ground stack.
RING_LINES = (0.60, 1.20, 1.80)

NAMES = ["C1"] + [f"C2.{bit}" for bit in range(16)] + ["C3", "CF"]


class CapError(ValueError):
    pass


class UnevenError(CapError):
    pass


@dataclass(frozen=True)
class Counts:
    """Units of one bank; c2 holds the units of each DAC bit, least significant bit first."""

    c1: int
    c2: tuple
    c3: int
    cf: int

    def capacitors(self):
        return ([("C1", self.c1)] + [(f"C2.{bit}", units) for bit, units in enumerate(self.c2)]
                + [("C3", self.c3), ("CF", self.cf)])

    def text(self):
        return f"{self.c1}:{'+'.join(str(n) for n in reversed(self.c2))}:{self.c3}:{self.cf}"


def group_of(capacitor):
    """Rows that hold a capacitor: S for C1 and the DAC bits, whose top plate is the summing node."""
    return capacitor if capacitor in ("C3", "CF") else "S"


def binary_bits(total):
    """Units of each bit, least significant first, of a DAC of 2^n - 1 units."""
    if total < 1 or total & (total + 1):
        raise CapError(f"C2 of {total} units cannot be split in binary bits; give 2^n - 1 units "
                       "or the bits, e.g. 8+4+2+1")
    return tuple(1 << bit for bit in range(total.bit_length()))


def parse_counts(text):
    """'16:15:32:32' or '16:8+4+2+1:32:32' (C2 most significant bit first) -> Counts."""
    parts = str(text).strip().split(":")
    if len(parts) != 4:
        raise CapError(f"counts {text!r} must be C1:C2:C3:CF, e.g. 16:15:32:32")

    def whole(word, what):
        if not re.fullmatch(r"\d+", word.strip()):
            raise CapError(f"{what} {word!r} in {text!r} is not a whole number of units")
        return int(word)

    c1, c3, cf = (whole(parts[k], name) for k, name in ((0, "C1"), (2, "C3"), (3, "CF")))
    if "+" in parts[1]:
        bits = tuple(reversed([whole(word, "a C2 bit") for word in parts[1].split("+")]))
    else:
        bits = binary_bits(whole(parts[1], "C2"))
    return check_counts(Counts(c1, bits, c3, cf))


def as_counts(counts):
    """Counts from Counts, from text such as 16:15:32:32, or from a mapping with c1, c2, c3 and cf."""
    if isinstance(counts, Counts):
        return check_counts(counts)
    if isinstance(counts, str):
        return parse_counts(counts)
    try:
        c1, c2, c3, cf = (counts[key] for key in ("c1", "c2", "c3", "cf"))
    except (KeyError, TypeError):
        raise CapError(f"counts {counts!r} need c1, c2, c3 and cf") from None
    bits = binary_bits(c2) if isinstance(c2, int) and not isinstance(c2, bool) else c2
    try:
        bits = tuple(bits)
    except TypeError:
        raise CapError(f"c2 {c2!r} is neither a number of units nor a list of bits") from None
    return check_counts(Counts(c1, bits, c3, cf))


def check_counts(counts):
    if not counts.c2:
        raise CapError("C2 needs at least one bit")
    for name, units in counts.capacitors():
        if not isinstance(units, int) or isinstance(units, bool) or units < 1:
            raise CapError(f"{name} has {units!r} units; every capacitor needs at least one")
    return counts


@dataclass(frozen=True)
class Nets:
    """Net names of the array; {bank} is the bank's letter and {bit} the DAC bit."""

    summing: str = "SUM{bank}"
    node_f: str = "F{bank}"
    shift: str = "P1{bank}"
    dac: str = "P2{bank}{bit}"
    feedback: str = "PF{bank}"
    ground: str = "VSS"

    def plates(self, capacitor, bank):
        """(top, bottom) net of a unit; the top plate is cap_cmim's PLUS."""
        if capacitor == "dummy":
            return self.ground, self.ground
        summing, node_f = self.summing.format(bank=bank), self.node_f.format(bank=bank)
        if capacitor == "C1":
            return summing, self.shift.format(bank=bank)
        if capacitor.startswith("C2."):
            return summing, self.dac.format(bank=bank, bit=capacitor[3:])
        if capacitor == "C3":
            return node_f, summing
        if capacitor == "CF":
            return node_f, self.feedback.format(bank=bank)
        raise CapError(f"unknown capacitor {capacitor}")

    def of_bank(self, counts, bank):
        """Every net of one bank, node F last."""
        bottoms = [self.plates(name, bank)[1] for name, _ in counts.capacitors()]
        summing = self.summing.format(bank=bank)
        ordered = [net for net in bottoms if net != summing]
        return list(dict.fromkeys(ordered)) + [summing, self.node_f.format(bank=bank)]


# placement plan, without the kit

@dataclass
class Row:
    bank: str
    group: str


@dataclass(frozen=True)
class Exit:
    """Where the bottom plates of a run of C3 or CF units leave: beside the row or through the ring next to it."""

    column: int
    row: int
    kind: str


@dataclass
class Plan:
    counts: Counts
    banks: tuple
    columns: int
    rows: list
    slots: dict = field(default_factory=dict)
    links: list = field(default_factory=list)
    bridges: list = field(default_factory=list)
    joins: list = field(default_factory=list)
    exits: list = field(default_factory=list)

    @property
    def dummies(self):
        return sum(1 for capacitor, _ in self.slots.values() if capacitor == "dummy")

    @property
    def spares(self):
        return sum(1 for (j, i), (capacitor, _) in self.slots.items()
                   if capacitor == "dummy" and 0 <= j < self.columns and 0 <= i < len(self.rows))

    def side(self, bank):
        return -1 if bank == self.banks[0] else 1

    def shared(self, i):
        """Columns where rows i and i + 1 both hold a unit, nearest the side of row i's bank first."""
        found = [j for j in range(self.columns)
                 if self.slots[(j, i)][0] != "dummy" and self.slots[(j, i + 1)][0] != "dummy"]
        return found if self.side(self.rows[i].bank) < 0 else found[::-1]

    def blocks(self, bank):
        """Runs of adjacent C3 and CF rows of one bank, bottom to top."""
        found, run = [], []
        for i, row in enumerate(self.rows + [Row(None, "S")]):
            if row.bank == bank and row.group != "S":
                run.append(i)
            elif run:
                found.append(run)
                run = []
        return found


def _interleave(pairs, capacitors):
    """Capacitor of each pair slot, spreading every capacitor evenly over the slots."""
    total = sum(count for _, count in capacitors)
    given = {name: 0 for name, _ in capacitors}
    order = []
    for step in range(total):
        name = max(capacitors, key=lambda item: (item[1] * (step + 1) / total - given[item[0]], item[1]))[0]
        given[name] += 1
        order.append(name)
    return list(zip(pairs, order))


def _pairs(columns, low, high, taken=()):
    """Point-symmetric slot pairs of two rows, centre columns first."""
    middle = (columns - 1) / 2
    found = [((j, low), (columns - 1 - j, high)) for j in range(columns) if (j, low) not in taken]
    return sorted(found, key=lambda pair: (abs(pair[0][0] - middle), pair[0][0]))


def _fill(plan, bank, pairs, capacitors, what):
    wanted = [(name, units // 2) for name, units in capacitors if units // 2]
    needed = sum(count for _, count in wanted)
    if needed > len(pairs):
        raise CapError(f"bank {bank} {what}: {needed} unit pairs do not fit {len(pairs)} slot pairs")
    # spares take the outermost pairs; the rest are dealt across the row from one end to the other
    used = sorted(pairs[:needed], key=lambda pair: (pair[0][1], pair[0][0]))
    for pair, name in _interleave(used, wanted):
        for slot in pair:
            plan.slots[slot] = (name, bank)
    for pair in pairs[needed:]:
        for slot in pair:
            plan.slots[slot] = ("dummy", None)


def _layout_rows(k3, kf, banks):
    first, second = banks
    upper = [Row(first, "CF")] * kf + [Row(first, "C3")] * k3 + [Row(first, "S"), Row(second, "S")]
    upper += [Row(second, "C3")] * k3 + [Row(second, "CF")] * kf
    return list(reversed(upper)) + upper


def make_plan(counts, banks=("A", "B")):
    """Slots of every unit: both banks' capacitors in point-symmetric pairs and a ring of dummies.

    Rows from the centre out: CF and C3 of the first bank, the C1 and C2 rows of the first and then
    the second bank, C3 and CF of the second bank, mirrored below the centre. With an odd C3 or CF
    count each bank has one C3 and one CF row in each half, and the narrowest array whose rows take
    both capacitors' units with small first moments is drawn.
    """
    counts = as_counts(counts)
    banks = tuple(banks)
    if len(banks) != 2 or len(set(banks)) != 2:
        raise CapError(f"banks {banks!r}: the array draws two banks, which share one centroid")

    summing = [(name, units) for name, units in counts.capacitors() if group_of(name) == "S"]
    odd = sorted((name for name, units in summing if units % 2), key=lambda name: dict(summing)[name])
    pairs_s = sum(units // 2 for _, units in summing)
    narrowest = max(pairs_s + len(odd), 2)

    if counts.c3 % 2 or counts.cf % 2:
        widest = max(narrowest, math.ceil(max(counts.c3, counts.cf) / 2)) + 2
        problem = None
        for columns in range(max(narrowest, math.ceil((counts.c3 + counts.cf) / 4)), widest + 1):
            try:
                return _plan_at(counts, banks, columns, 1, 1, summing, odd)
            except UnevenError as error:
                problem = error
        raise CapError(str(problem))

    best = None
    for columns in range(narrowest, pairs_s + len(odd) + max(counts.c3, counts.cf) + 2):
        k3 = math.ceil(counts.c3 / (2 * columns))
        kf = math.ceil(counts.cf / (2 * columns))
        rows = 4 * (1 + k3 + kf)
        score = (columns * rows, abs(columns - rows))
        if best is None or score < best[0]:
            best = (score, columns, k3, kf)
    _, columns, k3, kf = best
    return _plan_at(counts, banks, columns, k3, kf, summing, odd)


def _plan_at(counts, banks, columns, k3, kf, summing, odd):
    rows = _layout_rows(k3, kf, banks)
    plan = Plan(counts=counts, banks=banks, columns=columns, rows=rows)
    count = len(rows)
    centre = count // 2

    def row_pairs(bank, group):
        return [(i, count - 1 - i) for i in range(centre) if rows[i].bank == bank and rows[i].group == group]

    # an odd unit of the first bank sits next to the centre column of its lower row, the second bank's
    # in the point-symmetric slot of the first bank's upper row, joined to its own row above
    first, second = banks
    (low, high), = row_pairs(first, "S")
    middle = (columns - 1) / 2
    near = sorted(range(columns), key=lambda j: (abs(j - middle), j))
    singles = []
    for t, name in enumerate(odd):
        j = near[t]
        plan.slots[(j, low)] = (name, first)
        plan.slots[(columns - 1 - j, high)] = (name, second)
        plan.links.append(((columns - 1 - j, high), (columns - 1 - j, high + 1)))
        singles.append((j, low))
    _fill(plan, first, _pairs(columns, low, high, singles), summing, "C1 and C2")

    # the first bank's upper row is cut there and bridged over the cut on TopMetal2
    runs, run = [], []
    for j in range(columns):
        if plan.slots[(j, high)][1] == first:
            run.append(j)
        elif run:
            runs.append(run)
            run = []
    runs = [run for run in runs + [run] if run]
    plan.bridges = [(high, left[-1], right[0]) for left, right in zip(runs, runs[1:])]

    (low, high), = row_pairs(second, "S")
    _fill(plan, second, _pairs(columns, low, high), summing, "C1 and C2")
    middle_row = (count - 1) / 2
    for bank in banks:
        if counts.c3 % 2 or counts.cf % 2:
            _fill_uneven(plan, bank)
            continue
        for group, units in (("C3", counts.c3), ("CF", counts.cf)):
            pairs = []
            for low, high in row_pairs(bank, group):
                pairs += _pairs(columns, low, high)
            pairs.sort(key=lambda pair: (abs(pair[0][0] - middle), abs(pair[0][1] - middle_row), pair[0]))
            _fill(plan, bank, pairs, [(group, units)], group)

    for lower, upper in plan.links:
        if plan.slots.get(upper, ("dummy", None))[1] != plan.slots[lower][1]:
            raise CapError(f"the odd unit at {lower} has no unit of its bank above it; the rows are too short")
    for bank in banks:
        for block in plan.blocks(bank):
            for i in block[:-1]:
                if not plan.shared(i):
                    raise CapError(f"rows {i} and {i + 1} of bank {bank} have no column with a unit in both, "
                                   "so node F cannot join them; the rows are too short")

    # ring
    for j in range(-1, columns + 1):
        for i in range(-1, count + 1):
            if j in (-1, columns) or i in (-1, count):
                plan.slots[(j, i)] = ("dummy", None)
    for bank in banks:
        joins, exits = _routes(plan, bank, {i: _runs(plan, bank, i) for i in _node_f_rows(plan, bank)})
        plan.joins += joins
        plan.exits += exits
    return plan


# C3 and CF rows of one bank: runs of units, their joins and exits

def _node_f_rows(plan, bank):
    return [i for i, row in enumerate(plan.rows) if row.bank == bank and row.group != "S"]


def _runs(plan, bank, i):
    """(capacitor, first column, last column) of each run of one capacitor's units in row i."""
    found = []
    for j in range(plan.columns):
        capacitor, owner = plan.slots.get((j, i), ("dummy", None))
        if capacitor == "dummy" or owner != bank:
            continue
        if found and found[-1][0] == capacitor and found[-1][2] == j - 1:
            found[-1] = (capacitor, found[-1][1], j)
        else:
            found.append((capacitor, j, j))
    return found


def _routes(plan, bank, runs):
    """Exits of the runs of one bank's C3 and CF rows and the Metal5 joins that the other runs need.

    A run leaves beside its row when no unit lies between it and the bank's side. A run that cannot is
    joined to a run of the same capacitor in the row above or below with which it shares a column, and
    failing that leaves through the ring when its row is the first or the last. A run left without a way
    out is an error, and so are two neighbouring rows that share no column for node F's link.
    """
    joins, exits = [], []
    side = plan.side(bank)
    count = len(plan.rows)
    rows = sorted(runs)
    for i in rows:
        if i + 1 in runs and runs[i] and runs[i + 1]:
            if not any(max(a[1], b[1]) <= min(a[2], b[2]) for a in runs[i] for b in runs[i + 1]):
                raise CapError(f"rows {i} and {i + 1} of bank {bank} have no column with a unit in both, "
                               "so node F cannot join them; the rows are too short")
    keys = [(i, k) for i in rows for k in range(len(runs[i]))]
    reached, queue = set(), []

    def spread():
        while queue:
            i, k = queue.pop(0)
            for other in keys:
                if other in reached or abs(other[0] - i) != 1:
                    continue
                column = _overlap(runs[i][k], runs[other[0]][other[1]], side)
                if column is not None:
                    joins.append((column, min(i, other[0])))
                    reached.add(other)
                    queue.append(other)

    for i, k in keys:
        capacitor, low, high = runs[i][k]
        if (k == 0 and side < 0) or (k == len(runs[i]) - 1 and side > 0):
            exits.append(Exit(low if side < 0 else high, i, "side"))
            reached.add((i, k))
            queue.append((i, k))
    spread()
    for i, k in keys:
        if (i, k) in reached or i not in (0, count - 1):
            continue
        capacitor, low, high = runs[i][k]
        exits.append(Exit(low if side < 0 else high, i, "ring"))
        reached.add((i, k))
        queue.append((i, k))
        spread()
    for i, k in keys:
        if (i, k) not in reached:
            capacitor, low, high = runs[i][k]
            raise CapError(f"the {capacitor} units of bank {bank} in row {i}, columns {low} to {high}, have no way "
                           "out: they neither reach the bank's side or the ring nor share a column with their own "
                           "capacitor in the next row")
    return joins, exits


def _overlap(run, other, side):
    """Column nearest the bank's side that two runs of one capacitor share, or None."""
    if run[0] != other[0]:
        return None
    low, high = max(run[1], other[1]), min(run[2], other[2])
    if low > high:
        return None
    return high if side > 0 else low


# odd counts of C3 or CF

UNEVEN_VECTORS = 60
UNEVEN_RUNS = 3
# largest first moment of C3 or CF in slots, that of the least bit's single unit two and a half rows and half a
# column out
UNEVEN_MOMENT = math.hypot(0.5, 2.5)


def _fill_uneven(plan, bank):
    """C3 and CF units of one bank when either count is odd, so that they cannot all stand in point-symmetric pairs.

    The units of the upper half stay in their own rows, one run each. In the lower half either capacitor
    may also take slots in the other one's row, up to three runs in a row, so that units nearer to and
    farther from the centre balance each capacitor's first moment. Of the splits over the four rows whose
    vertical moments are smallest, the one that can be routed and has the least moment is drawn.
    """
    counts, columns = plan.counts, plan.columns
    count = len(plan.rows)
    centre = count // 2
    home = {}
    for i in _node_f_rows(plan, bank):
        home[(plan.rows[i].group, i >= centre)] = i
    if sorted(home) != sorted((group, upper) for group in ("C3", "CF") for upper in (False, True)):
        raise CapError(f"bank {bank}: odd C3 or CF counts need one C3 and one CF row in each half")
    u3, uf, l3, lf = home[("C3", True)], home[("CF", True)], home[("C3", False)], home[("CF", False)]
    middle_x, middle_y = (columns - 1) / 2, (count - 1) / 2

    def y(i):
        return i - middle_y

    # units of each capacitor in the two upper rows and in both lower rows, by vertical moment
    vectors = []
    for n3 in range(min(columns, counts.c3) + 1):
        for nf in range(min(columns, counts.cf) + 1):
            for a3 in range(min(columns, counts.c3 - n3) + 1):
                for af in range(min(columns - a3, counts.cf - nf) + 1):
                    b3, bf = counts.c3 - n3 - a3, counts.cf - nf - af
                    if b3 + bf > columns:
                        continue
                    dy3 = n3 * y(u3) + a3 * y(l3) + b3 * y(lf)
                    dyf = nf * y(uf) + af * y(l3) + bf * y(lf)
                    vectors.append((max(abs(dy3), abs(dyf)), af + b3, (n3, nf, a3, af, b3, bf), (dy3, dyf)))
    vectors.sort()

    best = None
    for least, guests, (n3, nf, a3, af, b3, bf), (dy3, dyf) in vectors[:UNEVEN_VECTORS]:
        if best is not None and least > best[0][0]:
            break
        for lower3 in _row_patterns(a3, af, columns):
            for lowerf in _row_patterns(b3, bf, columns):
                dx3 = _sum_x(lower3, "C3", middle_x) + _sum_x(lowerf, "C3", middle_x)
                dxf = _sum_x(lower3, "CF", middle_x) + _sum_x(lowerf, "CF", middle_x)
                for start3 in _starts(n3, dx3, columns, middle_x):
                    for startf in _starts(nf, dxf, columns, middle_x):
                        x3 = dx3 + n3 * (start3 + (n3 - 1) / 2 - middle_x)
                        xf = dxf + nf * (startf + (nf - 1) / 2 - middle_x)
                        moment = round(max(math.hypot(x3, dy3), math.hypot(xf, dyf)), 6)
                        if best is not None and (moment, guests) > best[0][:2]:
                            continue
                        runs = {l3: lower3, lf: lowerf, u3: [("C3", start3, start3 + n3 - 1)] if n3 else [],
                                uf: [("CF", startf, startf + nf - 1)] if nf else []}
                        try:
                            joins, exits = _routes(plan, bank, runs)
                        except CapError:
                            continue
                        key = (moment, guests, sum(e.kind == "ring" for e in exits), len(joins))
                        if best is None or key < best[0]:
                            best = (key, runs)
    if best is None or best[0][0] > UNEVEN_MOMENT + 1e-6:
        raise UnevenError(f"bank {bank}: no split of {counts.c3} C3 and {counts.cf} CF units over its rows can be "
                          f"routed with first moments within {UNEVEN_MOMENT:.2f} slots")
    for i, found in best[1].items():
        for capacitor, low, high in found:
            for j in range(low, high + 1):
                plan.slots[(j, i)] = (capacitor, bank)
        for j in range(columns):
            plan.slots.setdefault((j, i), ("dummy", None))


def _sum_x(runs, capacitor, middle):
    return sum((low + high) / 2 * (high - low + 1) - middle * (high - low + 1)
               for name, low, high in runs if name == capacitor)


def _starts(units, moment, columns, middle):
    """First columns of a run of units that bring a horizontal moment nearest to zero, best first."""
    if not units:
        return [0]
    ideal = middle - (units - 1) / 2 - moment / units
    found = sorted(range(columns - units + 1), key=lambda start: (abs(start - ideal), start))
    return found[:2]


def _row_patterns(c3, cf, columns):
    """Runs of a row holding c3 and cf units: up to UNEVEN_RUNS runs, capacitors alternating, spares at both ends."""
    spare = columns - c3 - cf
    if spare < 0:
        return []
    found = []
    for length in range(1, UNEVEN_RUNS + 1):
        for first in ("C3", "CF"):
            names = [first if k % 2 == 0 else ("CF" if first == "C3" else "C3") for k in range(length)]
            wanted = {"C3": c3, "CF": cf}
            if any(wanted[name] and name not in names for name in wanted):
                continue
            if any(not wanted[name] for name in names):
                continue
            splits = {name: _compositions(wanted[name], names.count(name)) for name in wanted if name in names}
            for split3 in splits.get("C3", [()]):
                for splitf in splits.get("CF", [()]):
                    parts = {"C3": list(split3), "CF": list(splitf)}
                    lengths = [parts[name].pop(0) for name in names]
                    for left in range(spare + 1):
                        runs, where = [], left
                        for name, size in zip(names, lengths):
                            runs.append((name, where, where + size - 1))
                            where += size
                        found.append(runs)
    if not c3 and not cf:
        found.append([])
    return found


def _compositions(total, parts):
    if parts == 1:
        return [(total,)] if total > 0 else []
    return [(first,) + rest for first in range(1, total) for rest in _compositions(total - first, parts - 1)]


def dummy_count(counts, banks=("A", "B")):
    """Dummy units that the array draws for these counts of one bank: the ring and the spare slots."""
    return make_plan(counts, banks).dummies


# drawing

@dataclass
class CapRequest:
    counts: Counts
    unit: str = "cap_cmim"
    w: str = "4.5u"
    l: str = "4.5u"
    banks: tuple = ("A", "B")
    cell: str = "bbg_adder"
    name: str = "array"
    nets: Nets = field(default_factory=Nets)
    grid: float = 0.0

    @property
    def cell_name(self):
        return f"{self.cell}__caps_{self.name}"

    def check(self):
        self.counts = as_counts(self.counts)
        if self.unit not in UNITS:
            raise CapError(f"unit {self.unit!r} is not one of {', '.join(UNITS)}")
        for key in ("w", "l"):
            try:
                value = kit.um(getattr(self, key))
            except ValueError:
                raise CapError(f"{key} {getattr(self, key)!r} is not a size such as 4.5u") from None
            if value <= 0 or abs(value / 0.01 - round(value / 0.01)) > 1e-6:
                raise CapError(f"{key} {getattr(self, key)!r} must be positive and on the 10 nm grid")
        if not self.cell or not self.name:
            raise CapError("the array needs a cell and a name")
        if not isinstance(self.grid, (int, float)) or isinstance(self.grid, bool) or not 0 <= self.grid < 10:
            raise CapError(f"grid {self.grid!r} must be 0 or a pitch in um")
        return self


@dataclass
class Unit:
    slot: tuple
    capacitor: str
    bank: str
    top: str
    bottom: str
    mim: object
    metal5: object
    plate: object


@dataclass
class CapArray:
    request: CapRequest
    plan: Plan
    cell: object
    units: dict
    terminals: dict
    bbox: object
    pitch: tuple


def _rect(cell, spec, box):
    return kit.rect(cell, spec, box.left, box.bottom, box.right, box.top)


def _square(x, y, size):
    return db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def plate_stack(cell, x, y, lowest, highest):
    """Cuts and pads from one metal up to another at (x, y)."""
    first, last = STACK.index(lowest), STACK.index(highest)
    for spec in STACK[first:last + 1]:
        _rect(cell, spec, _square(x, y, CUT.get(spec, PAD.get(spec))))


def unit_geometry(layout, request):
    return unit_shapes(layout, request.unit, request.w, request.l)


def unit_shapes(layout, unit, w, l):
    """The unit's PCell and its MIM, Metal5 and TopMetal1 boxes."""
    if unit not in UNITS:
        raise CapError(f"unit {unit!r} is not one of {', '.join(UNITS)}")
    pcell = layout.create_cell(UNITS[unit], kit.LIBRARY, {"w": f"{kit.um(w):g}u", "l": f"{kit.um(l):g}u"})
    if pcell is None:
        kit.library()
        raise RuntimeError(f"PCell {UNITS[unit]} of {kit.LIBRARY} could not be made")
    shapes = {}
    for spec in (MIM, METAL5, TOPMETAL1):
        found = kit.boxes(pcell, spec)
        if len(found) != 1:
            raise RuntimeError(f"{unit} {w} x {l}: the PCell drew {len(found)} shapes on {spec}")
        shapes[spec] = found[0]
    return pcell, shapes[MIM], shapes[METAL5], shapes[TOPMETAL1]


class _Drawing:
    def __init__(self, layout, request):
        self.request = request
        self.nets = request.nets
        self.plan = plan = make_plan(request.counts, request.banks)
        pcell, mim, metal5, plate = unit_geometry(layout, request)
        if plate.width() < TOP_PAD or plate.height() < TOP_PAD:
            raise CapError(f"the TopMetal1 plate of a {request.w} x {request.l} unit is too small for a TopVia2")
        self.metal5 = metal5
        self.grid = request.grid
        self.pitch_x = _up(max(metal5.width() + WIDE_SPACE, plate.width() + TM1_SPACE, mim.width() + MIM_SPACE))
        self.pitch_y = _up(max(metal5.height() + 2 * WIDE_SPACE + SHIELD, plate.height() + TM1_SPACE,
                               mim.height() + MIM_SPACE))
        self.count = len(plan.rows)
        self.cell = layout.create_cell(request.cell_name)

        self.units = {}
        middle = mim.center()
        for slot in sorted(plan.slots, key=lambda s: (s[1], s[0])):
            capacitor, bank = plan.slots[slot]
            x, y = self.centre(*slot)
            trans = db.DTrans(kit.snap(x - middle.x), kit.snap(y - middle.y))
            instance = self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
            role = "jinzu cap=dummy" if capacitor == "dummy" else f"jinzu cap={capacitor} bank={bank}"
            instance.set_property(kit.ROLE_KEY, role)
            top, bottom = self.nets.plates(capacitor, bank)
            self.units[slot] = Unit(slot, capacitor, bank, top, bottom, mim.transformed(trans),
                                    metal5.transformed(trans), plate.transformed(trans))

    def centre(self, j, i):
        return (kit.snap((j - (self.plan.columns - 1) / 2) * self.pitch_x),
                kit.snap((i - (self.count - 1) / 2) * self.pitch_y))

    def dummy(self, slot):
        return self.units[slot].capacitor == "dummy"

    def rect(self, spec, x0, y0, x1, y1):
        return kit.rect(self.cell, spec, x0, y0, x1, y1)

    def via(self, spec, x, y):
        _rect(self.cell, spec, _square(x, y, CUT[spec]))

    def first(self, i, side, net, which):
        """Column of the unit of row i nearest the bank's side whose top or bottom plate is on net."""
        ordered = range(self.plan.columns) if side < 0 else range(self.plan.columns - 1, -1, -1)
        for j in ordered:
            if getattr(self.units[(j, i)], which) == net:
                return j
        raise CapError(f"row {i} has no unit on {net}")

    def plates(self):
        """Neighbours on one net joined; dummies merged into bands and tied top to bottom."""
        half = TM1_WIDTH / 2
        for (j, i), unit in self.units.items():
            x, y = self.centre(j, i)
            right = self.units.get((j + 1, i))
            if right is not None:
                if right.top == unit.top:
                    self.rect(TOPMETAL1, unit.plate.right, y - half, right.plate.left, y + half)
                if self.dummy((j, i)) and self.dummy((j + 1, i)):
                    self.rect(METAL5, unit.metal5.right, unit.metal5.bottom, right.metal5.left, unit.metal5.top)
                    self.via(TOPVIA1, (unit.mim.right + right.mim.left) / 2, y)
                elif right.bottom == unit.bottom:
                    self.rect(METAL5, unit.metal5.right, unit.metal5.bottom, right.metal5.left,
                              unit.metal5.bottom + PLATE_LINK)
            above = self.units.get((j, i + 1))
            if above is not None and self.dummy((j, i)) and self.dummy((j, i + 1)):
                self.rect(TOPMETAL1, x - half, unit.plate.top, x + half, above.plate.bottom)
                self.rect(METAL5, unit.metal5.left, unit.metal5.top, unit.metal5.right, above.metal5.bottom)
                self.via(TOPVIA1, x, (unit.mim.top + above.mim.bottom) / 2)
        for lower, upper in self.plan.links:
            self.column_link(lower[0], lower[1])
        for j, i in self.plan.joins:
            x, _ = self.centre(j, i)
            self.rect(METAL5, x - JOIN / 2, self.units[(j, i)].metal5.top, x + JOIN / 2, self.units[(j, i + 1)].metal5.bottom)

    def column_link(self, j, i):
        x, _ = self.centre(j, i)
        half = TM1_WIDTH / 2
        self.rect(TOPMETAL1, x - half, self.units[(j, i)].plate.top, x + half, self.units[(j, i + 1)].plate.bottom)

    def shields(self):
        """A ground line between a row of C3 and a row whose bottom plates switch, joined to the ring.

        Where a Metal5 join crosses the gap the line is cut, and only the pieces that reach the ring stay.
        """
        left, right = self.units[(-1, 0)].metal5, self.units[(self.plan.columns, 0)].metal5
        for i in range(self.count - 1):
            groups = {self.plan.rows[i].group, self.plan.rows[i + 1].group}
            if "C3" in groups and len(groups) == 2:
                y = (self.units[(0, i)].metal5.top + self.units[(0, i + 1)].metal5.bottom) / 2
                cuts = sorted(self.centre(j, i)[0] for j, row in self.plan.joins if row == i)
                ends = [left.right, right.left]
                if cuts:
                    ends = [left.right, cuts[0] - JOIN / 2 - WIDE_SPACE, cuts[-1] + JOIN / 2 + WIDE_SPACE, right.left]
                for x0, x1 in zip(ends[::2], ends[1::2]):
                    if x1 > x0:
                        self.rect(METAL5, x0, y - SHIELD / 2, x1, y + SHIELD / 2)

    def buses(self):
        """x of the Metal3 bus of each net beside the ring, the summing node set apart, node F outermost."""
        self.bus_x, self.f_x = {}, {}
        left, right = self.units[(-1, 0)].metal5, self.units[(self.plan.columns, 0)].metal5
        for bank in self.plan.banks:
            side = self.plan.side(bank)
            edge = left.left if side < 0 else right.right
            order = self.nets.of_bank(self.plan.counts, bank)
            *others, summing, node_f = order
            pitch = self.grid * math.ceil((TRACK + METAL_SPACE) / self.grid - 1e-6) if self.grid else TRACK_PITCH
            first = self.on_grid(edge + side * (BUS_GAP + TRACK / 2), side)
            for k, net in enumerate(others):
                self.bus_x[net] = kit.snap(first + side * k * pitch)
            last = self.bus_x[others[-1]]
            self.bus_x[summing] = self.on_grid(last + side * (TRACK + SUMMING_GAP), side)
            self.f_x[node_f] = kit.snap(self.bus_x[summing] + side * (TOP_PAD / 2 + TM2_SPACE + TM2_WIDTH / 2))
        self.reach = {net: [] for net in list(self.bus_x) + list(self.f_x)}

    def on_grid(self, x, side):
        """x moved outward onto the request's grid, if it has one."""
        if not self.grid:
            return kit.snap(x)
        steps = x / self.grid
        return kit.snap((math.ceil(steps - 1e-6) if side > 0 else math.floor(steps + 1e-6)) * self.grid)

    def to_bus(self, net, y, x_from, side):
        x = self.bus_x[net]
        end = x + side * TRACK / 2
        self.rect(METAL4, min(x_from, end), y - TRACK / 2, max(x_from, end), y + TRACK / 2)
        self.via(VIA3, x, y)
        self.reach[net].append(y)

    def strap(self, x0, x1, y):
        self.rect(TOPMETAL2, min(x0, x1) - TOP_PAD / 2, y - TM2_WIDTH / 2, max(x0, x1) + TOP_PAD / 2, y + TM2_WIDTH / 2)

    def summing_rows(self):
        """Under C1 and C2 a Metal4 track for each net; the top plates leave over the ring on TopMetal2."""
        room = int((self.metal5.height() - 2 * TRACK) / TRACK_PITCH) + 1
        for i, row in enumerate(self.plan.rows):
            if row.group != "S":
                continue
            _, y = self.centre(0, i)
            order = list(self.bus_x)
            found = sorted({self.units[(j, i)].bottom for j in range(self.plan.columns) if not self.dummy((j, i))},
                           key=order.index)
            if len(found) > room:
                raise CapError(f"row {i} needs {len(found)} Metal4 tracks under its units, {room} fit")
            for k, net in enumerate(found):
                track_y = kit.snap(y + (k - (len(found) - 1) / 2) * TRACK_PITCH)
                members = [j for j in range(self.plan.columns) if self.units[(j, i)].bottom == net]
                side = self.plan.side(self.units[(members[0], i)].bank)
                inner = max(members) if side < 0 else min(members)
                for j in members:
                    self.via(VIA4, self.centre(j, i)[0], track_y)
                self.to_bus(net, track_y, self.centre(inner, i)[0] - side * (CUT[VIA4] / 2 + 0.1), side)

            side = self.plan.side(row.bank)
            summing = self.nets.summing.format(bank=row.bank)
            x, _ = self.centre(self.first(i, side, summing, "top"), i)
            self.via(TOPVIA2, x, y)
            plate_stack(self.cell, self.bus_x[summing], y, VIA3, TOPMETAL2)
            self.strap(x, self.bus_x[summing], y)
            self.reach[summing].append(y)
        for i, j0, j1 in self.plan.bridges:
            _, y = self.centre(j0, i)
            for j in (j0, j1):
                self.via(TOPVIA2, self.centre(j, i)[0], y)
            self.strap(self.centre(j0, i)[0], self.centre(j1, i)[0], y)

    def node_f(self):
        """C3 and CF rows: bottom plates leave on Metal4; each block of rows joined and strapped out once."""
        middle_row = (self.count - 1) / 2
        rings = {}
        for place in self.plan.exits:
            unit = self.units[(place.column, place.row)]
            side = self.plan.side(unit.bank)
            x, y = self.centre(place.column, place.row)
            self.via(VIA4, x, y)
            if place.kind == "side":
                self.to_bus(unit.bottom, y, x - side * (CUT[VIA4] / 2 + 0.1), side)
            else:
                rings.setdefault(place.row, []).append((place, unit, side))
        self.ring_exits(rings)
        for bank in self.plan.banks:
            side = self.plan.side(bank)
            node_f = self.nets.node_f.format(bank=bank)
            for block in self.plan.blocks(bank):
                for i in block[:-1]:
                    self.column_link(self.plan.shared(i)[0], i)
                i = min(block, key=lambda i: abs(i - middle_row))
                x, y = self.centre(self.first(i, side, node_f, "top"), i)
                self.via(TOPVIA2, x, y)
                self.strap(x, self.f_x[node_f], y)
                self.reach[node_f].append(y)

    def ring_exits(self, rings):
        """Metal4 from the exit's Via4 into the ring row beyond, then along it to the bus.

        The exit nearest the bank's side takes the line nearest the array, so that no line crosses another
        exit's drop.
        """
        for row, found in rings.items():
            outward = -1 if row == 0 else 1
            ring = self.units[(0, row + outward)].metal5
            edge = ring.top if outward < 0 else ring.bottom
            found.sort(key=lambda item: -item[2] * item[0].column)
            if len(found) > len(RING_LINES):
                raise CapError(f"row {row} needs {len(found)} exits through the ring, {len(RING_LINES)} fit")
            for (place, unit, side), inset in zip(found, RING_LINES):
                x, y = self.centre(place.column, place.row)
                line = kit.snap(edge + outward * inset)
                self.rect(METAL4, x - TRACK / 2, min(y, line) - TRACK / 2, x + TRACK / 2, max(y, line) + TRACK / 2)
                self.to_bus(unit.bottom, line, x, side)

    def terminals(self):
        """Buses down to terminals at the bottom edge; node F ends in a stack on the side edge."""
        bottom = self.units[(0, -1)].metal5.bottom - TERMINAL
        found = {}
        for net, x in self.bus_x.items():
            if not self.reach[net]:
                raise CapError(f"net {net} reaches no bus")
            self.rect(METAL3, x - TRACK / 2, bottom, x + TRACK / 2, max(self.reach[net]) + PAD[METAL4] / 2)
            found[net] = [("Metal3", db.DBox(x - TRACK / 2, bottom, x + TRACK / 2, bottom + TERMINAL))]
        for bank in self.plan.banks:
            side = self.plan.side(bank)
            net = self.nets.node_f.format(bank=bank)
            x, ys = self.f_x[net], self.reach[net]
            self.rect(TOPMETAL2, x - TM2_WIDTH / 2, min(ys) - TM2_WIDTH / 2, x + TM2_WIDTH / 2, max(ys) + TM2_WIDTH / 2)
            y = kit.snap((min(ys) + max(ys)) / 2)
            plate_stack(self.cell, x, y, METAL3, TOPMETAL2)
            outer = x + side * TM2_WIDTH / 2
            box = db.DBox(min(outer, x - side * PAD[METAL3] / 2), y - PAD[METAL3] / 2,
                          max(outer, x - side * PAD[METAL3] / 2), y + PAD[METAL3] / 2)
            _rect(self.cell, METAL3, box)
            found[net] = [("Metal3", box)]

        ring_y = self.centre(0, -1)[1]
        plate_stack(self.cell, 0.0, ring_y, METAL3, METAL5)
        self.rect(METAL3, -TRACK / 2, bottom, TRACK / 2, ring_y)
        found[self.nets.ground] = [("Metal3", db.DBox(-TRACK / 2, bottom, TRACK / 2, bottom + TERMINAL))]
        return found


def _up(value):
    return math.ceil(value * 100 - 1e-6) / 100


def place_caps(layout, request, labels=False):
    """Draw the array in its own cell of layout; the common centroid of the units is at (0, 0)."""
    request.check()
    drawing = _Drawing(layout, request)
    drawing.plates()
    drawing.shields()
    drawing.buses()
    drawing.summing_rows()
    drawing.node_f()
    terminals = drawing.terminals()
    if labels:
        for net, boxes in terminals.items():
            kit.pin(drawing.cell, boxes[0][1], net, metal=3)
    return CapArray(request=request, plan=drawing.plan, cell=drawing.cell, units=drawing.units,
                    terminals=terminals, bbox=drawing.cell.dbbox(), pitch=(drawing.pitch_x, drawing.pitch_y))


# capacitor units of a schematic

INSTANCE = re.compile(r"XC(?P<kind>2|1|3|F)(?P<bank>[A-Z])(?P<bit>\d*)_(?P<index>\d+)$")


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

    def counts(self):
        *bits, (_, c1) = self.plates
        return check_counts(Counts(c1, tuple(units for _, units in bits), self.c3, self.cf))


@dataclass
class SchematicArray:
    model: str
    w: str
    l: str
    banks: list

    def request(self, cell, name="array", grid=0.0):
        """The array that draws these banks, which must have the same counts and the nets of Nets()."""
        counts = {bank.letter: bank.counts() for bank in self.banks}
        if len(set(counts.values())) != 1:
            raise CapError(f"the banks differ in their counts: "
                           f"{', '.join(f'{letter} {found.text()}' for letter, found in counts.items())}")
        nets = Nets()
        for bank in self.banks:
            found = bank.counts()
            for capacitor, _ in found.capacitors():
                wanted = nets.plates(capacitor, bank.letter)
                drawn = {"C1": (bank.summing, bank.plates[-1][0]), "C3": (bank.node_f, bank.summing),
                         "CF": (bank.node_f, bank.plate_f)}
                drawn.update({f"C2.{bit}": (bank.summing, net) for bit, (net, _) in enumerate(bank.plates[:-1])})
                if drawn[capacitor] != wanted:
                    raise CapError(f"bank {bank.letter}: {capacitor} joins {' and '.join(drawn[capacitor])}; the array "
                                   f"draws it on {' and '.join(wanted)}")
        return CapRequest(counts=counts[self.banks[0].letter], unit=self.model, w=self.w, l=self.l,
                          banks=tuple(bank.letter for bank in self.banks), cell=cell, name=name, grid=grid)


def read_banks(capacitors):
    """Banks of the adder from its capacitor instances, named XC2<bank><bit>_<n>, XC1<bank>_<n>,
    XC3<bank>_<n> and XCF<bank>_<n>, with the nets each role must share."""
    if not capacitors:
        raise CapError("the schematic holds no capacitor")
    groups = {}
    units = set()
    for cap in capacitors.values():
        match = INSTANCE.match(cap.name)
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
        if bits != list(range(len(bits))):
            raise CapError(f"bank {letter}: the C2 bits {bits} are not numbered from 0")

        def nets(kind, bit=0):
            pairs = {(c.plus, c.minus) for c in found[(kind, bit)]}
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
    return SchematicArray(model, f"{w:g}u", f"{l:g}u", banks)


def schematic_counts(path, cell, banks=("A", "B"), nets=Nets()):
    """Units of each capacitor of each bank and the dummies, counted from the cap_cmim instances of cell.

    Returns ({bank: {capacitor: units}}, dummies, (w, l)); a unit on nets of no capacitor is an error.
    """
    try:
        with open(path) as handle:
            lines = schematic._lines(handle.read())
    except (OSError, UnicodeDecodeError, schematic.SchematicError) as error:
        raise CapError(f"{path}: cannot be read: {error}") from None
    inside = False
    found = {bank: {} for bank in banks}
    dummies = 0
    sizes = set()
    seen = False
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        positional = [word for word in words if "=" not in word]
        if len(positional) < 2 or positional[-1] not in UNITS:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if len(positional) != 4:
            raise CapError(f"{path}:{number}: {words[0]} needs two nets and the model")
        if params.get("m", "1") != "1":
            raise CapError(f"{path}:{number}: {words[0]} has m={params['m']}; draw each unit as its own instance")
        top, bottom = positional[1], positional[2]
        sizes.add((params.get("w"), params.get("l")))
        if (top, bottom) == (nets.ground, nets.ground):
            dummies += 1
            continue
        for bank in banks:
            match = [name for name in NAMES if nets.plates(name, bank) == (top, bottom)]
            if match:
                found[bank][match[0]] = found[bank].get(match[0], 0) + 1
                break
        else:
            raise CapError(f"{path}:{number}: {words[0]} joins {top} and {bottom}, which are the plates of no capacitor")
    if not seen:
        raise CapError(f"{path}: no subcircuit {cell}")
    if len(sizes) > 1:
        raise CapError(f"{path}: the units of {cell} differ in size: {sorted(sizes, key=str)}")
    return found, dummies, (sizes.pop() if sizes else None)
