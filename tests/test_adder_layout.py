import math
import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from jinzu.layout import bus, caps, channel, kit, logic, schematic
from jinzu.layout.route import RouteError
from jinzu.layout.schematic import Device

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "design" / "bbg_adder.spice"


def build(tmp_path, text=None):
    """Run the generator in KLayout with the kit's PCells; returns the exit status, its output and the GDS path."""
    netlist = SCHEMATIC
    if text is not None:
        netlist = tmp_path / "bbg_adder.spice"
        netlist.write_text(text)
    output = tmp_path / "bbg_adder.gds"
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))
    command = ["klayout", "-zz", "-r", str(ROOT / "layout" / "bbg_adder.py"),
               "-rd", f"output={output}", "-rd", f"netlist={netlist}"]
    done = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr, output


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("bbg_adder")
    assert top is not None
    return layout, top


def labels(layout, top):
    found = []
    for spec in kit.LABEL.values():
        index = layout.find_layer(*spec)
        if index is not None:
            found += [shape.text_string for shape in top.shapes(index).each() if shape.is_text()]
    return found


def region(layout, top, spec):
    return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()


def gates_drawn(layout, top):
    """(length, width) of every transistor finger: GatPoly over Activ."""
    poly = region(layout, top, kit.GATPOLY)
    activ = region(layout, top, kit.ACTIV)
    return sorted((round(g.bbox().width() * layout.dbu, 3), round(g.bbox().height() * layout.dbu, 3))
                  for g in (poly & activ).each())


def fingers(devices):
    """(length, width) of every finger of the schematic's transistors, which the PCell draws on its 5 nm grid,
    and of the shorted nmos in each core row."""
    return sorted([(kit.um(d.l), round(math.floor(kit.um(d.w) / d.ng / 0.005 + 1e-9) * 0.005, 3))
                   for d in devices.values() for _ in range(d.ng)] + [(1.0, 1.0)] * 2)


def mims_drawn(layout, top):
    return Counter((round(m.bbox().width() * layout.dbu, 3), round(m.bbox().height() * layout.dbu, 3))
                   for m in region(layout, top, kit.MIM).each())


def seed():
    return schematic.read_with_capacitors(SCHEMATIC, "bbg_adder")


def more_units(text):
    """Two more C3 and CF units and one more C1 unit in each bank, as a sizer might ask for."""
    extra = []
    for b in "AB":
        extra += [f"XC3{b}_{k} F{b} SUM{b} cap_cmim w=4.5u l=4.5u" for k in (40, 41)]
        extra += [f"XCF{b}_{k} F{b} PF{b} cap_cmim w=4.5u l=4.5u" for k in (40, 41)]
        extra += [f"XC1{b}_40 SUM{b} P1{b} cap_cmim w=4.5u l=4.5u"]
    return text.replace(".ends bbg_adder", "\n".join(extra) + "\n.ends bbg_adder")


def dummies(capacitors):
    return caps.make_plan(caps.read_banks(capacitors).request("bbg_adder").counts).dummies


@pytest.fixture(autouse=True)
def in_tmp_path(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)


# gates of the flat schematic

def test_the_seed_splits_into_gate_cells():
    ports, devices, _ = seed()
    core = {n: d for n, d in devices.items() if d.body in ("VDD", "VSS")}
    gates = logic.find(core, ports)
    assert Counter(g.kind for g in gates) == {"bbg_inv": 14, "bbg_nand2": 10, "bbg_tg": 16,
                                              "bbg_pulldown": 10, "bbg_pstack": 2}
    assert sum(len(g.devices) for g in gates) == len(core)
    stack = next(g for g in gates if g.kind == "bbg_pstack" and g.nets["Y"] == "GSA")
    assert (stack.nets["S"], stack.nets["A"], stack.nets["B"]) == ("VGH", "DPA", "VSS")
    nand = next(g for g in gates if g.kind == "bbg_nand2" and g.nets["Y"] == "G1A")
    assert (nand.nets["A"], nand.nets["B"]) == ("DPA", "SA")


def nmos(name, drain, gate, source, body="VSS", ng=1):
    return Device(name, [drain, gate, source, body], "sg13_lv_nmos", {"w": "1u", "l": "0.13u", "ng": str(ng)})


def pmos(name, drain, gate, source, body="VDD"):
    return Device(name, [drain, gate, source, body], "sg13_lv_pmos", {"w": "1u", "l": "0.13u", "ng": "1"})


@pytest.mark.parametrize("devices, says", [
    ([pmos("XLONE", "Y", "A", "VDD")], "XLONE fit no gate cell"),
    ([nmos("XN", "Y", "A", "VSS", body="VLOW")], "body on VLOW"),
    ([nmos("XN", "Y", "A", "VSS", ng=2)], "XN: ng=2; only a transmission gate"),
])
def test_a_transistor_that_fits_no_cell_stops(devices, says):
    with pytest.raises(logic.LogicError, match=says):
        logic.find({d.name: d for d in devices}, ["A", "Y", "VDD", "VSS"])


