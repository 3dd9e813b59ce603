import argparse
import os
import random
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import pytest

from jinzu import check, placement

ROOT = Path(__file__).resolve().parents[1]

# synthetic units in dbu (0.001 um): 2 um wide, 4 um tall, 3 um pitch
UNIT_WIDTH = 2000
UNIT_HEIGHT = 4000
PITCH = 3000
RING_SPACE = 1000
RING_WIDTH = 500
ROLES = {"A": "jinzu role=A", "B": "jinzu role=B", "d": "jinzu role=dummy"}


@dataclass
class Row:
    roles: str = "dABBAd"
    shifts: dict = field(default_factory=dict)
    texts: dict = field(default_factory=dict)
    ring: str = "closed"
    placed: bool = True
    array_b: bool = False


@dataclass
class Entry:
    name: str
    pattern: str = "ABBA"
    dummies: int = 2
    guard: bool = True
    cell: str = "bbg_amp"


def write_layout(path, rows, top_name="bbg_amp", nested=False):
    layout = db.Layout()
    layout.dbu = 0.001
    activ = layout.layer(1, 0)
    top = layout.create_cell(top_name)
    parent = top
    if nested:
        parent = layout.create_cell(f"{top_name}_core")
        top.insert(db.CellInstArray(parent.cell_index(), db.Trans(db.Vector(1000, 1000))))
    unit = layout.create_cell("unit")
    unit.shapes(activ).insert(db.Box(0, 0, UNIT_WIDTH, UNIT_HEIGHT))

    for number, (name, row) in enumerate(rows.items()):
        cell = layout.create_cell(f"{top_name}__pair_{name}")
        draw_units(cell, unit, row)
        draw_ring(cell.shapes(activ), len(row.roles), row.ring)
        if row.placed:
            parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(0, number * 20000))))

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def draw_units(cell, unit, row):
    b_places = [index for index, role in enumerate(row.roles) if role == "B"]
    for index, role in enumerate(row.roles):
        if row.array_b and index in b_places:
            continue
        dx, dy = row.shifts.get(index, (0, 0))
        instance = cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(index * PITCH + dx, dy))))
        instance.set_property(1, row.texts.get(index, ROLES[role]))

    # the B units as one array instance, which the check must expand
    if row.array_b:
        start = b_places[0] * PITCH
        step = (b_places[1] - b_places[0]) * PITCH
        instance = cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(start, 0)),
                                                db.Vector(step, 0), db.Vector(0, 0), len(b_places), 1))
        instance.set_property(1, ROLES["B"])


def draw_ring(shapes, count, kind):
    if kind == "none":
        return
    left = -RING_SPACE - RING_WIDTH
    right = (count - 1) * PITCH + UNIT_WIDTH + RING_SPACE + RING_WIDTH
    bottom = -RING_SPACE - RING_WIDTH
    top = UNIT_HEIGHT + RING_SPACE + RING_WIDTH
    if kind == "small":
        right -= PITCH
    shapes.insert(db.Box(left, bottom, right, bottom + RING_WIDTH))
    shapes.insert(db.Box(left, top - RING_WIDTH, right, top))
    shapes.insert(db.Box(left, bottom, left + RING_WIDTH, top))
    if kind == "gap":
        middle = (bottom + top) // 2
        shapes.insert(db.Box(right - RING_WIDTH, bottom, right, middle - 100))
        shapes.insert(db.Box(right - RING_WIDTH, middle + 100, right, top))
    else:
        shapes.insert(db.Box(right - RING_WIDTH, bottom, right, top))


def write_spec(path, entries):
    lines = []
    for entry in entries:
        lines += ["[[pair]]", f'cell = "{entry.cell}"', f'name = "{entry.name}"', 'device = "sg13_lv_nmos"',
                  f'pattern = "{entry.pattern}"', f"dummies = {entry.dummies}",
                  f"guard = {'true' if entry.guard else 'false'}", ""]
    path.write_text("\n".join(lines))


@pytest.fixture
def run(tmp_path, capsys):
    def call(*cells):
        parser = argparse.ArgumentParser()
        check.add_arguments(parser)
        args = parser.parse_args([*cells, "--gds", str(tmp_path / "gds"), "--spec", str(tmp_path / "bbg.toml"),
                                  "--only", "placement"])
        code = check.run(args)
        return code, capsys.readouterr().out.splitlines()
    return call


def build(tmp_path, rows, entries=None, **options):
    write_layout(tmp_path / "gds" / "bbg_amp.gds", rows, **options)
    write_spec(tmp_path / "bbg.toml", entries or [Entry(name) for name in rows])


