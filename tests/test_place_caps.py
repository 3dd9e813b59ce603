import argparse
import json
import math
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from jinzu import check
from jinzu.cli import main
from jinzu.layout import caps

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = "16:15:32:32"
SIZED = "16:15:29:35"
COUNTS = [NOMINAL, "16:8+4+2+1:30:30", "16:15:34:34", "16:15:32:28", "15:15:32:32", "16:7:32:32", "4:3:4:4"]
UNEVEN = [SIZED, "16:15:35:29", "16:15:31:33", "16:15:29:32", "16:15:32:31", "8:7:15:17", "4:3:5:5"]


def one_line_error(capsys):
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1
    return lines[0]


# counts

@pytest.mark.parametrize("text, bits", [("16:15:32:32", (1, 2, 4, 8)), ("16:8+4+2+1:32:32", (1, 2, 4, 8)),
                                        ("16:1:2:2", (1,)), ("16:4+2+2:32:32", (2, 2, 4))])
def test_counts_are_read(text, bits):
    counts = caps.parse_counts(text)
    assert counts.c2 == bits
    assert caps.parse_counts(counts.text()) == counts


@pytest.mark.parametrize("text, says", [
    ("16:15:32", "must be C1:C2:C3:CF"),
    ("16:12:32:32", "cannot be split in binary bits"),
    ("16:0:32:32", "cannot be split in binary bits"),
    ("16:x:32:32", "is not a whole number"),
    ("16:8++1:32:32", "is not a whole number"),
    ("0:15:32:32", "at least one"),
    ("16:15:0:32", "at least one"),
])
def test_bad_counts_refused(text, says):
    with pytest.raises(caps.CapError, match=says):
        caps.parse_counts(text)


@pytest.mark.parametrize("counts", [{"c1": 16, "c2": 15, "c3": 32, "cf": 32},
                                    {"c1": 16, "c2": [1, 2, 4, 8], "c3": 32, "cf": 32}, NOMINAL])
def test_dummy_count_takes_any_form(counts):
    assert caps.dummy_count(counts) == 62


@pytest.mark.parametrize("counts", [{"c1": 16, "c3": 32, "cf": 32}, {"c1": 16, "c2": "many", "c3": 32, "cf": 32},
                                    {"c1": 16, "c2": 15, "c3": 32.0, "cf": 32}, 7])
def test_garbled_counts_refused(counts):
    with pytest.raises(caps.CapError):
        caps.dummy_count(counts)


# plan

def moments(plan):
    """First moment of each (bank, capacitor) about the centre, in slots."""
    middle = ((plan.columns - 1) / 2, (len(plan.rows) - 1) / 2)
    found = {}
    for (j, i), (capacitor, bank) in plan.slots.items():
        if capacitor != "dummy":
            x, y = found.get((bank, capacitor), (0.0, 0.0))
            found[(bank, capacitor)] = (x + j - middle[0], y + i - middle[1])
    return found


@pytest.mark.parametrize("text", COUNTS + UNEVEN)
def test_plan_keeps_counts_and_centroids(text):
    plan = caps.make_plan(text)
    counts = caps.parse_counts(text)
    drawn = {}
    for capacitor, bank in plan.slots.values():
        drawn[(bank, capacitor)] = drawn.get((bank, capacitor), 0) + 1
    for bank in "AB":
        for capacitor, units in counts.capacitors():
            assert drawn[(bank, capacitor)] == units
    odd = {name for name, units in counts.capacitors() if units % 2 and caps.group_of(name) == "S"}
    uneven = counts.c3 % 2 or counts.cf % 2
    for (bank, capacitor), (x, y) in moments(plan).items():
        if capacitor in odd:
            assert abs(x) <= 0.5 * len(odd) and abs(y) <= len(plan.rows) / 2
        elif uneven and capacitor in ("C3", "CF"):
            assert math.hypot(x, y) <= caps.UNEVEN_MOMENT + 1e-9, (bank, capacitor)
        else:
            assert (x, y) == (0, 0), (bank, capacitor)
    assert drawn[(None, "dummy")] == plan.dummies == caps.dummy_count(text)


