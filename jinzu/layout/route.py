import os

import klayout.db as db

from jinzu.layout import kit

SPACE = 0.21
MIN_LENGTH = 0.50


class RouteError(RuntimeError):
    pass


class Tracks:
    """Horizontal Metal2 levels shared by nets in x-disjoint segments, joined by Metal3 risers.

    Every connection is recorded first; draw() then lays one segment per net and level
    and refuses two nets whose segments on a level come closer than the Metal2 space.
    """

    def __init__(self, cell, levels):
        self.cell = cell
        self.levels = dict(levels)
        self.spans = {}
        self.risers = []
        self.segments = {}

    def y(self, level):
        if level not in self.levels:
            raise RouteError(f"no level {level!r}")
        return self.levels[level]

    def reach(self, level, net, x0, x1=None, pad=kit.VIA_PAD / 2):
        """Stretch the net's segment on the level over x0..x1, plus pad at both ends."""
        x1 = x0 if x1 is None else x1
        low, high = min(x0, x1) - pad, max(x0, x1) + pad
        key = (level, net)
        old = self.spans.get(key)
        self.spans[key] = (low, high) if old is None else (min(old[0], low), max(old[1], high))

    def strip(self, mos, index, level, net):
        """A source or drain strip of mos down (or up) to a Via1 on the level."""
        x = mos.strip_x(index)
        mos.strip_to(index, self.y(level))
        self.reach(level, net, x)

    def tie(self, mos, index, level, net, tap_y):
        """A source strip run on to the tie at tap_y, with a Via1 to the rail level on the way."""
        x = mos.strip_x(index)
        mos.strip_to(index, tap_y, via=False)
        kit.via1(self.cell, x, self.y(level))
        self.reach(level, net, x)

    def gate(self, mos, level, net, x=None):
        x = mos.gate_bar.center().x if x is None else x
        mos.gate_to(x, self.y(level))
        self.reach(level, net, x)

    def keep_out(self, net, x, low, high):
        """Metal3 drawn elsewhere (a pair's own riser) that later risers must clear."""
        for other_net, other_x, other_low, other_high in self.risers:
            apart = abs(other_x - x) >= kit.TRACK + SPACE - 1e-6
            overlap = other_high > low - SPACE and other_low < high + SPACE
            if not apart and overlap and other_net != net:
                raise RouteError(f"risers of {net} and {other_net} at x={x:.3f} and {other_x:.3f} collide")
        self.risers.append((net, x, low, high))

    def riser(self, net, x, levels, pads=()):
        """Metal3 at x through the levels, with a Via2 on each and on the Metal2 pads drawn at the heights in pads."""
        ys = [self.y(level) for level in levels] + list(pads)
        low, high = min(ys), max(ys)
        self.keep_out(net, x, low, high)
        kit.riser(self.cell, x, low - kit.VIA_PAD / 2, high + kit.VIA_PAD / 2)
        for level in levels:
            kit.via2(self.cell, x, self.y(level))
            self.reach(level, net, x)
        for y in pads:
            kit.via2(self.cell, x, y)

    def draw(self):
        by_level = {}
        for (level, net), (low, high) in self.spans.items():
            if high - low < MIN_LENGTH:
                middle = (low + high) / 2
                low, high = kit.snap_down(middle - MIN_LENGTH / 2), kit.snap_down(middle - MIN_LENGTH / 2) + MIN_LENGTH
            by_level.setdefault(level, []).append((low, high, net))
        for level, pieces in by_level.items():
            pieces.sort()
            for (_, end, net), (start, _, other) in zip(pieces, pieces[1:]):
                if start - end < SPACE - 1e-6:
                    raise RouteError(f"level {level}: {net} and {other} come within {start - end:.3f} um")
            for low, high, net in pieces:
                self.segments[(level, net)] = kit.track(self.cell, low, high, self.y(level))
        return self.segments

    def segment(self, level, net):
        return self.segments[(level, net)]


def label(cell, box, net, metal=2, length=0.6):
    """Port label over the left end of a wire; the metal is drawn again in cell, under the label."""
    end = db.DBox(box.left, box.bottom, min(box.right, box.left + length), box.top)
    kit.rect(cell, kit.METAL[metal], end.left, end.bottom, end.right, end.top)
    kit.pin(cell, end, net, metal)


def write_cell(layout, top, wires, ports, output):
    """Label each port on its wire, a box on Metal2 or a (box, metal) pair, and write the layout."""
    if set(wires) != set(ports):
        raise RuntimeError(f"labels {sorted(wires)} differ from the ports {sorted(ports)}")
    for net, wire in wires.items():
        box, metal = wire if isinstance(wire, tuple) else (wire, 2)
        label(top, box, net, metal)

    # cells drawn for trial placements and never used would stand as more top cells
    for index in [cell.cell_index() for cell in layout.top_cells() if cell.cell_index() != top.cell_index()]:
        layout.prune_cell(index, -1)

    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    box = top.dbbox()
    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um = {box.area():.1f} um2, written to {output}")