def test_series_devices_through_a_port_are_no_nand():
    devices = [nmos("XA", "M", "A", "VSS"), nmos("XB", "Y", "B", "M"), pmos("XC", "Y", "A", "VDD"), pmos("XD", "Y", "B", "VDD")]
    found = logic.find({d.name: d for d in devices}, ["A", "B", "Y", "VDD", "VSS"])
    assert [g.kind for g in found] == ["bbg_nand2"]
    with pytest.raises(logic.LogicError, match="fit no gate cell"):
        logic.find({d.name: d for d in devices}, ["A", "B", "Y", "M", "VDD", "VSS"])


# capacitor banks of the schematic

def test_the_schematic_gives_two_banks_of_the_sized_counts():
    _, _, capacitors = seed()
    found = caps.read_banks(capacitors)
    assert (found.model, found.w, found.l) == ("cap_cmim", "4.5u", "4.5u")
    a, b = found.banks
    assert (a.letter, a.summing, a.node_f, a.plate_f, a.c3, a.cf) == ("A", "SUMA", "FA", "PFA", 29, 35)
    assert a.plates == [("P2A0", 1), ("P2A1", 2), ("P2A2", 4), ("P2A3", 8), ("P1A", 16)]
    assert (b.summing, b.node_f, b.plate_f) == ("SUMB", "FB", "PFB")
    request = found.request("bbg_adder", grid=0.51)
    assert (request.counts.text(), request.banks, request.grid) == ("16:8+4+2+1:29:35", ("A", "B"), 0.51)


@pytest.mark.parametrize("old, new, says", [
    ("XCFB_3 FB PFB cap_cmim w=4.5u l=4.5u\n", "", "the banks differ in their counts"),
    ("XC1A_3 SUMA P1A", "XC1A_3 SUMA P1B", "do not share their nets"),
])
def test_banks_the_array_cannot_draw_are_refused(old, new, says):
    text = SCHEMATIC.read_text()
    assert old in text
    path = Path("changed.spice")
    path.write_text(text.replace(old, new, 1))
    _, _, capacitors = schematic.read_with_capacitors(path, "bbg_adder")
    with pytest.raises(caps.CapError, match=says):
        caps.read_banks(capacitors).request("bbg_adder")


# row placement

def test_spread_keeps_order_and_bounds():
    assert channel.spread([3, 3, 3], [0, 10, 30], 0, 20) == [0, 8, 17]
    firsts = channel.spread([2, 4, 2], [6, 6, 6], 2, 30)
    assert firsts == sorted(firsts) and firsts[1] >= firsts[0] + 2 and firsts[2] >= firsts[1] + 4
    assert channel.spread([2, 2], [1, 1], 5, 9) == [5, 7]


def test_spread_holds_a_fixed_cell():
    firsts = channel.spread([3, 4, 3], [5, 5, 5], 0, 30, fixed={1: 20})
    assert firsts[1] == 20 and firsts[0] + 3 <= 20 and firsts[2] >= 24


@pytest.mark.parametrize("widths, fixed", [([5, 5], None), ([3, 4, 3], {1: 1})])
def test_spread_refuses_what_does_not_fit(widths, fixed):
    with pytest.raises(RouteError):
        channel.spread(widths, [1] * len(widths), 0, 9, fixed)


# the bus between the blocks and the capacitor array

def x(k):
    return (k + 0.5) * 0.51


def test_bus_puts_the_net_from_below_under_the_one_from_above():
    stubs = [bus.Stub("N1", x(5), 0, True), bus.Stub("N1", x(9), 0, True),
             bus.Stub("N2", x(5), 9, False), bus.Stub("N2", x(2), 0, True)]
    tracks, spans = bus.plan(stubs)
    assert tracks["N1"] < tracks["N2"]
    assert spans == {"N1": (5, 9), "N2": (2, 5)}


def test_bus_joins_one_column_straight():
    stubs = [bus.Stub("F", x(4), 0, True), bus.Stub("F", x(4), 9, False), bus.Stub("G", x(1), 0, True), bus.Stub("G", x(8), 9, False)]
    tracks, spans = bus.plan(stubs)
    assert set(tracks) == {"G"} and bus.direct(stubs) == {"F"}


@pytest.mark.parametrize("stubs, says", [
    ([bus.Stub("A", x(3), 0, True), bus.Stub("B", x(3), 0, True)], "both come from below"),
    ([bus.Stub("A", x(3) + 0.1, 0, True)], "off the column grid"),
    ([bus.Stub("A", x(1), 0, True), bus.Stub("A", x(4), 9, False),
      bus.Stub("B", x(4), 0, True), bus.Stub("B", x(1), 9, False)], "cycle"),
])
def test_bus_refuses_stubs_that_cannot_be_joined(stubs, says):
    with pytest.raises(RouteError, match=says):
        bus.plan(stubs)


# the generator in KLayout

