from types import SimpleNamespace

import pytest

from jinzu.layout import channel
from jinzu.layout.gates import GateCell, Pin, column
from jinzu.layout.route import RouteError


def gate(name, **nets):
    return SimpleNamespace(name=name, nets=nets)


def row(*slots):
    """A row from (column, {net: pin height}) pairs, one single-pin cell for each pin; columns 0 and 1 and
    the last two are the rail straps'."""
    placed = channel.Row()
    for index, (where, nets) in enumerate(slots):
        pins = [Pin(net, column(0), y) for net, y in nets.items()]
        placed.slots.append(channel.Slot(gate(f"X{index}", **{net: net for net in nets}), GateCell(None, 1, pins), where))
    placed.columns = 1 + max(where for where, _ in slots) + channel.END_COLUMNS
    return placed


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_overlapping_nets_take_two_tracks(first, second):
    spans = {first: (0, 4), second: (2, 6)}
    tracks = channel.assign(spans, set())
    assert sorted(tracks.values()) == [0, 1]
    assert tracks[first] == 0


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_nets_apart_share_a_track(first, second):
    spans = {first: (0, 2), second: (3, 6)} if first == "A" else {first: (3, 6), second: (0, 2)}
    assert set(channel.assign(spans, set()).values()) == {0}


def test_shortest_segment_needs_a_free_column():
    # one column draws 0.5 um of Metal2, which comes within 0.115 um of the next column's via pad
    assert sorted(channel.assign({"A": (0, 0), "B": (1, 3)}, set()).values()) == [0, 1]
    assert set(channel.assign({"A": (0, 0), "B": (2, 3)}, set()).values()) == {0}


@pytest.mark.parametrize("lower, upper", [("A", "B"), ("B", "A")])
def test_constraint_orders_tracks(lower, upper):
    tracks = channel.assign({"A": (0, 4), "B": (6, 9), "C": (2, 7)}, {(lower, upper)})
    assert tracks[lower] < tracks[upper]
    assert len(set(tracks.values())) >= 2


def test_cycle_cannot_be_routed():
    with pytest.raises(RouteError, match="cycle"):
        channel.assign({"A": (0, 4), "B": (2, 6)}, {("A", "B"), ("B", "A")})


def test_constraint_on_unknown_net_fails():
    with pytest.raises(RouteError, match="no segment"):
        channel.assign({"A": (0, 4)}, {("A", "Z")})


def test_two_pins_in_one_column_fail():
    with pytest.raises(RouteError, match="column 3"):
        channel.terminals([row((3, {"A": 1.0}), (3, {"B": 1.0}))])


def test_pin_off_the_grid_fails():
    placed = row((3, {"A": 1.0}))
    placed.slots[0].cell.pins[0].x = column(0) + 0.1
    with pytest.raises(RouteError, match="off the column grid"):
        channel.terminals([placed])


def test_port_without_pin_fails():
    with pytest.raises(RouteError, match="port Z"):
        channel.plan([row((2, {"A": 1.0}), (5, {"A": 1.0}))], ports=["VDD", "A", "Z"])


def test_net_on_two_rows_climbs_on_its_own_pin_inside_its_tracks():
    bottom = row((2, {"A": 1.0}), (4, {"B": 1.0}), (7, {"A": 1.0}), (8, {"B": 1.0}))
    top = row((5, {"A": 1.0}), (9, {"A": 1.0}))
    plan = channel.plan([bottom, top])
    assert plan.climbs["A"] == [(5, 0, 1)]
    assert plan.tracks[0]["A"] == 0


def test_climb_that_stretches_least_wins_over_its_own_pin():
    bottom = row((2, {"A": 1.0}), (4, {"B": 1.0}), (6, {"A": 1.0}), (9, {"B": 1.0}))
    top = row((4, {"A": 1.0}), (12, {"A": 1.0}))
    plan = channel.plan([bottom, top])
    assert plan.climbs["A"] == [(5, 0, 1)]


def test_climb_over_another_pin_orders_the_tracks():
    # every column is taken, so A climbs from its pin on the top row over B's pin below
    bottom = row((2, {"A": 1.0}), (3, {"B": 1.0}), (4, {"C": 1.0}), (5, {"B": 1.0}), (6, {"C": 1.0}))
    top = row((2, {"D": 1.0}), (3, {"D": 1.0}), (4, {"D": 1.0}), (5, {"A": 1.0}), (6, {"D": 1.0}))
    plan = channel.plan([bottom, top])
    assert plan.climbs["A"] == [(5, 0, 1)]
    assert plan.tracks[0]["B"] < plan.tracks[0]["A"]


def test_climb_through_a_free_column():
    bottom = row((2, {"A": 1.0}), (3, {"B": 1.0}), (5, {"B": 1.0}))
    top = row((3, {"A": 1.0}), (5, {"C": 1.0}))
    plan = channel.plan([bottom, top])
    assert plan.climbs["A"] == [(2, 0, 1)]