def test_sized_counts_take_the_narrowest_array_within_the_moment():
    plan = caps.make_plan(SIZED)
    assert (plan.columns, len(plan.rows), plan.dummies) == (18, 12, 90)
    worst = max(math.hypot(x, y) for (bank, capacitor), (x, y) in moments(plan).items() if capacitor in ("C3", "CF"))
    assert worst < 1
    counts = caps.parse_counts(SIZED)
    for columns in (16, 17):
        with pytest.raises(caps.UnevenError, match="first moments within"):
            caps._plan_at(counts, ("A", "B"), columns, 1, 1, [(n, u) for n, u in counts.capacitors()
                                                              if caps.group_of(n) == "S"], ["C2.0"])


def test_a_moment_bound_just_under_the_best_widens_the_array(monkeypatch):
    plan = caps.make_plan(SIZED)
    best = max(math.hypot(x, y) for (bank, capacitor), (x, y) in moments(plan).items() if capacitor in ("C3", "CF"))
    monkeypatch.setattr(caps, "UNEVEN_MOMENT", best - 1e-3)
    wider = caps.make_plan(SIZED)
    assert wider.columns > plan.columns
    monkeypatch.setattr(caps, "UNEVEN_MOMENT", best + 1e-3)
    assert caps.make_plan(SIZED).columns == plan.columns


def test_uneven_counts_that_fit_no_width_are_refused(monkeypatch):
    monkeypatch.setattr(caps, "UNEVEN_MOMENT", 0.1)
    with pytest.raises(caps.CapError, match="no split of 29 C3 and 35 CF units"):
        caps.make_plan(SIZED)


@pytest.mark.parametrize("text", COUNTS + UNEVEN)
def test_every_run_of_c3_and_cf_leaves_or_is_joined(text):
    plan = caps.make_plan(text)
    count = len(plan.rows)
    for bank in "AB":
        side = plan.side(bank)
        rows = [i for i, row in enumerate(plan.rows) if row.bank == bank and row.group != "S"]
        runs = {(i, k): run for i in rows for k, run in enumerate(caps._runs(plan, bank, i))}
        reached = set()
        for place in plan.exits:
            if plan.slots[(place.column, place.row)][1] != bank:
                continue
            key = next(key for key, run in runs.items() if key[0] == place.row and run[1] <= place.column <= run[2])
            beyond = range(place.column + 1, plan.columns) if side > 0 else range(place.column)
            units = [j for j in beyond if plan.slots[(j, place.row)][0] != "dummy"]
            assert (place.kind == "side" and not units) or (place.kind == "ring" and place.row in (0, count - 1))
            reached.add(key)
        for _ in rows:
            for j, i in plan.joins:
                low, high = plan.slots[(j, i)], plan.slots[(j, i + 1)]
                if low[1] != bank:
                    continue
                assert low == high and low[0] in ("C3", "CF")
                keys = [key for key, run in runs.items() if key[0] in (i, i + 1) and run[1] <= j <= run[2]]
                if any(key in reached for key in keys):
                    reached.update(keys)
        assert reached == set(runs), (bank, sorted(set(runs) - reached))
    if not (plan.counts.c3 % 2 or plan.counts.cf % 2):
        assert plan.joins == [] and {place.kind for place in plan.exits} == {"side"}