def item(lines, label, topic):
    found = [line for line in lines if line.split(" ", 3)[1:3] == [label, f"{topic}:"]]
    assert len(found) == 1, lines
    return found[0]


def assert_failed(code, lines):
    assert code != 0
    assert lines[-1].startswith("placement check failed"), lines


# good layouts

@pytest.mark.parametrize("nested", [False, True])
def test_good_pair_passes(tmp_path, run, nested):
    build(tmp_path, {"input": Row(), "load": Row()}, nested=nested)
    code, lines = run()
    assert code == 0, lines
    assert all(line.startswith("PASS") for line in lines[:-1])
    assert lines[-1].startswith("placement check passed")
    assert "uniform pitch 3 um" in item(lines, "bbg_amp/input", "pitch")
    assert "x 0 um, y 0 um" in item(lines, "bbg_amp/load", "centroid")


def test_array_instance_is_expanded(tmp_path, run):
    build(tmp_path, {"input": Row(array_b=True)})
    code, lines = run()
    assert code == 0, lines
    assert "2 A, 2 B, 2 dummy" in item(lines, "bbg_amp/input", "counts")


def test_whole_row_moved_one_dbu_passes(tmp_path, run):
    shifts = {index: (1, 1) for index in range(6)}
    build(tmp_path, {"input": Row(shifts=shifts)})
    code, lines = run()
    assert code == 0, lines


def test_no_guard_needed(tmp_path, run):
    build(tmp_path, {"input": Row(ring="none")}, [Entry("input", guard=False)])
    code, lines = run()
    assert code == 0, lines
    assert not any(" guard:" in line for line in lines)


# centroid

def test_centroid_one_dbu_off_in_x_fails(tmp_path, run):
    build(tmp_path, {"input": Row(shifts={1: (1, 0), 4: (1, 0)})})
    code, lines = run()
    assert_failed(code, lines)
    assert "FAIL" in item(lines, "bbg_amp/input", "centroid")
    assert "x 0.001 um, y 0 um" in item(lines, "bbg_amp/input", "centroid")


def test_centroid_one_dbu_off_in_y_fails(tmp_path, run):
    build(tmp_path, {"input": Row(shifts={1: (0, 1), 4: (0, 1)})})
    code, lines = run()
    assert_failed(code, lines)
    assert "x 0 um, y 0.001 um" in item(lines, "bbg_amp/input", "centroid")
    assert item(lines, "bbg_amp/input", "centroid").startswith("FAIL")


def test_row_one_dbu_off_fails(tmp_path, run):
    build(tmp_path, {"input": Row(shifts={5: (0, 1)})})
    code, lines = run()
    assert_failed(code, lines)
    assert item(lines, "bbg_amp/input", "centroid").startswith("PASS")
    line = item(lines, "bbg_amp/input", "row")
    assert line.startswith("FAIL") and "spread 0.001 um" in line


def test_centroid_half_dbu_off_fails(tmp_path, run):
    build(tmp_path, {"input": Row(shifts={4: (1, 0)})})
    code, lines = run()
    assert_failed(code, lines)
    assert "x 0.0005 um" in item(lines, "bbg_amp/input", "centroid")
    assert item(lines, "bbg_amp/input", "centroid").startswith("FAIL")


def test_centroid_kept_by_opposite_shifts_passes_centroid(tmp_path, run):
    build(tmp_path, {"input": Row(shifts={1: (1, 0), 4: (-1, 0)})})
    code, lines = run()
    assert item(lines, "bbg_amp/input", "centroid").startswith("PASS")
    assert item(lines, "bbg_amp/input", "pitch").startswith("FAIL")
    assert_failed(code, lines)


def test_aabb_against_abba_spec_fails(tmp_path, run):
    build(tmp_path, {"input": Row(roles="dAABBd")})
    code, lines = run()
    assert_failed(code, lines)
    assert item(lines, "bbg_amp/input", "centroid").startswith("FAIL")
    assert item(lines, "bbg_amp/input", "order").startswith("FAIL")


def test_aabb_built_to_an_aabb_spec_fails(tmp_path, run):
    build(tmp_path, {"input": Row(roles="dAABBd")}, [Entry("input", pattern="AABB")])
    code, lines = run()
    assert_failed(code, lines)
    assert item(lines, "bbg_amp/input", "order").startswith("PASS")
    assert item(lines, "bbg_amp/input", "counts").startswith("PASS")
    assert "x -6 um" in item(lines, "bbg_amp/input", "centroid")
    assert item(lines, "bbg_amp/input", "centroid").startswith("FAIL")


