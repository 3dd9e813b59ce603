import math
import os
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from jinzu.layout import bus, kit, mim, schematic, well
from jinzu.layout.caps import CapError
from jinzu.layout.gates import PITCH, column
from jinzu.layout.schematic import Capacitor, Device

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "design" / "bbg_clkls.spice"


def klayout(tmp_path, script, **values):
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    done = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def build(tmp_path, text=None):
    """Run the generator in KLayout with the kit's PCells; returns the exit status, its output and the GDS path."""
    netlist = SCHEMATIC
    if text is not None:
        netlist = tmp_path / "bbg_clkls.spice"
        netlist.write_text(text)
    output = tmp_path / "bbg_clkls.gds"
    code, out = klayout(tmp_path, ROOT / "layout" / "bbg_clkls.py", output=output, netlist=netlist)
    return code, out, output


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("bbg_clkls")
    assert top is not None
    return layout, top


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    return db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def gates_drawn(layout, top, within=None):
    """(length, width) of every transistor: GatPoly over Activ, optionally only inside a region."""
    channels = region(layout, top, kit.GATPOLY) & region(layout, top, kit.ACTIV)
    if within is not None:
        channels = channels.inside(within)
    return sorted((round(g.bbox().width() * layout.dbu, 3), round(g.bbox().height() * layout.dbu, 3))
                  for g in channels.each())


def sizes(devices):
    return sorted((kit.um(d.l), round(math.floor(kit.um(d.w) / 0.005 + 1e-9) * 0.005, 3)) for d in devices)


def pins(layout, top):
    found = {}
    for metal, spec in kit.LABEL.items():
        index = layout.find_layer(*spec)
        if index is not None:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    found[shape.text_string] = metal
    return found


@pytest.fixture(autouse=True)
def in_tmp_path(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)


# rows of a well

def nmos(name, drain="D", gate="G", source="S", body="VLOW"):
    return Device(name, [drain, gate, source, body], "sg13_lv_nmos", {"w": "1u", "l": "0.13u", "ng": "1"})


def test_rows_take_the_widest_first_and_keep_the_order():
    devices = [nmos("XA"), nmos("XB"), nmos("XC"), nmos("XD")]
    widths = {"XA": 1.0, "XB": 20.0, "XC": 2.0, "XD": 18.0}
    limit = well.row_width([20.0, 2.0, 1.0])
    rows = well.split_rows(devices, widths, limit)
    assert [[d.name for d in row] for row in rows] == [["XA", "XB", "XC"], ["XD"]]


def test_a_row_just_past_its_limit_is_split():
    devices = [nmos("XA"), nmos("XB")]
    widths = {"XA": 10.0, "XB": 10.0}
    limit = well.row_width([10.0, 10.0])
    assert len(well.split_rows(devices, widths, limit)) == 1
    assert len(well.split_rows(devices, widths, limit - 0.01)) == 2


def test_a_device_wider_than_the_limit_stands_alone():
    devices = [nmos("XA"), nmos("XB")]
    rows = well.split_rows(devices, {"XA": 50.0, "XB": 1.0}, 20.0)
    assert [[d.name for d in row] for row in rows] == [["XA"], ["XB"]]


@pytest.mark.parametrize("rows, ring, says", [
    ([[nmos("XA")]], None, "needs the net of its NWell ring"),
    ([[Device("XP", ["D", "G", "S", "VLOW"], "sg13_lv_pmos", {"w": "1u", "l": "1u"})]], "VDD", "no ring net"),
    ([[nmos("XA"), Device("XP", ["D", "G", "S", "VLOW"], "sg13_lv_pmos", {"w": "1u", "l": "1u"})]], "VDD",
     "nmos or pmos"),
    ([[nmos("XA")], []], "VDD", "an empty row"),
    ([[nmos("XA", body="VSS")]], "VDD", "only nmos with the body on VLOW"),
])
def test_a_well_refuses_what_it_cannot_hold(rows, ring, says):
    with pytest.raises(well.WellError, match=says):
        well.draw_rows(kit.new_layout(), "block", rows, "VLOW", [], ring=ring)


def columns_of(guard=(), **taken):
    columns = well.Columns(guard)
    for net, k in taken.items():
        columns[column(k)] = net
    return columns


def test_an_exit_takes_its_own_column_from_a_row_below():
    columns = columns_of(A=4, B=9)
    assert well._exit_column("B", column(6), (column(3), column(12)), [], columns, 10.0) == column(9)
    assert well._exit_column("C", column(4), (column(3), column(7)), [column(5)], columns, 10.0) == column(3)


def test_an_exit_stands_at_the_end_of_its_span_nearest_its_own_columns():
    columns = columns_of(A=4, B=9)
    assert well._exit_column("B", column(5), (column(3), column(7)), [], columns, 10.0) == column(7)
    assert well._exit_column("B", column(5), (column(3), column(7)), [column(7), column(8)], columns, 10.0) == column(6)