def test_routes_refuse_a_run_with_no_way_out():
    plan = caps.make_plan(NOMINAL)
    runs = {4: [("C3", 0, 9), ("CF", 10, 15)], 5: [("C3", 0, 15)], 6: [("CF", 0, 15)], 7: [("C3", 0, 15)]}
    with pytest.raises(caps.CapError, match="CF units of bank A in row 4, columns 10 to 15, have no way out"):
        caps._routes(plan, "A", runs)

    # the same run joined to its own capacitor in the row above, or drawn in the first row next to the ring
    runs[5] = [("CF", 0, 15)]
    joins, exits = caps._routes(plan, "A", runs)
    assert joins == [(10, 4)] and all(place.kind == "side" for place in exits)
    runs = {0: [("CF", 0, 5), ("C3", 6, 9), ("CF", 10, 15)], 1: [("C3", 0, 15)]}
    joins, exits = caps._routes(plan, "B", runs)
    assert caps.Exit(15, 0, "side") in exits and caps.Exit(15, 1, "side") in exits
    assert joins == [(9, 0)] and caps.Exit(5, 0, "ring") in exits
    runs[1] = [("CF", 0, 2), ("C3", 3, 15)]
    joins, exits = caps._routes(plan, "B", runs)
    assert sorted(joins) == [(2, 0), (9, 0)] and [place for place in exits if place.kind == "ring"] == [caps.Exit(5, 0, "ring")]


def test_routes_refuse_rows_that_share_no_column():
    plan = caps.make_plan(NOMINAL)
    with pytest.raises(caps.CapError, match="rows 0 and 1 of bank B have no column with a unit in both"):
        caps._routes(plan, "B", {0: [("CF", 0, 6)], 1: [("C3", 8, 15)]})


@pytest.mark.parametrize("text", COUNTS)
def test_odd_units_are_point_symmetric_and_joined(text):
    plan = caps.make_plan(text)
    columns, count = plan.columns, len(plan.rows)
    for lower, upper in plan.links:
        assert plan.slots[lower][1] == plan.slots[upper][1] == "B"
        mirror = (columns - 1 - lower[0], count - 1 - lower[1])
        assert plan.slots[mirror][0] == plan.slots[lower][0] and plan.slots[mirror][1] == "A"
        assert upper == (lower[0], lower[1] + 1)


@pytest.mark.parametrize("text", COUNTS + UNEVEN)
def test_ring_is_complete_and_spares_sit_at_row_ends(text):
    plan = caps.make_plan(text)
    columns, count = plan.columns, len(plan.rows)
    for j in range(-1, columns + 1):
        for i in range(-1, count + 1):
            assert (j, i) in plan.slots
    assert plan.dummies == (columns + 2) * (count + 2) - columns * count + plan.spares
    for i in range(count):
        row = [plan.slots[(j, i)][0] == "dummy" for j in range(columns)]
        inner = row.index(False), len(row) - row[::-1].index(False)
        assert not any(row[inner[0]:inner[1]]), (i, row)


@pytest.mark.parametrize("text", COUNTS + UNEVEN)
def test_rows_keep_each_node_f_together(text):
    plan = caps.make_plan(text)
    first, second = plan.blocks("A"), plan.blocks("B")
    assert len(first) == 1 and len(second) == 2
    middle = len(plan.rows) // 2
    assert first[0][0] < middle <= first[0][-1]
    for block in first + second:
        for i in block[:-1]:
            assert plan.shared(i)
    for i in range(len(plan.rows) - 1):
        banks = {plan.rows[i].bank, plan.rows[i + 1].bank}
        if len(banks) == 2:
            assert {plan.rows[i].group, plan.rows[i + 1].group} == {"S"}


def test_nominal_plan():
    plan = caps.make_plan(NOMINAL)
    assert (plan.columns, len(plan.rows)) == (16, 12)
    assert (plan.dummies, plan.spares) == (62, 2)
    assert [(row.bank, row.group) for row in plan.rows[6:]] == [("A", "CF"), ("A", "C3"), ("A", "S"), ("B", "S"),
                                                               ("B", "C3"), ("B", "CF")]
    assert plan.slots[(7, 3)] == ("C2.0", "A") and plan.slots[(8, 8)] == ("C2.0", "B")
    assert plan.bridges == [(8, 7, 9)]