def test_two_climbs_never_share_a_column():
    bottom = row((2, {"A": 1.0}), (3, {"B": 1.0}), (5, {"C": 1.0}), (6, {"C": 1.0}))
    top = row((2, {"B": 1.0}), (3, {"A": 1.0}), (5, {"D": 1.0}), (6, {"D": 1.0}))
    plan = channel.plan([bottom, top])
    assert plan.climbs["A"] == [(4, 0, 1)]
    assert plan.climbs["B"] == [(2, 0, 1)]
    assert plan.tracks[0]["A"] < plan.tracks[0]["B"]


def test_net_that_cannot_climb_fails():
    rows = [row((2, {"A": 1.0}), (3, {"X": 1.0}), (4, {"X": 1.0})),
            row((2, {"B": 1.0}), (3, {"B": 1.0}), (4, {"B": 1.0})),
            row((2, {"A": 1.0}), (3, {"Y": 1.0}), (4, {"Y": 1.0}))]
    with pytest.raises(RouteError, match="A: no column"):
        channel.plan(rows)


def test_crossing_climbs_cannot_be_routed():
    # A must pass under B at column 3 and B under A at column 4
    bottom = row((2, {"A": 1.0}), (3, {"B": 1.0}), (4, {"A": 1.0}), (5, {"B": 1.0}))
    top = row((2, {"C": 1.0}), (3, {"A": 1.0}), (4, {"B": 1.0}), (5, {"C": 1.0}))
    with pytest.raises(RouteError, match="cycle"):
        channel.plan([bottom, top])


def test_three_rows_climb_row_by_row():
    rows = [row((2, {"A": 1.0}), (3, {"X": 1.0})),
            row((2, {"Y": 1.0}), (3, {"A": 1.0})),
            row((2, {"A": 1.0}), (3, {"Z": 1.0}))]
    plan = channel.plan(rows)
    assert [(bottom, top) for _, bottom, top in plan.climbs["A"]] == [(0, 1), (1, 2)]


def test_split_keeps_instances_whole_and_balances():
    cells = [(gate(name), GateCell(None, width, [])) for name, width in
             [("X1", 4), ("X2/A", 3), ("X2/B", 3), ("X3", 4), ("X4", 2)]]
    rows = channel.split(cells, 2)
    assert [[g.name for g, _ in r] for r in rows] == [["X1", "X2/A", "X2/B"], ["X3", "X4"]]


def test_split_into_too_many_rows_fails():
    cells = [(gate("X1"), GateCell(None, 2, [])), (gate("X2"), GateCell(None, 2, []))]
    with pytest.raises(RouteError, match="3 rows"):
        channel.split(cells, 3)


class Library:
    """Two-column inverters with A and Y pins, and empty rail cells."""

    def get(self, gate):
        return GateCell(None, 2, [Pin("A", column(0), 1.0), Pin("Y", column(1), 1.0)])

    def end(self, columns, side):
        return GateCell(None, columns, [])


def chain(order):
    return [gate(f"X{k}", A=f"n{k}", Y=f"n{k + 1}") for k in order]


def tracks_of(gates, rows=1):
    return sum(channel.plan(channel.place(gates, Library(), rows)).counts)


def test_arrange_untangles_a_chain():
    scrambled = chain([0, 5, 1, 4, 2, 3])
    arranged = channel.arrange(scrambled, Library(), 1)
    assert sorted(g.name for g in arranged) == sorted(g.name for g in scrambled)
    assert tracks_of(arranged) < tracks_of(scrambled)
    assert tracks_of(arranged) == 1


def test_arrange_keeps_an_order_that_is_already_best():
    straight = chain(range(6))
    assert [g.name for g in channel.arrange(straight, Library(), 1)] == [g.name for g in straight]


def test_snake_puts_the_cut_one_above_the_other():
    rows = channel.place(chain(range(4)), Library(), 2)
    first = [s for s in rows[0].slots if s.gate]
    second = [s for s in rows[1].slots if s.gate]
    assert [s.gate.name for s in first] == ["X0", "X1"]
    assert [s.gate.name for s in second] == ["X3", "X2"]
    assert first[-1].column == second[-1].column


class Clashing(Library):
    def get(self, gate):
        return GateCell(None, 2, [Pin("A", column(0), 1.0), Pin("Y", column(0), 2.0)])


def test_arrange_with_no_routable_order_fails():
    with pytest.raises(RouteError, match="pins of"):
        channel.arrange(chain(range(3)), Clashing(), 1)


def test_lone_pin_is_routed_only_for_a_port():
    placed = [row((2, {"A": 1.0}), (4, {"A": 1.0}), (6, {"B": 1.0}))]
    assert sorted(channel.plan(placed).nets) == ["A"]
    assert sorted(channel.plan(placed, ports=["A", "B"]).nets) == ["A", "B"]
