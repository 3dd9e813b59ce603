import math
from dataclasses import dataclass, field

import klayout.db as db

from jinzu.layout import kit
from jinzu.layout.gates import PITCH, RAILS, column
from jinzu.layout.route import MIN_LENGTH, SPACE, RouteError, Tracks

TRACK_PITCH = kit.TRACK + SPACE
END_COLUMNS = 2

# a row's Activ, implants and wells stay this far from the next row's
ROW_GAP = 0.30

# Metal2 between the Via1 and Via2 of a rail strap, long enough for the Metal2 area rule
RAIL_PAD = (0.50, kit.VIA_PAD)


@dataclass
class Slot:
    """A gate cell in a row, from its first column."""

    gate: object
    cell: object
    column: int


@dataclass
class Row:
    slots: list = field(default_factory=list)
    columns: int = 0
    y: float = 0.0


@dataclass
class Terminal:
    net: str
    row: int
    column: int
    y: float


def split(gates, rows):
    """Cut the gates, in netlist order, into rows of about equal width; a top-level instance stays whole."""
    groups = []
    for gate, cell in gates:
        head = gate.name.split("/", 1)[0]
        if not groups or groups[-1][0] != head:
            groups.append((head, []))
        groups[-1][1].append((gate, cell))
    if rows < 1 or rows > len(groups):
        raise RouteError(f"{rows} rows for {len(groups)} top-level instances")

    # cut after the group whose end comes nearest each share of the total width
    ends = []
    done = 0
    for _, members in groups:
        done += sum(cell.columns for _, cell in members)
        ends.append(done)
    cuts = []
    for k in range(1, rows):
        share = done * k / rows
        after = min(range(len(groups) - 1), key=lambda i: abs(ends[i] - share))
        cuts.append(after + 1)
    if len(set(cuts)) != len(cuts) or cuts != sorted(cuts):
        raise RouteError(f"{rows} rows leave one empty")
    bounds = [0] + cuts + [len(groups)]
    return [[member for _, members in groups[a:b] for member in members] for a, b in zip(bounds, bounds[1:])]


def place(gates, library, rows=1):
    """Gate cells in rows, each row closed by rail cells at both ends and padded to the widest row.

    The rows run as a snake, every second one right to left from the right end, so that the
    gates on either side of a cut sit one above the other.
    """
    drawn = [(gate, library.get(gate)) for gate in gates]
    cut = split(drawn, rows)
    width = max(sum(cell.columns for _, cell in members) for members in cut) + 2 * END_COLUMNS
    placed = []
    for index, members in enumerate(cut):
        used = sum(cell.columns for _, cell in members)
        if index % 2:
            members = members[::-1]
            first = width - END_COLUMNS - used
        else:
            first = END_COLUMNS
        row = Row(columns=width)
        row.slots.append(Slot(None, library.end(first, "left"), 0))
        where = first
        for gate, cell in members:
            row.slots.append(Slot(gate, cell, where))
            where += cell.columns
        row.slots.append(Slot(None, library.end(width - where, "right"), where))
        placed.append(row)
    return placed


def spread(widths, anchors, low, high, fixed=None):
    """First columns of cells kept in their order, each as near its anchor as the others allow.

    widths are in columns and anchors are the wanted centres, in columns; the cells stay within
    low..high. Neighbours that would overlap are pushed together into one cluster, which then
    sits where the sum of its cells' squared misses is least (the Abacus placer for one row).
    fixed maps the index of a cell to its first column; the cells between fixed ones are spread
    in the gap they leave.
    """
    fixed = dict(fixed or {})
    if fixed:
        firsts = []
        start = low
        done = 0
        for index in sorted(fixed) + [len(widths)]:
            end = fixed[index] if index < len(widths) else high
            firsts += spread(widths[done:index], anchors[done:index], start, end)
            if index < len(widths):
                if fixed[index] < start or fixed[index] + widths[index] > high:
                    raise RouteError(f"cell {index} fixed at column {fixed[index]} leaves no room")
                firsts.append(fixed[index])
                start = fixed[index] + widths[index]
            done = index + 1
        return firsts
    if not widths:
        return []
    if len(widths) != len(anchors):
        raise RouteError(f"{len(widths)} widths and {len(anchors)} anchors")
    if sum(widths) > high - low:
        raise RouteError(f"{sum(widths)} columns of cells do not fit in {high - low}")
    clusters = []
    for width, anchor in zip(widths, anchors):
        cluster = {"cells": [width], "weight": 1, "sum": anchor - width / 2, "width": width}
        while True:
            start = min(max(cluster["sum"] / cluster["weight"], low), high - cluster["width"])
            cluster["start"] = start
            if not clusters or clusters[-1]["start"] + clusters[-1]["width"] <= start:
                break
            previous = clusters.pop()
            cluster = {"cells": previous["cells"] + cluster["cells"],
                       "weight": previous["weight"] + cluster["weight"],
                       "sum": previous["sum"] + cluster["sum"] - cluster["weight"] * previous["width"],
                       "width": previous["width"] + cluster["width"]}
        clusters.append(cluster)

    # whole columns, left to right, then pulled back from the right end where rounding overshot
    firsts = []
    end = low
    for cluster in clusters:
        where = max(round(cluster["start"]), end)
        for width in cluster["cells"]:
            firsts.append(where)
            where += width
        end = where
    limit = high
    for index in range(len(firsts) - 1, -1, -1):
        firsts[index] = min(firsts[index], limit - widths[index])
        limit = firsts[index]
    return firsts


