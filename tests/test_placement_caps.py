import argparse
import math
import random
from dataclasses import dataclass, field

import klayout.db as db
import pytest

from jinzu import check

# synthetic units in dbu: a 5.7 um Metal5 plate under a TopMetal1 plate, 6 um pitch
PLATE = 5700
PITCH = 6000
METAL4 = (50, 0)
VIA4 = (66, 0)
ACTIV = (1, 0)

# point-symmetric 4 x 4 core, top row first; the two C2.0 units are the only ones off the centroid
CORE = [
    "C3A CFA CFB C3B".split(),
    "C1A C2.0A d C1B".split(),
    "C1B d C2.0B C1A".split(),
    "C3B CFB CFA C3A".split(),
]
MOMENT = math.hypot(PITCH / 2, PITCH / 2) / 1000


@dataclass
class Array:
    core: list = field(default_factory=lambda: [row[:] for row in CORE])
    ring: bool = True
    drop: tuple = ()
    shifts: dict = field(default_factory=dict)
    texts: dict = field(default_factory=dict)
    shapes: list = field(default_factory=list)
    reverse: bool = False
    placed: bool = True
    nested: bool = False
    top_shapes: list = field(default_factory=list)


def grid(array):
    """(column, row from the bottom) -> token, the ring included."""
    rows = len(array.core)
    columns = len(array.core[0])
    slots = {}
    for r, row in enumerate(array.core):
        for j, token in enumerate(row):
            slots[(j, rows - 1 - r)] = token
    if array.ring:
        for j in range(-1, columns + 1):
            for i in range(-1, rows + 1):
                if j in (-1, columns) or i in (-1, rows):
                    slots[(j, i)] = "d"
    for slot in array.drop:
        slots.pop(slot)
    return slots


def role(token):
    if token == "d":
        return "jinzu cap=dummy"
    return f"jinzu cap={token[:-1]} bank={token[-1]}"


def write_layout(path, array, top_name="bbg_adder"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    unit = layout.create_cell("unit")
    unit.shapes(layout.layer(67, 0)).insert(db.Box(0, 0, PLATE, PLATE))
    unit.shapes(layout.layer(126, 0)).insert(db.Box(960, 960, PLATE - 960, PLATE - 960))
    cell = layout.create_cell("bbg_adder__caps_array")
    slots = sorted(grid(array).items(), reverse=array.reverse)
    for (j, i), token in slots:
        dx, dy = array.shifts.get((j, i), (0, 0))
        instance = cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(j * PITCH + dx, i * PITCH + dy))))
        instance.set_property(1, array.texts.get((j, i), role(token)))
    for spec, box in array.shapes:
        cell.shapes(layout.layer(*spec)).insert(box)
    parent = top
    if array.nested:
        parent = layout.create_cell(f"{top_name}_core")
        top.insert(db.CellInstArray(parent.cell_index(), db.Trans(db.Vector(7000, 3000))))
    if array.placed:
        parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(50000, 20000))))
    for spec, box in array.top_shapes:
        top.shapes(layout.layer(*spec)).insert(box)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def write_schematic(path, counts):
    """counts: {bank: {capacitor: units}}, written as cap_cmim instances on the array's nets."""
    lines = [".subckt bbg_adder VSS"]
    for bank, found in counts.items():
        for capacitor, units in found.items():
            top, bottom = {"C1": (f"SUM{bank}", f"P1{bank}"), "C3": (f"F{bank}", f"SUM{bank}"),
                           "CF": (f"F{bank}", f"PF{bank}")}.get(capacitor, (f"SUM{bank}", f"P2{bank}{capacitor[3:]}"))
            lines += [f"XC{capacitor}{bank}_{k} {top} {bottom} cap_cmim w=4.5u l=4.5u" for k in range(units)]
    lines.append("XM1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1")
    path.write_text("\n".join(lines + [".ends bbg_adder", ""]))