@pytest.mark.parametrize("text, banks, says", [
    ("2:1:2:2", ("A", "B"), "have no column with a unit in both"),
    (NOMINAL, ("A",), "draws two banks"),
    (NOMINAL, ("A", "A"), "draws two banks"),
])
def test_plan_refusals(text, banks, says):
    with pytest.raises(caps.CapError, match=says):
        caps.make_plan(text, banks)


def test_schematic_counts(tmp_path):
    path = tmp_path / "a.spice"
    path.write_text(".subckt other X\nXC1 SUMA P1A cap_cmim w=4u l=4u\n.ends\n"
                    ".subckt a VSS\nXC1A_0 SUMA P1A cap_cmim w=4.5u l=4.5u\nXC2B3_0 SUMB P2B3 cap_cmim w=4.5u\n"
                    "+ l=4.5u\nXD VSS VSS cap_cmim w=4.5u l=4.5u\nXM1 A B C D sg13_lv_nmos w=1u l=1u\n.ends\n")
    found, dummies, size = caps.schematic_counts(path, "a")
    assert found == {"A": {"C1": 1}, "B": {"C2.3": 1}}
    assert dummies == 1 and size == ("4.5u", "4.5u")


# command line

@pytest.mark.parametrize("words, says", [
    (["--banks", "1"], "draws two banks"),
    (["--w", "4.5x"], "is not a size"),
    (["--l", "4.555u"], "10 nm grid"),
])
def test_command_refuses(tmp_path, capsys, words, says):
    output = tmp_path / "a.gds"
    assert main(["place", "caps", NOMINAL, *words, "--output", str(output)]) == 2
    assert says in one_line_error(capsys)
    assert not output.exists()


@pytest.mark.parametrize("text", ["16:12:32:32", "2:1:2:2", "16:15"])
def test_command_refuses_counts(tmp_path, capsys, text):
    assert main(["place", "caps", text, "--output", str(tmp_path / "a.gds")]) == 2
    assert one_line_error(capsys).startswith("jinzu place caps: ")


# drawn arrays

def read(path):
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.properties_enabled = True
    layout.read(str(path), options)
    return layout


def write_schematic(path, counts):
    lines = [".subckt bbg_adder VSS"]
    for bank in "AB":
        for capacitor, units in counts.capacitors():
            top, bottom = caps.Nets().plates(capacitor, bank)
            lines += [f"XC{capacitor}{bank}_{k} {top} {bottom} cap_cmim w=4.5u l=4.5u" for k in range(units)]
    path.write_text("\n".join(lines + [".ends bbg_adder", ""]))


@pytest.mark.parametrize("text", [NOMINAL, "4:3:4:4", SIZED, "16:15:29:32"])
def test_drawn_array_passes_the_placement_check(tmp_path, capsys, text):
    output = tmp_path / "array.gds"
    assert main(["place", "caps", text, "--output", str(output)]) == 0
    layout = read(output)
    array = layout.cell("bbg_adder__caps_array")
    plan = caps.make_plan(text)
    roles = [inst.property(1) for inst in array.each_inst()]
    assert roles.count("jinzu cap=dummy") == plan.dummies
    assert len(roles) == len(plan.slots)

    # every net is labelled once, on a terminal at the edge of the array
    box = array.dbbox()
    labels = {}
    for shape in array.shapes(layout.layer(30, 25)).each():
        labels.setdefault(shape.text_string, []).append(shape.dtext.position())
    nets = ["VSS"] + [net for bank in "AB" for net in caps.Nets().of_bank(plan.counts, bank)]
    assert sorted(labels) == sorted(nets)
    for pins in labels.values():
        assert len(pins) == 1
    for pin in array.shapes(layout.layer(30, 2)).each():
        edge = pin.dbox
        assert min(abs(edge.bottom - box.bottom), abs(edge.left - box.left), abs(edge.right - box.right)) < 1e-6

    # the same array placed in a top cell passes the project's own check
    top = layout.create_cell("bbg_adder")
    top.insert(db.CellInstArray(array.cell_index(), db.Trans(db.Vector(10000, -5000))))
    (tmp_path / "gds").mkdir()
    layout.write(str(tmp_path / "gds" / "bbg_adder.gds"))
    write_schematic(tmp_path / "bbg_adder.spice", plan.counts)
    (tmp_path / "bbg.toml").write_text(f'schematics = "{tmp_path}/{{cell}}.spice"\n[[caps]]\ncell = "bbg_adder"\n'
                                       'name = "array"\nbanks = ["A", "B"]\nmoment_max = 20.0\n')
    parser = argparse.ArgumentParser()
    check.add_arguments(parser)
    args = parser.parse_args(["--gds", str(tmp_path / "gds"), "--spec", str(tmp_path / "bbg.toml"), "--only", "placement"])
    code = check.run(args)
    out = capsys.readouterr().out.splitlines()
    assert code == 0, out
    assert out[-1].startswith("placement check passed: 6 items on 1 capacitor array")