# dummies

def test_dummies_at_one_end_fail(tmp_path, run):
    build(tmp_path, {"input": Row(roles="ddABBA")})
    code, lines = run()
    assert_failed(code, lines)
    line = item(lines, "bbg_amp/input", "dummies")
    assert line.startswith("FAIL") and "2 at the left end, 0 at the right end" in line
    assert item(lines, "bbg_amp/input", "counts").startswith("PASS")


def test_dummy_in_the_middle_fails(tmp_path, run):
    build(tmp_path, {"input": Row(roles="dABdBA")})
    code, lines = run()
    assert_failed(code, lines)
    line = item(lines, "bbg_amp/input", "dummies")
    assert line.startswith("FAIL") and "1 between active units" in line


def test_missing_dummies_fail(tmp_path, run):
    build(tmp_path, {"input": Row(roles="ABBA")})
    code, lines = run()
    assert_failed(code, lines)
    assert item(lines, "bbg_amp/input", "counts").startswith("FAIL")
    assert item(lines, "bbg_amp/input", "dummies").startswith("FAIL")


# guard ring

@pytest.mark.parametrize("ring, says", [("gap", "not closed"), ("none", "0 polygons"), ("small", "not inside a hole")])
def test_bad_ring_fails(tmp_path, run, ring, says):
    build(tmp_path, {"input": Row(ring=ring)})
    code, lines = run()
    assert_failed(code, lines)
    line = item(lines, "bbg_amp/input", "guard")
    assert line.startswith("FAIL") and says in line


# pitch and largest figures, in both orders

@pytest.mark.parametrize("shifts", [{0: (-10, 0)}, {5: (10, 0)}])
def test_uneven_pitch_fails(tmp_path, run, shifts):
    build(tmp_path, {"input": Row(shifts=shifts)})
    code, lines = run()
    assert_failed(code, lines)
    line = item(lines, "bbg_amp/input", "pitch")
    assert line.startswith("FAIL") and "3 to 3.01 um" in line


@pytest.mark.parametrize("bad_first", [True, False])
def test_bad_pair_reported_in_either_order(tmp_path, run, bad_first):
    rows = {"input": Row(shifts={1: (2, 0), 4: (2, 0)}), "load": Row()}
    if not bad_first:
        rows = {"load": Row(), "input": rows["input"]}
    build(tmp_path, rows)
    code, lines = run()
    assert_failed(code, lines)
    assert item(lines, "bbg_amp/load", "centroid").startswith("PASS")
    assert "bbg_amp/input centroid" in lines[-1]
    assert "largest centroid offset 0.002 um (bbg_amp/input, x)" in lines[-1]


@pytest.mark.parametrize("larger_first", [True, False])
def test_largest_offset_of_two_bad_pairs(tmp_path, run, larger_first):
    larger = Row(shifts={1: (0, 4), 4: (0, 4)})
    smaller = Row(shifts={1: (2, 0), 4: (2, 0)})
    rows = {"input": larger, "load": smaller} if larger_first else {"load": smaller, "input": larger}
    build(tmp_path, rows)
    code, lines = run()
    assert_failed(code, lines)
    assert "largest centroid offset 0.004 um (bbg_amp/input, y)" in lines[-1]


# missing and garbled inputs

def test_missing_gds_fails(tmp_path, run):
    write_spec(tmp_path / "bbg.toml", [Entry("input")])
    code, lines = run()
    assert_failed(code, lines)
    assert "bbg_amp.gds not found" in item(lines, "bbg_amp", "layout")
    assert item(lines, "bbg_amp/input", "pair").startswith("FAIL")


def test_garbled_gds_fails(tmp_path, run):
    write_spec(tmp_path / "bbg.toml", [Entry("input")])
    noise = random.Random(7)
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "bbg_amp.gds").write_bytes(bytes(noise.getrandbits(8) for _ in range(4096)))
    code, lines = run()
    assert_failed(code, lines)
    assert "cannot be read" in item(lines, "bbg_amp", "layout")


def test_truncated_gds_fails(tmp_path, run):
    build(tmp_path, {"input": Row()})
    path = tmp_path / "gds" / "bbg_amp.gds"
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    code, lines = run()
    assert_failed(code, lines)
    assert "cannot be read" in item(lines, "bbg_amp", "layout")