COUNTS = {bank: {"C1": 2, "C2.0": 1, "C3": 2, "CF": 2} for bank in "AB"}


def write_spec(path, moment_max=5.0, extra=""):
    path.write_text(f'schematics = "{path.parent}/design/{{cell}}.spice"\n\n'
                    f'[[caps]]\ncell = "bbg_adder"\nname = "array"\nbanks = ["A", "B"]\n'
                    f"moment_max = {moment_max}\n{extra}")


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


def build(tmp_path, array=None, counts=COUNTS, moment_max=5.0):
    write_layout(tmp_path / "gds" / "bbg_adder.gds", array or Array())
    (tmp_path / "design").mkdir(exist_ok=True)
    write_schematic(tmp_path / "design" / "bbg_adder.spice", counts)
    write_spec(tmp_path / "bbg.toml", moment_max)


def item(lines, topic, label="bbg_adder/array"):
    found = [line for line in lines if line.split(" ", 3)[1:3] == [label, f"{topic}:"]]
    assert len(found) == 1, lines
    return found[0]


def assert_failed(code, lines):
    assert code != 0
    assert lines[-1].startswith("placement check failed"), lines


# a good array

@pytest.mark.parametrize("reverse", [False, True])
def test_good_array_passes(tmp_path, run, reverse):
    build(tmp_path, Array(reverse=reverse))
    code, lines = run()
    assert code == 0, lines
    assert all(line.startswith("PASS") for line in lines[:-1])
    assert "14 units as in" in item(lines, "counts") and "22 dummies" in item(lines, "counts")
    assert "36 units on a 6 by 6 um grid" in item(lines, "grid")
    assert f"largest moment {MOMENT:.4f}" in item(lines, "centroid")
    assert lines[-1].startswith("placement check passed: 6 items on 1 capacitor array")


# centroid

@pytest.mark.parametrize("limit, passes", [(round(MOMENT, 4) - 0.0001, False), (round(MOMENT, 4) + 0.0001, True)])
def test_moment_limit(tmp_path, run, limit, passes):
    build(tmp_path, moment_max=limit)
    code, lines = run()
    assert item(lines, "centroid").startswith("PASS" if passes else "FAIL")
    assert (code == 0) == passes


def swapped(first, second):
    array = Array()
    (r0, c0), (r1, c1) = first, second
    array.core[r0][c0], array.core[r1][c1] = array.core[r1][c1], array.core[r0][c0]
    return array


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("larger", ["A", "B"])
def test_largest_moment_named_in_either_order(tmp_path, run, larger, reverse):
    # one C1 unit of a bank moves two pitches into a spare slot, one of the other bank one pitch
    array = Array(reverse=reverse)
    array.core[1][0], array.core[1][2] = "d", "C1A"
    array.core[2][0], array.core[2][1] = "d", "C1B"
    if larger == "B":
        array.core = [[token.translate(str.maketrans("AB", "BA")) for token in row] for row in array.core]
    build(tmp_path, array)
    code, lines = run()
    assert_failed(code, lines)
    line = item(lines, "centroid")
    assert line.startswith("FAIL") and f"C1 of bank {larger}" in line and "largest moment 9.4286 um" in line
    assert f"(bbg_adder/array, C1 of bank {larger})" in lines[-1]


def test_unit_swapped_between_capacitors_fails(tmp_path, run):
    build(tmp_path, swapped((0, 0), (0, 1)))
    code, lines = run()
    assert_failed(code, lines)
    line = item(lines, "centroid")
    assert line.startswith("FAIL") and "largest moment 6 um" in line


# ring

@pytest.mark.parametrize("hole", [(-1, 2), (4, 4), (2, -1)])
def test_missing_ring_unit_fails(tmp_path, run, hole):
    build(tmp_path, Array(drop=(hole,)))
    code, lines = run()
    assert_failed(code, lines)
    line = item(lines, "ring")
    assert line.startswith("FAIL") and "1 slots next to active units hold no unit" in line