def test_guarded_nets_keep_a_free_column_between_them():
    columns = columns_of(guard={"A", "B"}, A=4)
    assert sorted(columns.blocked("B")) == pytest.approx([column(3), column(4), column(5)])
    assert columns.blocked("VSS") == [column(4)]
    assert columns.blocked("A") == []
    assert well._exit_column("B", column(5), (column(3), column(7)), [], columns, 10.0) == column(6)


def test_a_port_joined_in_one_column_keeps_a_track_for_its_pin():
    stubs = [bus.Stub("P", column(3), 0.0, True), bus.Stub("P", column(3), 9.0, False),
             bus.Stub("Q", column(5), 0.0, True), bus.Stub("Q", column(5), 9.0, False)]
    tracks, spans = bus.plan(stubs, tracked=["P"])
    assert spans == {"P": (3, 3)}
    layout = kit.new_layout()
    cell = layout.create_cell("top")
    segments = bus.draw(cell, stubs, tracks, spans, 2.0)
    assert sorted(segments) == ["P"]
    metal4 = db.Region(cell.begin_shapes_rec(layout.layer(*kit.METAL4))).merged()
    assert sorted(m.bbox().center().x * layout.dbu for m in metal4.each()) == pytest.approx([column(3), column(5)])


def test_upper_nets_take_the_top_tracks():
    stubs = [bus.Stub("P", column(0), 0.0, True), bus.Stub("P", column(8), 0.0, True),
             bus.Stub("Q", column(2), 0.0, True), bus.Stub("Q", column(6), 0.0, True)]
    assert bus.plan(stubs)[0] == {"P": 0, "Q": 1}
    assert bus.plan(stubs, upper=["P"])[0] == {"Q": 0, "P": 1}


def test_nets_kept_apart_leave_an_empty_track_between_them():
    stubs = [bus.Stub("P", column(0), 0.0, True), bus.Stub("P", column(8), 0.0, True),
             bus.Stub("Q", column(2), 0.0, True), bus.Stub("Q", column(6), 0.0, True),
             bus.Stub("VSS", column(1), 0.0, True), bus.Stub("VSS", column(7), 0.0, True)]
    assert bus.plan(stubs)[0] == {"P": 0, "VSS": 1, "Q": 2}
    assert bus.plan(stubs, apart=["P", "Q", "R"])[0] == {"P": 0, "VSS": 1, "Q": 2}
    two = [s for s in stubs if s.net != "VSS"]
    assert bus.plan(two, apart=["P", "Q"])[0] == {"P": 0, "Q": 2}
    assert bus.height(bus.plan(two, apart=["P", "Q"])[0]) == 3 * bus.TRACK_PITCH


# capacitor columns

def unit(name, plus, minus, w="9u"):
    return Capacitor(name, [plus, minus], "cap_cmim", {"w": w, "l": w})


def test_columns_hold_one_bottom_net_with_the_commonest_top_net_first():
    units = [unit("XA", "T", "B"), unit("XB", "U", "B"), unit("XC", "U", "B"), unit("XD", "P", "Q")]
    stacks = mim.arrange(units, 4)
    assert [[c.name for c in stack] for stack in stacks] == [["XB", "XC", "XA"], ["XD"]]


def test_a_net_with_more_units_than_rows_takes_more_columns():
    units = [unit(f"X{k}", "T", "B") for k in range(5)]
    assert [len(stack) for stack in mim.arrange(units, 2)] == [2, 2, 1]


@pytest.mark.parametrize("units, rows, says", [
    ([unit("XA", "T", "B"), unit("XB", "U", "B"), unit("XC", "V", "B")], 4, "two top plate nets at most"),
    ([unit("XA", "T", "B"), unit("XB", "T", "B", w="5u")], 4, "not all one unit"),
    ([], 4, "no capacitor"),
    ([unit("XA", "T", "B")], 0, "0 rows"),
])
def test_columns_refuse_what_they_cannot_draw(units, rows, says):
    with pytest.raises(CapError, match=says):
        mim.arrange(units, rows)


def test_a_terminal_keeps_clear_of_other_nets_and_of_its_neighbours():
    target = column(10)
    assert mim.pick(target, {}, [], "A") == 10
    assert mim.pick(target, {column(10): "B"}, [], "A") in (9, 11)
    assert mim.pick(target, {column(10): "A"}, [], "A") == 10
    assert mim.pick(target, {}, [11], "A") == 9
    with pytest.raises(CapError, match="no column"):
        mim.pick(target, {}, [10], "A")


# narrow devices in the kit

