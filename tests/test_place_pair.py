import os
import types
from pathlib import Path

import klayout.db as db
import pytest

from jinzu.cli import main
from jinzu.layout import kit, schematic
from jinzu.layout.route import RouteError, Tracks

SPEC = "specs/bbg.toml"


def one_line_error(capsys):
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1
    return lines[0]


def units(path, cell_name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    assert cell is not None
    found = sorted((inst.dbbox().center().x, inst.property(kit.ROLE_KEY)) for inst in cell.each_inst())
    return layout, cell, found


@pytest.mark.parametrize("dummies", [1, 3])
def test_odd_dummies_refused(dummies, tmp_path, capsys):
    code = main(["place", "pair", "--cell", "c", "--pair", "p", "--device", "sg13_lv_nmos", "--w", "2u",
                 "--l", "1u", "--dummies", str(dummies), "--output", str(tmp_path / "p.gds")])
    assert code == 2
    assert "odd" in one_line_error(capsys)
    assert not (tmp_path / "p.gds").exists()


@pytest.mark.parametrize("pattern", ["ABCA", "AAAA", ""])
def test_bad_pattern_refused(pattern, tmp_path, capsys):
    code = main(["place", "pair", "--cell", "c", "--pair", "p", "--device", "sg13_lv_nmos", "--w", "2u",
                 "--l", "1u", "--pattern", pattern, "--output", str(tmp_path / "p.gds")])
    assert code == 2
    assert "pattern" in one_line_error(capsys)


def test_unknown_pair_refused(tmp_path, capsys):
    code = main(["place", "pair", "--spec", SPEC, "--cell", "bbg_amp", "--pair", "nothere",
                 "--output", str(tmp_path / "p.gds")])
    assert code == 2
    assert "nothere" in one_line_error(capsys)


@pytest.mark.parametrize("content", [b"[[pair]\ncell = \n", bytes(range(128, 256))])
def test_garbled_spec_refused(content, tmp_path, capsys):
    spec = tmp_path / "bad.toml"
    spec.write_bytes(content)
    code = main(["place", "pair", "--spec", str(spec), "--cell", "bbg_amp", "--pair", "input",
                 "--output", str(tmp_path / "p.gds")])
    assert code == 2
    assert "cannot be read" in one_line_error(capsys)


def test_missing_spec_refused(tmp_path, capsys):
    code = main(["place", "pair", "--spec", str(tmp_path / "gone.toml"), "--cell", "bbg_amp", "--pair", "input",
                 "--output", str(tmp_path / "p.gds")])
    assert code == 2
    assert "gone.toml not found" in one_line_error(capsys)


def test_instances_must_match_pattern(tmp_path, capsys):
    code = main(["place", "pair", "--spec", SPEC, "--cell", "bbg_amp", "--pair", "input",
                 "--pattern", "ABBAABBA", "--output", str(tmp_path / "p.gds")])
    assert code == 2
    assert "instances" in one_line_error(capsys)


@pytest.mark.parametrize("dummies, ends", [(2, 1), (4, 2), (0, 0)])
def test_spec_pair_marked_and_ringed(dummies, ends, tmp_path):
    out = tmp_path / "input.gds"
    code = main(["place", "pair", "--spec", SPEC, "--cell", "bbg_amp", "--pair", "input",
                 "--dummies", str(dummies), "--output", str(out)])
    assert code == 0
    layout, cell, found = units(out, "bbg_amp__pair_input")
    roles = [role for _, role in found]
    assert roles == ["jinzu role=dummy"] * ends + [f"jinzu role={c}" for c in "ABBA"] + ["jinzu role=dummy"] * ends
    steps = {round(b[0] - a[0], 6) for a, b in zip(found, found[1:])}
    assert len(steps) == 1
    ring = list(db.Region(cell.shapes(layout.layer(*kit.ACTIV))).merged().each())
    assert len(ring) == 1 and ring[0].holes() == 1
    hole = db.Region(db.Polygon(list(ring[0].each_point_hole(0))))
    assert all((db.Region(inst.bbox()) - hole).is_empty() for inst in cell.each_inst())


def test_pmos_pair_in_one_well(tmp_path):
    out = tmp_path / "load.gds"
    assert main(["place", "pair", "--spec", SPEC, "--cell", "bbg_amp", "--pair", "load", "--output", str(out)]) == 0
    layout, cell, found = units(out, "bbg_amp__pair_load")
    wells = list(db.Region(cell.begin_shapes_rec(layout.layer(*kit.NWELL))).merged().each())
    assert len(wells) == 1
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*kit.ACTIV)))
    assert (activ - db.Region(wells[0])).is_empty()


def test_schematic_missing_subckt(tmp_path):
    path = tmp_path / "a.spice"
    path.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(schematic.SchematicError):
        schematic.read(path, "bbg_amp")


def test_schematic_multiplier_refused(tmp_path):
    path = tmp_path / "a.spice"
    path.write_text(".subckt a D G S\nX1 D G S S sg13_lv_nmos w=1u l=1u m=2\n.ends\n")
    with pytest.raises(schematic.SchematicError):
        schematic.read(path, "a")


def test_schematic_short_line_refused(tmp_path):
    path = tmp_path / "a.spice"
    path.write_text(".subckt a D G S\nX1 D G sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(schematic.SchematicError):
        schematic.read(path, "a")


def test_schematic_continuation_read(tmp_path):
    path = tmp_path / "a.spice"
    path.write_text(".subckt a D G S\nX1 D G S S sg13_lv_nmos\n+ w=1u l=2u ng=2\n.ends\n")
    ports, devices = schematic.read(path, "a")
    assert ports == ["D", "G", "S"]
    assert devices["X1"].ng == 2 and devices["X1"].l == "2u"


@pytest.mark.parametrize("gap, fails", [(0.20, True), (0.21, False)])
def test_tracks_refuse_close_nets(gap, fails):
    layout = kit.new_layout()
    cell = layout.create_cell("t")
    tracks = Tracks(cell, {"low": 0.0})
    tracks.reach("low", "A", 0.0, 1.0, pad=0.0)
    tracks.reach("low", "B", 1.0 + gap, 2.0 + gap, pad=0.0)
    if fails:
        with pytest.raises(RouteError):
            tracks.draw()
    else:
        tracks.draw()


@pytest.mark.parametrize("step, fails", [(0.50, True), (0.51, False)])
def test_risers_of_two_nets_kept_apart(step, fails):
    layout = kit.new_layout()
    cell = layout.create_cell("t")
    tracks = Tracks(cell, {"low": 0.0, "high": 2.0})
    tracks.riser("A", 0.0, ["low", "high"])
    if fails:
        with pytest.raises(RouteError):
            tracks.riser("B", step, ["low", "high"])
    else:
        tracks.riser("B", step, ["low", "high"])


def test_each_klayout_run_has_its_own_temporary_folder(monkeypatch, tmp_path):
    from jinzu import place_pair
    seen = []

    def fake_run(command, env):
        seen.append(env["TMPDIR"])
        assert Path(env["TMPDIR"]).is_dir()
        return types.SimpleNamespace(returncode=0)

    monkeypatch.setattr(place_pair.subprocess, "run", fake_run)
    monkeypatch.setattr(place_pair.shutil, "which", lambda name: "/usr/bin/" + name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    for _ in range(2):
        assert place_pair.draw("script.py", {}, str(tmp_path / "out.gds"), "test") == 0
    assert len(set(seen)) == 2 and all(folder != os.environ.get("TMPDIR") for folder in seen)
    assert not any(Path(folder).exists() for folder in seen)