def test_no_ring_fails(tmp_path, run):
    build(tmp_path, Array(ring=False))
    code, lines = run()
    assert_failed(code, lines)
    assert "20 slots" in item(lines, "ring")


# nothing below C3 and CF

def under(j, i, spec, size=1000):
    x, y = j * PITCH + PLATE // 2, i * PITCH + PLATE // 2
    return spec, db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


@pytest.mark.parametrize("slot, name", [((0, 3), "C3"), ((1, 3), "CF"), ((2, 0), "CF")])
def test_foreign_metal_below_c3_or_cf_fails(tmp_path, run, slot, name):
    build(tmp_path, Array(shapes=[under(*slot, METAL4)]))
    code, lines = run()
    assert_failed(code, lines)
    line = item(lines, "under")
    assert line.startswith("FAIL") and f"{name} of bank" in line and "another net on Metal4" in line


@pytest.mark.parametrize("nested, offset, passes", [(False, (50000, 20000), False), (True, (57000, 23000), False),
                                                     (True, (50000, 20000), True)])
def test_plates_are_found_where_the_array_is_placed(tmp_path, run, nested, offset, passes):
    spec, box = under(0, 3, METAL4)
    build(tmp_path, Array(nested=nested, top_shapes=[(spec, box.moved(db.Vector(*offset)))]))
    code, lines = run()
    assert item(lines, "under").startswith("PASS" if passes else "FAIL")
    assert (code == 0) == passes


def test_own_net_below_the_plate_passes(tmp_path, run):
    shapes = [under(0, 3, METAL4, 2000), under(0, 3, VIA4, 190)]
    build(tmp_path, Array(shapes=shapes))
    code, lines = run()
    assert code == 0, lines
    assert "only their own nets below the 8 C3 and CF plates" in item(lines, "under")


def test_foreign_metal_below_c1_is_allowed(tmp_path, run):
    build(tmp_path, Array(shapes=[under(0, 2, METAL4)]))
    code, lines = run()
    assert code == 0, lines


def test_active_area_below_cf_fails(tmp_path, run):
    build(tmp_path, Array(shapes=[under(1, 3, ACTIV)]))
    code, lines = run()
    assert_failed(code, lines)
    assert "Activ below the plate" in item(lines, "under")


def test_metal_just_beside_a_plate_passes(tmp_path, run):
    x = 1 * PITCH + PLATE
    build(tmp_path, Array(shapes=[(METAL4, db.Box(x, 3 * PITCH, x + 300, 3 * PITCH + PLATE))]))
    code, lines = run()
    assert code == 0, lines
    build(tmp_path, Array(shapes=[(METAL4, db.Box(x - 1, 3 * PITCH, x + 300, 3 * PITCH + PLATE))]))
    code, lines = run()
    assert_failed(code, lines)


# grid and counts

def test_unit_off_the_grid_fails(tmp_path, run):
    build(tmp_path, Array(shifts={(1, 1): (1, 0)}))
    code, lines = run()
    assert_failed(code, lines)
    assert item(lines, "grid").startswith("FAIL")
    assert not any(" ring:" in line for line in lines)


def test_count_differs_from_schematic(tmp_path, run):
    counts = {bank: dict(found) for bank, found in COUNTS.items()}
    counts["B"]["C3"] = 4
    build(tmp_path, counts=counts)
    code, lines = run()
    assert_failed(code, lines)
    assert "C3 of bank B: 2 drawn, 4 in the schematic" in item(lines, "counts")


def test_unit_of_an_unlisted_bank_fails(tmp_path, run):
    build(tmp_path, Array(texts={(0, 0): "jinzu cap=C3 bank=C"}))
    code, lines = run()
    assert_failed(code, lines)
    assert "banks C, which the entry does not list" in item(lines, "counts")


