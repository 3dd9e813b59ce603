from dataclasses import dataclass

from jinzu.layout import kit
from jinzu.layout.channel import TRACK_PITCH, assign, extent
from jinzu.layout.gates import PITCH
from jinzu.layout.route import RouteError


@dataclass
class Stub:
    """A Metal4 drop into the bus at a column centre x, from y outside the channel.

    A stub from below rises from a Metal3 pad at y, where it takes a Via3; a stub from above
    is a Metal4 wire that already ends at y.
    """

    net: str
    x: float
    y: float
    below: bool


def column_of(x):
    k = round(x / PITCH - 0.5)
    if abs((k + 0.5) * PITCH - x) > 1e-6:
        raise RouteError(f"a stub at x={x:.3f} is off the column grid")
    return k


def plan(stubs, tracked=(), upper=(), apart=()):
    """Track of each net, counted from the bottom, and the column span of its track.

    A column with a stub from below and one from above of another net puts the lower net's
    track under the upper one's; two stubs of different nets from one side in a column stop
    the route. Nets in tracked take a track even where one straight wire would join them, nets
    in upper take tracks above those of every other net, and two nets of apart never run on
    neighbouring tracks.
    """
    spans = {}
    sides = {}
    for stub in stubs:
        k = column_of(stub.x)
        low, high = spans.get(stub.net, (k, k))
        spans[stub.net] = (min(low, k), max(high, k))
        owner = sides.setdefault((k, stub.below), stub.net)
        if owner != stub.net:
            side = "below" if stub.below else "above"
            raise RouteError(f"column {k}: stubs of {owner} and {stub.net} both come from {side}")
    below = set()
    for net in direct(stubs) - set(tracked):
        del spans[net]
    for (k, from_below), net in sides.items():
        if net not in spans:
            continue
        other = sides.get((k, not from_below))
        if from_below and other is not None and other != net:
            below.add((net, other))
    high = set(upper) & set(spans)
    below |= {(net, other) for net in spans if net not in high for other in high}
    return assign(spans, below, apart), spans


def direct(stubs):
    """Nets whose stubs all stand in one column, from both sides: one straight Metal4 wire each."""
    columns = {}
    sides = {}
    for stub in stubs:
        columns.setdefault(stub.net, set()).add(column_of(stub.x))
        sides.setdefault(stub.net, set()).add(stub.below)
    return {net for net, found in columns.items() if len(found) == 1 and len(sides[net]) == 2}


def height(tracks):
    """From the bottom of the bus to the top of its highest track."""
    return (max(tracks.values()) + 1) * TRACK_PITCH if tracks else 0.0


def draw(cell, stubs, tracks, spans, bottom):
    """Tracks above bottom, the stubs' Metal4 and their Via3s; returns each net's track.

    A net with a straight wire in plan has no track in spans and is drawn straight here.
    """
    first = kit.snap_up(bottom + kit.TRACK / 2)
    heights = {net: first + level * TRACK_PITCH for net, level in tracks.items()}
    segments = {}
    for net, (low, high) in spans.items():
        left, right = extent(low, high)
        segments[net] = kit.track(cell, left, right, heights[net], metal=3)
    straight = direct(stubs) - set(spans)
    for stub in stubs:
        if stub.net in straight:
            ys = [s.y for s in stubs if s.net == stub.net]
            kit.rect(cell, kit.METAL4, stub.x - kit.TRACK / 2, min(ys) - kit.VIA_PAD / 2, stub.x + kit.TRACK / 2, max(ys))
            if stub.below:
                kit.via3(cell, stub.x, stub.y)
            continue
        y = heights[stub.net]
        kit.rect(cell, kit.METAL4, stub.x - kit.TRACK / 2, min(y, stub.y) - kit.VIA_PAD / 2,
                 stub.x + kit.TRACK / 2, max(y, stub.y) + (kit.VIA_PAD / 2 if stub.below else 0.0))
        kit.via3(cell, stub.x, y)
        if stub.below:
            kit.via3(cell, stub.x, stub.y)
    return segments