API = """
import json, sys
sys.path.insert(0, root)
from jinzu.layout import caps, kit
layout = kit.new_layout()
placed = caps.place_caps(layout, caps.CapRequest(counts=caps.parse_counts(counts), grid=float(grid)))
box = placed.bbox
print(json.dumps({"bbox": [box.left, box.bottom, box.right, box.top], "cell": placed.cell.name,
                  "units": len(placed.units), "pitch": placed.pitch,
                  "terminals": {net: [[layer, b.left, b.bottom, b.right, b.top] for layer, b in boxes]
                                for net, boxes in placed.terminals.items()}}))
"""


def test_api_gives_terminals_at_the_edge(tmp_path):
    script = tmp_path / "api.py"
    script.write_text(API)
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))
    done = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"root={ROOT}", "-rd", f"counts={NOMINAL}",
                           "-rd", "grid=0"], env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = json.loads(done.stdout.strip().splitlines()[-1])
    left, bottom, right, top = found["bbox"]
    assert found["cell"] == "bbg_adder__caps_array" and found["units"] == 252
    assert found["pitch"] == [5.95, 6.5]
    assert set(found["terminals"]) == {"VSS"} | {net for bank in "AB"
                                                 for net in caps.Nets().of_bank(caps.parse_counts(NOMINAL), bank)}
    for net, boxes in found["terminals"].items():
        for layer, x0, y0, x1, y1 in boxes:
            assert layer == "Metal3"
            assert abs(y0 - bottom) < 1e-6 or abs(x0 - left) < 1e-6 or abs(x1 - right) < 1e-6, net
    assert abs((left + right) / 2) < 1e-6 and (right - left, top - bottom) == pytest.approx((130.75, 90.8))


def test_terminals_on_a_grid(tmp_path):
    script = tmp_path / "api.py"
    script.write_text(API)
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))
    done = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"root={ROOT}", "-rd", f"counts={SIZED}",
                           "-rd", "grid=0.51"], env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = json.loads(done.stdout.strip().splitlines()[-1])
    bottom = found["bbox"][1]
    xs = [(x0 + x1) / 2 for boxes in found["terminals"].values() for _, x0, y0, x1, y1 in boxes if abs(y0 - bottom) < 1e-6]
    assert len(xs) == 15
    for x in xs:
        assert abs(x / 0.51 - round(x / 0.51)) < 1e-6, x
    assert min(abs(a - b) for a in xs for b in xs if a != b) >= 0.51 - 1e-6


@pytest.mark.parametrize("grid", [-0.5, "0.51", True])
def test_a_bad_grid_is_refused(grid):
    with pytest.raises(caps.CapError, match="grid"):
        caps.CapRequest(counts=NOMINAL, grid=grid).check()