@pytest.mark.parametrize("text, says", [
    (None, "cannot be read"),
    (".subckt other VSS\n.ends\n", "no subcircuit bbg_adder"),
    (".subckt bbg_adder VSS\nX1 SUMA Q cap_cmim w=4.5u l=4.5u\n.ends\n", "plates of no capacitor"),
    (".subckt bbg_adder VSS\nX1 FA SUMA cap_cmim w=4.5u l=4.5u\nX2 FA PFA cap_cmim w=4u l=4u\n.ends\n", "differ in size"),
    (bytes(range(128, 256)), "cannot be read"),
    (".subckt bbg_adder VSS\nX1 FA SUMA cap_cmim w=4.5u l=4.5u m=2\n.ends\n", "m=2"),
    ("+ w=1u\n.subckt bbg_adder VSS\n.ends\n", "cannot be read"),
])
def test_bad_schematic_fails(tmp_path, run, text, says):
    build(tmp_path)
    path = tmp_path / "design" / "bbg_adder.spice"
    if text is None:
        path.unlink()
    elif isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    code, lines = run()
    assert_failed(code, lines)
    assert says in item(lines, "counts")


# garbled inputs

@pytest.mark.parametrize("text", ["jinzu cap=C4 bank=A", "jinzu cap=C3", "cap=dummy", ""])
def test_unparsed_property_fails(tmp_path, run, text):
    build(tmp_path, Array(texts={(1, 1): text}))
    code, lines = run()
    assert_failed(code, lines)
    assert "property 1" in item(lines, "units")


def test_array_not_instanced_fails(tmp_path, run):
    build(tmp_path, Array(placed=False))
    code, lines = run()
    assert_failed(code, lines)
    assert "is not instanced under bbg_adder" in item(lines, "instance")
    assert "no plate was checked" in item(lines, "under")


def test_garbled_gds_fails(tmp_path, run):
    build(tmp_path)
    noise = random.Random(11)
    (tmp_path / "gds" / "bbg_adder.gds").write_bytes(bytes(noise.getrandbits(8) for _ in range(4096)))
    code, lines = run()
    assert_failed(code, lines)
    assert item(lines, "array").startswith("FAIL")


@pytest.mark.parametrize("extra, says", [
    ("nets = { summing = 3 }\n", "nets must map"),
    ("nets = { top = 'X' }\n", "nets must map"),
])
def test_bad_nets_refused(tmp_path, run, extra, says):
    build(tmp_path)
    write_spec(tmp_path / "bbg.toml", extra=extra)
    code, lines = run()
    assert_failed(code, lines)
    assert says in item(lines, "read", label="spec")


@pytest.mark.parametrize("entry, says", [
    ('cell = "bbg_adder"\nname = "array"\nbanks = ["A", "B"]\n', "'moment_max' is missing"),
    ('cell = "bbg_adder"\nname = "array"\nbanks = ["A", "B"]\nmoment_max = 0\n', "must be a positive"),
    ('cell = "bbg_adder"\nname = "array"\nbanks = ["A", "B"]\nmoment_max = true\n', "is not a"),
    ('cell = "bbg_adder"\nname = "array"\nbanks = "AB"\nmoment_max = 5\n', "is not a list"),
    ('cell = "bbg_adder"\nname = "array"\nbanks = ["A", "A"]\nmoment_max = 5\n', "must be distinct"),
    ('cell = "bbg_adder"\nbanks = ["A", "B"]\nmoment_max = 5\n', "'name' is missing"),
])
def test_bad_entry_refused(tmp_path, run, entry, says):
    build(tmp_path)
    (tmp_path / "bbg.toml").write_text(f"[[caps]]\n{entry}")
    code, lines = run()
    assert_failed(code, lines)
    assert says in item(lines, "read", label="spec")


def test_array_listed_twice_refused(tmp_path, run):
    build(tmp_path)
    text = (tmp_path / "bbg.toml").read_text()
    (tmp_path / "bbg.toml").write_text(text + text[text.index("[[caps]]"):])
    code, lines = run()
    assert_failed(code, lines)
    assert "listed twice" in item(lines, "read", label="spec")