def row_at(placed, library, width):
    """One row of gate cells at given first columns, gaps filled with rails and closed by rail cells."""
    row = Row(columns=width)
    first = placed[0][1] if placed else width - END_COLUMNS
    if first < END_COLUMNS:
        raise RouteError(f"the first gate starts at column {first}, inside the end columns")
    row.slots.append(Slot(None, library.end(first, "left"), 0))
    where = first
    for gate, start in placed:
        if start < where:
            raise RouteError(f"{gate.name} at column {start} overlaps the gate before it")
        if start > where:
            row.slots.append(Slot(None, library.filler(start - where), where))
        cell = library.get(gate)
        row.slots.append(Slot(gate, cell, start))
        where = start + cell.columns
    if width - where < END_COLUMNS:
        raise RouteError(f"the last gate ends at column {where}, inside the end columns of {width}")
    row.slots.append(Slot(None, library.end(width - where, "right"), where))
    return row


def arrange(gates, library, rows, ports=(), rounds=12, passes=2):
    """Netlist order improved in two steps, each kept only where it saves tracks or track length.

    First by barycentres: each top-level instance moves to the mean place of the other instances
    on its nets, weighted by one over the nets' fanout. Then neighbouring instances swap, pass by
    pass. An order that cannot be routed loses; with no order routed, the netlist order's error stands.
    """
    groups = []
    for gate in gates:
        head = gate.name.split("/", 1)[0]
        if not groups or groups[-1][0] != head:
            groups.append((head, []))
        groups[-1][1].append(gate)

    def score(order):
        flat = [gate for _, members in order for gate in members]
        try:
            routes = plan(place(flat, library, rows), ports)
        except RouteError as error:
            return (math.inf, math.inf), order, error
        return (sum(routes.counts), routes.length()), order, None

    best = score(groups)
    order = groups
    for _ in range(rounds):
        order = _barycentres(order)
        trial = score(order)
        if trial[0] < best[0]:
            best = trial

    for _ in range(passes):
        for index in range(len(groups) - 1):
            order = list(best[1])
            order[index], order[index + 1] = order[index + 1], order[index]
            trial = score(order)
            if trial[0] < best[0]:
                best = trial
    if best[2] is not None:
        raise best[2]
    return [gate for _, members in best[1] for gate in members]


def _barycentres(order):
    places = {}
    x = 0
    for index, (_, members) in enumerate(order):
        for net in {n for gate in members for n in gate.nets.values() if n not in RAILS}:
            places.setdefault(net, []).append((index, x + len(members) / 2))
        x += len(members)
    keys = []
    x = 0
    for index, (_, members) in enumerate(order):
        total = weight = 0.0
        for net in {n for gate in members for n in gate.nets.values() if n not in RAILS}:
            others = [place for owner, place in places[net] if owner != index]
            if others:
                total += sum(others) / len(others) / len(places[net])
                weight += 1 / len(places[net])
        keys.append((total / weight if weight else x + len(members) / 2, index))
        x += len(members)
    return [order[index] for _, index in sorted(keys)]


def terminals(rows):
    """Every signal pin by row and column, with its height in the row."""
    found = []
    for index, row in enumerate(rows):
        taken = {}
        for slot in row.slots:
            for pin in slot.cell.pins:
                net = slot.gate.nets[pin.port]
                offset = pin.x / PITCH - 0.5
                if abs(offset - round(offset)) > 1e-6:
                    raise RouteError(f"{slot.gate.name}.{pin.port} at x={pin.x:.3f} is off the column grid")
                where = slot.column + round(offset)
                if where in taken:
                    raise RouteError(f"row {index} column {where}: pins of {taken[where]} and {net}")
                taken[where] = net
                found.append(Terminal(net, index, where, pin.y))
    return found