NARROW = """
import sys
sys.path.insert(0, {root!r})
from jinzu.layout import kit
layout = kit.new_layout()
cell = layout.create_cell("top")
for k, (w, flip) in enumerate([("0.15u", False), ("0.15u", True), ("1u", False)]):
    m = kit.Mos(cell, "sg13_lv_nmos", w, "0.13u", 1, x=3.0 * k, y=0.0, flip=flip)
    bar = m.strap_gates()
    metal = [b.transformed(m.trans) for b in kit.boxes(m.pcell, kit.METAL1)]
    gap = min(b.bottom for b in metal) - bar.top if flip else bar.bottom - max(b.top for b in metal)
    print(w, flip, round(gap, 3))
"""


def test_the_gate_bar_clears_the_widened_contacts_of_a_narrow_device(tmp_path):
    script = tmp_path / "narrow.py"
    script.write_text(NARROW.format(root=str(ROOT)))
    code, out = klayout(tmp_path, script)
    assert code == 0, out
    gaps = [float(line.split()[-1]) for line in out.splitlines() if line.startswith(("0.15u", "1u"))]
    assert len(gaps) == 3
    assert min(gaps) >= kit.GATE_BAR[0] - 1e-9


# the generator in KLayout

def test_every_port_is_pinned_on_metal3_and_every_element_drawn(tmp_path):
    code, out, gds = build(tmp_path)
    assert code == 0, out
    layout, top = read(gds)
    assert [cell.name for cell in layout.top_cells()] == ["bbg_clkls"]
    ports, devices, capacitors = schematic.read_with_capacitors(SCHEMATIC, "bbg_clkls")
    assert pins(layout, top) == {port: 3 for port in ports}
    assert gates_drawn(layout, top) == sizes(devices.values())
    mims = Counter((round(m.bbox().width() * layout.dbu, 3), round(m.bbox().height() * layout.dbu, 3))
                   for m in region(layout, top, kit.MIM).each())
    assert mims == Counter((kit.um(c.w), kit.um(c.l)) for c in capacitors.values())


def test_nmos_stand_over_nbulay_and_pmos_clear_of_it(tmp_path):
    code, out, gds = build(tmp_path)
    assert code == 0, out
    layout, top = read(gds)
    _, devices, _ = schematic.read_with_capacitors(SCHEMATIC, "bbg_clkls")
    nbulay = region(layout, top, kit.NBULAY)
    assert nbulay.count() == 1
    assert gates_drawn(layout, top, nbulay) == sizes(d for d in devices.values() if d.model == "sg13_lv_nmos")
    channels = region(layout, top, kit.GATPOLY) & region(layout, top, kit.ACTIV)
    pmos = channels & region(layout, top, kit.PSD)
    assert pmos.count() == sum(d.model == "sg13_lv_pmos" for d in devices.values())
    assert (pmos & nbulay).is_empty()
    assert region(layout, top, kit.NWELL).count() == 3


def other_sizes(text):
    text = text.replace("XGPL GPS VLOW VDDAUX VDDAUX sg13_lv_pmos w=0.15u l=40u", "XGPL GPS VLOW VDDAUX VDDAUX sg13_lv_pmos w=0.15u l=25u")
    text = text.replace("XLP DP DP VLOW VLOW sg13_lv_nmos w=0.5u l=2u", "XLP DP DP VLOW VLOW sg13_lv_nmos w=2u l=6u")
    text = text.replace("XCA_0 VDDAUX VLOW cap_cmim w=9u l=9u",
                        "XCA_0 VDDAUX VLOW cap_cmim w=9u l=9u\nXCA_1 VDDAUX VLOW cap_cmim w=9u l=9u")
    return text


def test_sizes_and_units_come_from_the_schematic(tmp_path):
    text = other_sizes(SCHEMATIC.read_text())
    assert text.count("l=25u") == 1 and text.count("w=2u l=6u") == 1 and "XCA_1" in text
    code, out, gds = build(tmp_path, text)
    assert code == 0, out
    layout, top = read(gds)
    _, devices, capacitors = schematic.read_with_capacitors(tmp_path / "bbg_clkls.spice", "bbg_clkls")
    assert gates_drawn(layout, top) == sizes(devices.values())
    assert region(layout, top, kit.MIM).count() == len(capacitors) == 20


@pytest.mark.parametrize("old, new, says", [
    ("XKS VSS GK VLOW VLOW", "XKS VSS GK VLOW VSS", "core nmos"),
    ("XGNL GNS VLOW VDDAUX VDDAUX", "XGNL GNS VLOW VDDAUX VPW", "bodies on"),
    ("XCL_1 VSS VLOW", "XCL_1 VPW VLOW", "two top plate nets at most"),
    ("XE GK GP VLOW VLOW sg13_lv_nmos w=0.3u l=0.13u ng=1", "XE GK GP VLOW VLOW sg13_lv_nmos w=0.6u l=0.13u ng=2",
     "ng=2"),
    (".ends bbg_clkls", "", "no .ends"),
])
def test_bad_schematic_stops_the_generator(tmp_path, old, new, says):
    text = SCHEMATIC.read_text()
    assert old in text
    code, out, _ = build(tmp_path, text.replace(old, new, 1))
    assert code != 0
    assert says in out