def test_missing_spec_fails(tmp_path, run):
    write_layout(tmp_path / "gds" / "bbg_amp.gds", {"input": Row()})
    code, lines = run()
    assert_failed(code, lines)
    assert "bbg.toml not found" in item(lines, "spec", "read")


@pytest.mark.parametrize("text, says", [
    ("[[pair]\ncell = 'bbg_amp'\n", "cannot be read"),
    ("# no pairs yet\n", "no [[pair]] or [[caps]] entry"),
    ("pair = [1, 2]\n", "must be an array of tables"),
    ("[[pair]]\ncell = 'bbg_amp'\nname = 'input'\ndevice = 'x'\npattern = 'ABBA'\nguard = true\n",
     "'dummies' is missing"),
    ("[[pair]]\ncell = 'bbg_amp'\nname = 'input'\ndevice = 'x'\npattern = 'ABBA'\ndummies = 3\nguard = true\n",
     "cannot be split equally"),
    ("[[pair]]\ncell = 'bbg_amp'\nname = 'input'\ndevice = 'x'\npattern = 'ABCA'\ndummies = 2\nguard = true\n",
     "must be made of A and B"),
    ("[[pair]]\ncell = 'bbg_amp'\nname = 'input'\ndevice = 'x'\npattern = 'ABBA'\ndummies = 2\nguard = 'yes'\n",
     "is not a bool"),
])
def test_bad_spec_fails(tmp_path, run, text, says):
    write_layout(tmp_path / "gds" / "bbg_amp.gds", {"input": Row()})
    (tmp_path / "bbg.toml").write_text(text)
    code, lines = run()
    assert_failed(code, lines)
    assert says in item(lines, "spec", "read")


def test_listed_pair_absent_fails(tmp_path, run):
    build(tmp_path, {"input": Row()}, [Entry("input"), Entry("load")])
    code, lines = run()
    assert_failed(code, lines)
    assert "bbg_amp__pair_load not found" in item(lines, "bbg_amp/load", "instance")
    assert item(lines, "bbg_amp/input", "centroid").startswith("PASS")


def test_pair_not_instanced_fails(tmp_path, run):
    build(tmp_path, {"input": Row(placed=False)})
    code, lines = run()
    assert_failed(code, lines)
    assert "is not instanced under bbg_amp" in item(lines, "bbg_amp/input", "instance")


def test_wrong_top_cell_fails(tmp_path, run):
    write_layout(tmp_path / "gds" / "bbg_amp.gds", {"input": Row()}, top_name="bbg_other")
    write_spec(tmp_path / "bbg.toml", [Entry("input")])
    code, lines = run()
    assert_failed(code, lines)
    assert "cell bbg_amp is not found" in item(lines, "bbg_amp", "layout")


@pytest.mark.parametrize("text", ["jinzu role=C", "role=A", "jinzu role=a", ""])
def test_unparsed_property_fails(tmp_path, run, text):
    build(tmp_path, {"input": Row(texts={2: text})})
    code, lines = run()
    assert_failed(code, lines)
    line = item(lines, "bbg_amp/input", "units")
    assert line.startswith("FAIL") and "property 1" in line


def test_empty_unit_cell_fails(tmp_path, run):
    build(tmp_path, {"input": Row()})
    path = tmp_path / "gds" / "bbg_amp.gds"
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("unit").clear_shapes()
    layout.write(str(path))
    code, lines = run()
    assert_failed(code, lines)
    assert "empty unit cell" in item(lines, "bbg_amp/input", "units")


def test_cell_without_pair_entry_fails(tmp_path, run):
    build(tmp_path, {"input": Row()})
    code, lines = run("bbg_bias")
    assert_failed(code, lines)
    assert "no [[pair]] or [[caps]] entry for cell bbg_bias" in item(lines, "bbg_bias", "spec")


# command line and the project's own spec

def test_command_defaults(tmp_path):
    write_layout(tmp_path / "build" / "gds" / "bbg_amp.gds", {"input": Row()})
    (tmp_path / "specs").mkdir()
    write_spec(tmp_path / "specs" / "bbg.toml", [Entry("input")])
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "jinzu", "check", "bbg", "--only", "placement"]
    passed = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout.splitlines()[-1].startswith("placement check passed")

    (tmp_path / "build" / "gds" / "bbg_amp.gds").unlink()
    failed = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert failed.returncode != 0
    assert "placement check failed" in failed.stdout


def test_project_spec_is_readable():
    pairs = placement.read_spec(ROOT / "specs" / "bbg.toml")
    assert pairs