def extent(low, high):
    """Metal2 that a segment from column low to column high draws, as Tracks draws it."""
    left = column(low) - kit.VIA_PAD / 2
    right = column(high) + kit.VIA_PAD / 2
    if right - left < MIN_LENGTH:
        middle = (left + right) / 2
        left = kit.snap_down(middle - MIN_LENGTH / 2)
        right = left + MIN_LENGTH
    return left, right


def assign(spans, below, apart=()):
    """Left-edge track assignment, lowest track first.

    spans maps each net to its (low, high) columns; below holds (lower, upper) pairs where the
    lower net's riser and the upper net's riser meet in one column. A net goes on a track only
    once every net that must pass under it sits on a lower track. Two nets of apart never run
    side by side on neighbouring tracks; a track left empty for that stays empty.
    """
    lower = {net: set() for net in spans}
    for low_net, high_net in below:
        if low_net not in spans or high_net not in spans:
            raise RouteError(f"constraint between {low_net} and {high_net}, which have no segment here")
        lower[high_net].add(low_net)
    apart = set(apart)
    order = sorted(spans, key=lambda net: (spans[net][0], spans[net][1], net))
    track = {}
    level = 0
    while len(track) < len(spans):
        end = None
        kept_apart = False
        for net in order:
            if net in track or any(track.get(other, level) >= level for other in lower[net]):
                continue
            left, right = extent(*spans[net])
            if end is not None and left - end < SPACE - 1e-6:
                continue
            if net in apart and any(track[other] == level - 1 and other in apart and _beside(spans[net], spans[other])
                                    for other in track):
                kept_apart = True
                continue
            track[net] = level
            end = right
        if end is None and not kept_apart:
            stuck = sorted(net for net in spans if net not in track)
            raise RouteError(f"no track order exists for {', '.join(stuck[:6])}: their columns cross in a cycle")
        level += 1
    return track


def _beside(span, other):
    left, right = extent(*span)
    other_left, other_right = extent(*other)
    return left < other_right + SPACE and other_left < right + SPACE


@dataclass
class Plan:
    """Channel routes of every net: one channel above each row, Metal2 tracks and Metal3 risers."""

    rows: list
    nets: dict
    climbs: dict
    spans: list
    tracks: list
    counts: list

    def length(self):
        """Columns spanned by all the tracks."""
        return sum(high - low for spans in self.spans for low, high in spans.values())


def plan(rows, ports=()):
    pins = terminals(rows)
    nets = {}
    for terminal in pins:
        nets.setdefault(terminal.net, []).append(terminal)
    nets = {net: members for net, members in nets.items() if len(members) > 1 or net in ports}
    for port in ports:
        if port not in RAILS and port not in nets:
            raise RouteError(f"port {port} reaches no pin")
    occupant = {(t.row, t.column): t.net for t in pins if t.net in nets}

    # a net on several rows climbs from each of its rows to the next, best in a column of its own pins
    width = max(row.columns for row in rows)
    climbs = {}
    below = [set() for _ in rows]
    for net, members in nets.items():
        used = sorted({t.row for t in members})
        for bottom, top in zip(used, used[1:]):
            x, other, last = _climb(net, members, bottom, top, occupant, width)
            climbs.setdefault(net, []).append((x, bottom, top))
            if other is not None:
                below[bottom].add((other, net))

            # the rows it crosses are taken in that column for the climbs still to come
            for r in range(bottom + 1, last):
                occupant[(r, x)] = net

    # each channel carries the nets with pins on the row under it, and the climbs that start or land in it
    spans = [dict() for _ in rows]
    for net, members in nets.items():
        for terminal in members:
            _stretch(spans[terminal.row], net, terminal.column)
        for x, bottom, top in climbs.get(net, []):
            _stretch(spans[bottom], net, x)
            _stretch(spans[top], net, x)
    tracks = [assign(spans[r], below[r]) for r in range(len(rows))]
    counts = [1 + max(t.values()) if t else 0 for t in tracks]
    return Plan(rows, nets, climbs, spans, tracks, counts)


