import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from jinzu.layout import kit, schematic

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "design" / "bbg_clkgen.spice"


def build(tmp_path, text=None, rows=None):
    """Run the generator in KLayout with the kit's PCells; returns the exit status, its output and the GDS path."""
    netlist = SCHEMATIC
    if text is not None:
        netlist = tmp_path / "bbg_clkgen.spice"
        netlist.write_text(text)
    output = tmp_path / "bbg_clkgen.gds"
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))
    command = ["klayout", "-zz", "-r", str(ROOT / "layout" / "bbg_clkgen.py"),
               "-rd", f"output={output}", "-rd", f"netlist={netlist}"]
    if rows is not None:
        command += ["-rd", f"rows={rows}"]
    done = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr, output


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("bbg_clkgen")
    assert top is not None
    return layout, top


def labels(layout, top):
    found = []
    for spec in kit.LABEL.values():
        index = layout.find_layer(*spec)
        if index is not None:
            found += [shape.text_string for shape in top.shapes(index).each() if shape.is_text()]
    return found


def gate_lengths(layout, top):
    """Drawn channel lengths, one for each transistor: GatPoly over Activ, measured across."""
    poly = db.Region(top.begin_shapes_rec(layout.layer(*kit.GATPOLY)))
    activ = db.Region(top.begin_shapes_rec(layout.layer(*kit.ACTIV)))
    return sorted(round(gate.bbox().width() * layout.dbu, 3) for gate in (poly & activ).merged().each())


def transistors(text):
    path = Path("gates.spice")
    path.write_text(text)
    _, gates = schematic.flatten(path, "bbg_clkgen")
    return sorted(kit.um(d.l) for g in gates for d in g.devices.values())


@pytest.fixture(autouse=True)
def in_tmp_path(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)


def test_every_port_labelled_and_every_transistor_drawn(tmp_path):
    code, out, gds = build(tmp_path)
    assert code == 0, out
    layout, top = read(gds)
    assert [cell.name for cell in layout.top_cells()] == ["bbg_clkgen"]
    ports, _ = schematic.flatten(SCHEMATIC, "bbg_clkgen")
    assert sorted(labels(layout, top)) == sorted(ports)
    assert gate_lengths(layout, top) == transistors(SCHEMATIC.read_text())


@pytest.mark.parametrize("rows", [1, 3])
def test_other_row_counts_build(tmp_path, rows):
    code, out, gds = build(tmp_path, rows=rows)
    assert code == 0, out
    assert f"in {rows} rows" in out


def test_sizes_and_instances_come_from_the_schematic(tmp_path):
    text = SCHEMATIC.read_text()
    text = text.replace("XOP0D RP PH0 VDD VSS bbg_inv\n", "")
    text = text.replace("sg13_lv_nmos w=0.5u l=1.15u", "sg13_lv_nmos w=0.8u l=2u")
    text = text.replace("sg13_lv_pmos w=0.5u l=1.15u", "sg13_lv_pmos w=0.6u l=1.5u")
    code, out, gds = build(tmp_path, text)
    assert code == 0, out
    layout, top = read(gds)
    lengths = gate_lengths(layout, top)
    assert lengths == transistors(text)
    assert lengths.count(2.0) == 4 and lengths.count(1.5) == 4


@pytest.mark.parametrize("old, new, says", [
    ("XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1", "XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2", "ng=2"),
    ("XIC1 CLK CLKB VDD VSS bbg_inv", "XIC1 CLK CLKB VDD bbg_inv", "gives 3 nets"),
    ("XIC1 CLK CLKB VDD VSS bbg_inv", "XIC1 CLK CLKB VDD VSS bbg_inv3", "neither a subcircuit"),
    (".subckt bbg_clkgen ", ".subckt bbg_other ", "no subcircuit bbg_clkgen"),
    ("XP0 CLKT D1 NP0 VDD VSS bbg_nor2", "XP0 CLKT VDD NP0 VDD VSS bbg_nor2", "only the enables"),
])
def test_bad_schematic_stops_the_generator(tmp_path, old, new, says):
    text = SCHEMATIC.read_text()
    assert old in text
    code, out, gds = build(tmp_path, text.replace(old, new, 1))
    assert code != 0
    assert says in out
    assert not gds.exists()


def metal1_faults(layout, top, space=0.18):
    """Metal1 spaces and notches under the kit's M1.b rule, from the flattened and merged layer."""
    metal = db.Region(top.begin_shapes_rec(layout.layer(*kit.METAL1))).merged()
    limit = round(space / layout.dbu)
    return metal.space_check(limit).count() + metal.notch_check(limit).count()


@pytest.mark.parametrize("length", ["1u", "1.3u", "1.45u", "2u"])
def test_delay_lengths_keep_metal1_space(tmp_path, length):
    # the bank delay at l = 1.3 um once left a notch beside its output pin
    text = SCHEMATIC.read_text()
    assert "l=1.3u" in text
    code, out, gds = build(tmp_path, text.replace("l=1.3u", f"l={length}"))
    assert code == 0, out
    layout, top = read(gds)
    assert metal1_faults(layout, top) == 0