def test_every_port_labelled_and_every_device_drawn(tmp_path):
    code, out, gds = build(tmp_path)
    assert code == 0, out
    layout, top = read(gds)
    assert [cell.name for cell in layout.top_cells()] == ["bbg_adder"]
    ports, devices, capacitors = seed()
    assert sorted(labels(layout, top)) == sorted(ports)
    assert gates_drawn(layout, top) == fingers(devices)
    assert mims_drawn(layout, top) == {(4.5, 4.5): len(capacitors) + dummies(capacitors)}
    well = layout.cell("bbg_adder__well")
    assert not region(layout, well, kit.NBULAY).is_empty()
    assert re.search(r"190 capacitor units in an array of 18 x 12 slots and 90 dummies", out)
    assert "2 beside the array" in out


def test_node_f_reset_switches_stand_beside_the_array(tmp_path):
    code, out, gds = build(tmp_path)
    assert code == 0, out
    layout, top = read(gds)
    array = next(inst for inst in top.each_inst() if inst.cell.name == "bbg_adder__caps_array").dbbox()
    for letter, outside in (("a", lambda box: box.right <= array.left), ("b", lambda box: box.left >= array.right)):
        side = next(inst for inst in top.each_inst() if inst.cell.name == f"bbg_adder__side_{letter}").dbbox()
        assert outside(side) and array.bottom < side.bottom < side.top < array.top
        assert min(abs(side.right - array.left), abs(side.left - array.right)) < 2.0
    for inst in top.each_inst():
        if inst.cell.name.startswith("bbg_adder__logic_") or inst.cell.name == "bbg_adder__well":
            assert inst.dbbox().top < array.bottom


@pytest.mark.parametrize("switch, fingers_drawn", [
    ("XS1NA SUMA BKA X VSS sg13_lv_nmos w=6.8u l=0.13u ng=2", "XS1NA SUMA BKA X VSS sg13_lv_nmos w=7.6u l=0.13u ng=2"),
    ("XS3PA FA BKA VREF VDD sg13_lv_pmos w=24.6u l=0.13u ng=8", "XS3PA FA BKA VREF VDD sg13_lv_pmos w=12u l=0.13u ng=4"),
])
def test_sizes_and_counts_come_from_the_schematic(tmp_path, switch, fingers_drawn):
    text = more_units(SCHEMATIC.read_text()).replace("w=4.5u l=4.5u", "w=5u l=5u")
    assert switch in text
    text = text.replace(switch, fingers_drawn)
    text = text.replace("XFPA PFA GPA VPW VLOW sg13_lv_nmos w=2.5u", "XFPA PFA GPA VPW VLOW sg13_lv_nmos w=6u")
    code, out, gds = build(tmp_path, text)
    assert code == 0, out
    layout, top = read(gds)
    path = tmp_path / "changed.spice"
    path.write_text(text)
    ports, devices, capacitors = schematic.read_with_capacitors(path, "bbg_adder")
    assert len(capacitors) == 200
    assert mims_drawn(layout, top) == {(5.0, 5.0): 200 + dummies(capacitors)}
    drawn = gates_drawn(layout, top)
    assert drawn == fingers(devices)
    assert (0.13, 6.0) in drawn
    assert sorted(labels(layout, top)) == sorted(ports)


@pytest.mark.parametrize("old, new, says", [
    ("XC3B_5 FB SUMB", "XC3B_5 FB SUMA", "do not share their nets"),
    ("XC2A1_1 ", "XC2A_1 ", "only C2 units carry a bit number"),
    ("XZ2A0 P2A0 G2A0 VSS VSS sg13_lv_nmos", "XZ2A0 P2A0 G2A0 VDD VSS sg13_lv_nmos", "fit no gate cell"),
    ("XDDA GSA GNA VLOW VLOW", "XDDA GSA GNA VLOW VPW", "bodies on"),
    ("XFNB PFB GSB VSS VLOW", "XFNB PFB GSB VPW VLOW", "needs one switch to VSS"),
    ("XC1A_3 SUMA P1A cap_cmim w=4.5u l=4.5u", "XC1A_3 SUMA P1A cap_cmim w=4.5u", "has no l"),
    ("XZ1A P1A G1A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1", "XZ1A P1A G1A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2",
     "only a transmission gate draws more than one finger"),
    ("XR1AP P1A G1A VREF VDD sg13_lv_pmos w=5.8u l=0.13u ng=2", "XR1AP P1A G1A VREF VDD sg13_lv_pmos w=0.8u l=0.13u ng=2",
     "several fingers need"),
    ("XCFB_3 FB PFB cap_cmim", "XCFB_3 FB PFA cap_cmim", "do not share their nets"),
])
def test_bad_schematic_stops_the_generator(tmp_path, old, new, says):
    text = SCHEMATIC.read_text()
    assert old in text
    code, out, gds = build(tmp_path, text.replace(old, new, 1))
    assert code != 0
    assert says in out
    assert not gds.exists()