def _climb(net, members, bottom, top, occupant, width):
    """Column of the Metal3 from the net's track over row bottom up to row top, the net whose riser it
    stands on, and the row past the last one it crosses.

    A column of the net's own pin on row top lets the climb end on that pin; any other column must
    be free on row top as well, and the end columns are kept for the rail straps. Rows between must
    be free, and on row bottom another net's pin only means that net's track must lie lower. Of the
    columns left, the one that stretches the net's tracks least wins.
    """
    feet = [t.column for t in members if t.row == bottom]
    heads = [t.column for t in members if t.row == top]
    own = set(heads)
    best = None
    for x in range(END_COLUMNS, width - END_COLUMNS):
        last = top if x in own else top + 1
        if any(occupant.get((r, x), net) != net for r in range(bottom + 1, last)):
            continue
        other = occupant.get((bottom, x), net)
        reach = max(0, min(feet) - x, x - max(feet)) + max(0, min(heads) - x, x - max(heads))
        cost = (other != net, reach, x not in own)
        if best is None or cost < best[0]:
            best = (cost, x, None if other == net else other, last)
    if best is None:
        raise RouteError(f"{net}: no column is clear from row {bottom} up to row {top}")
    return best[1:]


def _stretch(spans, net, x):
    low, high = spans.get(net, (x, x))
    spans[net] = (min(low, x), max(high, x))


def _m2_extent(cell):
    index = cell.layout().find_layer(*kit.METAL2)
    return cell.dbbox_per_layer(index) if index is not None else db.DBox()


def draw(top, plan, frame):
    """Place the rows under their channels and draw tracks, risers, climbs and the rail straps."""
    rows = plan.rows
    cells = {id(slot.cell): slot.cell for row in rows for slot in row.slots}
    m2 = db.DBox()
    for cell in cells.values():
        m2 += _m2_extent(cell.cell)
    if m2.empty():
        m2 = db.DBox(0, frame.pin, 0, frame.pin)

    # rows and channels bottom up
    levels = {}
    y = 0.0
    for index, row in enumerate(rows):
        row.y = y
        base = kit.snap_up(y + max(m2.top, frame.vdd + RAIL_PAD[1] / 2) + SPACE + kit.TRACK / 2)
        for k in range(plan.counts[index]):
            levels[(index, k)] = base + k * TRACK_PITCH
        roof = base + (plan.counts[index] - 1) * TRACK_PITCH + kit.TRACK / 2 + SPACE - m2.bottom
        wells = y + frame.well_top + ROW_GAP + kit.TAP_WIDTH / 2 + kit.PSD_OVER_TAP
        y = kit.snap_up(max(roof, wells))
    for row in rows:
        for slot in row.slots:
            top.insert(db.DCellInstArray(slot.cell.cell.cell_index(), db.DTrans(slot.column * PITCH, row.y)))

    tracks = Tracks(top, levels)
    for net, members in plan.nets.items():
        climbs = plan.climbs.get(net, [])
        for t in members:
            if any(x == t.column and bottom <= t.row <= top_row for x, bottom, top_row in climbs):
                continue
            tracks.riser(net, column(t.column), [(t.row, plan.tracks[t.row][net])], [rows[t.row].y + t.y])
        for x, bottom, top_row in climbs:
            pads = [rows[t.row].y + t.y for t in members if t.column == x and bottom <= t.row <= top_row]
            ends = [(bottom, plan.tracks[bottom][net]), (top_row, plan.tracks[top_row][net])]
            tracks.riser(net, column(x), ends, pads)
    tracks.draw()

    straps = _straps(top, rows, frame, tracks)
    return tracks, straps


def _straps(top, rows, frame, tracks):
    """Metal3 at both ends of the rows joining each rail of every row."""
    width = rows[0].columns
    places = {"VSS": (0, width - 1), "VDD": (1, width - 2)}
    straps = {}
    for net, columns in places.items():
        ys = [row.y + frame.rail(net) for row in rows]
        low, high = min(ys), max(ys)
        if high - low < MIN_LENGTH:
            high = low + MIN_LENGTH
        for k in columns:
            x = column(k)
            tracks.keep_out(net, x, low, high)
            for y in ys:
                kit.via1(top, x, y)
                kit.rect(top, kit.METAL2, x - RAIL_PAD[0] / 2, y - RAIL_PAD[1] / 2, x + RAIL_PAD[0] / 2, y + RAIL_PAD[1] / 2)
                kit.via2(top, x, y)
            straps.setdefault(net, kit.riser(top, x, low - kit.VIA_PAD / 2, high + kit.VIA_PAD / 2))
    return straps


def wires(plan, tracks, straps, ports):
    """The wire of each port for its label: a rail strap, or the port's track in its lowest channel."""
    found = {}
    for port in ports:
        if port in RAILS:
            found[port] = (straps[port], 3)
            continue
        lowest = min(r for r in range(len(plan.rows)) if port in plan.tracks[r])
        found[port] = tracks.segment((lowest, plan.tracks[lowest][port]), port)
    return found
