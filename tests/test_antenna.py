import argparse
import json
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from jinzu import antenna, check, node_f, placement, score
from jinzu.layout.kit import ACTIV, CONT, GATPOLY, METAL1, METAL2, VIA1

ROOT = Path(__file__).resolve().parents[1]


# a 0.13 um by 0.15 um gate whose poly runs up to one contact on a field pad, in dbu (0.001 um)
GATE_SHAPES = [
    (ACTIV, (0, 0, 1000, 150)),
    (GATPOLY, (435, -180, 565, 830)),
    (GATPOLY, (350, 600, 650, 900)),
    (CONT, (420, 670, 580, 830)),
]
PLATE_WIDTH = 1950


@pytest.fixture(autouse=True)
def in_tmp_path(tmp_path, monkeypatch):
    # layout paths in a configuration are taken from the project's root, here the test's folder
    monkeypatch.chdir(tmp_path)


def kit_limit(rule):
    # the deck takes its ratios from the kit's default rule values, which win over the PCell library's
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / antenna.DRC_FOLDER / "rule_decks/sg13g2_tech_default.json"
    return float(json.loads(path.read_text())["drc_rules"][rule])


def draw_gate(path, cell="ant", plate=None, plate_layer=METAL1):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    shapes = list(GATE_SHAPES)
    if plate_layer == METAL2:
        shapes += [(METAL1, (350, 600, 650, 900)), (VIA1, (405, 655, 595, 845))]
    if plate:
        width, height = plate
        shapes.append((plate_layer, (0, 600, width, 600 + height)))
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def drawn_ratio(path, cell, plate_layer):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    gate = (region(GATPOLY) & region(ACTIV)).area()
    metal = region(METAL1).merged().area()
    if plate_layer == METAL2:
        metal += region(METAL2).merged().area()
    return metal / gate


def plate_for(ratio):
    gate = 130 * 150
    return PLATE_WIDTH, round(ratio * gate / PLATE_WIDTH)


def write_config(path, cells, layouts=None):
    lines = ["[library]", f"cells = {json.dumps(cells)}", 'layout = "gds/{cell}.gds"', ""]
    for name, layout in (layouts or {}).items():
        lines += ["[[cell]]", f'name = "{name}"', f'layout = "{layout}"', ""]
    path.write_text("\n".join(lines))


def line_of(lines, cell):
    found = [line for line in lines if line.split(" ", 3)[1:3] == ["antenna", f"{cell}:"]]
    assert len(found) == 1, lines
    return found[0]


def assert_failed(report):
    lines = report.lines()
    assert not report.passed
    assert lines[-1].startswith(antenna.FAILED), lines
    return lines


def real_check(tmp_path):
    return antenna.check(tmp_path / "bbg.toml", run_root=tmp_path / "run")


# stubbed runner: writes the database given for its top cell, then exits as told

STUB = """
import json, os, signal, sys, time
from pathlib import Path
arguments = dict(word[2:].split("=", 1) for word in sys.argv[1:] if "=" in word)
step = json.loads(Path(__file__).with_name("plan.json").read_text())[arguments["topcell"]]
time.sleep(step.get("sleep", 0))
if step.get("killed"):
    os.kill(os.getpid(), signal.SIGKILL)
if step.get("database") is not None:
    Path(arguments["run_dir"], "stub.lyrdb").write_text(step["database"])
sys.exit(step.get("exit", 0))
"""

RULES = ["Ant.a", "Ant.b_Metal1", "Ant.b_Metal2"]


def database(top, markers=(), items=None, categories=RULES):
    listed = "".join(f"<category><name>{name}</name><description>7.1 {name}: limit = 200.0.</description>"
                     f"<categories/></category>" for name in categories)
    body = items if items is not None else "".join(
        f"<item><tags/><category>'{rule}'</category><cell>{top}</cell><visited>false</visited>"
        f"<multiplicity>1</multiplicity><comment/><image/><values>"
        f"<value>polygon: ({x},{y};{x},{y + 1};{x + 1},{y + 1};{x + 1},{y})</value>"
        f"<value>[#m1_ratio] float: 250</value><value>[#sum_m1_m2] float: 420.5</value>"
        f"<value>[#has_diode] float: 0</value></values></item>"
        for rule, x, y in markers)
    return (f'<?xml version="1.0" encoding="utf-8"?>\n<report-database><description>stub</description>'
            f"<top-cell>{top}</top-cell><tags/><categories>{listed}</categories>"
            f"<cells><cell><name>{top}</name><variant/><layout-name/><references/></cell></cells>"
            f"<items>{body}</items></report-database>\n")


def stub_kit(tmp_path, plan):
    folder = tmp_path / "stub"
    folder.mkdir(exist_ok=True)
    (folder / "run_drc.py").write_text(STUB)
    (folder / "plan.json").write_text(json.dumps(plan))
    return antenna.Kit([sys.executable, str(folder / "run_drc.py")])


def stub_check(tmp_path, plan, cells=None, layouts=None, timeout=antenna.TIMEOUT):
    names = cells or list(plan)
    for name in names:
        if not (tmp_path / "gds" / f"{name}.gds").exists():
            draw_gate(tmp_path / "gds" / f"{name}.gds", name)
    write_config(tmp_path / "bbg.toml", names, layouts)
    return antenna.check(tmp_path / "bbg.toml", run_root=tmp_path / "run",
                         kit=stub_kit(tmp_path, plan), timeout=timeout)


# kit deck on drawn gates

def test_metal2_plate_far_past_limit_fails(tmp_path):
    draw_gate(tmp_path / "gds" / "big.gds", "big", plate=(10000, 10000), plate_layer=METAL2)
    ratio = drawn_ratio(tmp_path / "gds" / "big.gds", "big", METAL2)
    assert ratio > 20 * kit_limit("Ant_b")
    write_config(tmp_path / "bbg.toml", ["big", "plan"], {"plan": ""})
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "jinzu", "check", "bbg", "--only", "antenna",
               "--config", "bbg.toml", "--run-dir", "run"]
    done = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=900)
    lines = done.stdout.splitlines()
    assert done.returncode == 1, done.stdout + done.stderr
    assert lines[-1] == f"{antenna.FAILED}: 1 of 1 cells failed (big); most violations in big (6)"
    line = line_of(lines, "big")
    assert line.startswith("FAIL antenna big: 6 violations (Ant.b_Metal2 1 at 0.5,0.075 um")
    assert "Ant.b_Metal1" not in line
    reported = re.search(r"Ant\.b_Metal2 1 at \S+ um, ratio ([0-9.]+) \(limit ([0-9.]+)\)", line)
    assert reported, line
    assert float(reported.group(1)) == pytest.approx(ratio, rel=1e-3)
    assert "note: antenna plan: no layout in bbg.toml, skipped" in lines
    assert not any("placement" in line for line in lines)


def test_ratio_just_under_limit_passes(tmp_path):
    limit = kit_limit("Ant_b")
    draw_gate(tmp_path / "gds" / "under.gds", "under", plate=plate_for(0.99 * limit))
    ratio = drawn_ratio(tmp_path / "gds" / "under.gds", "under", METAL1)
    assert 0.98 * limit < ratio < limit
    write_config(tmp_path / "bbg.toml", ["under"])
    report = real_check(tmp_path)
    lines = report.lines()
    assert report.passed, lines
    assert lines == ["PASS antenna under: 0 violations", f"{antenna.PASSED}: 1 cell, no violation"]


def test_ratio_just_over_limit_fails_with_the_drawn_ratio(tmp_path):
    limit = kit_limit("Ant_b")
    draw_gate(tmp_path / "gds" / "over.gds", "over", plate=plate_for(1.01 * limit))
    ratio = drawn_ratio(tmp_path / "gds" / "over.gds", "over", METAL1)
    assert limit < ratio < 1.02 * limit
    write_config(tmp_path / "bbg.toml", ["over"])
    report = real_check(tmp_path)
    lines = assert_failed(report)

    line = line_of(lines, "over")
    assert line.startswith("FAIL antenna over: 7 violations (Ant.b_Metal1 1 at 0.5,0.075 um, ratio ")
    reported = re.search(r"Ant\.b_Metal1 1 at \S+ um, ratio ([0-9.]+) \(limit ([0-9.]+)\)", line)
    assert reported, line
    assert float(reported.group(1)) == pytest.approx(ratio, rel=1e-3)
    assert float(reported.group(2)) == limit


# counting and the worst cell, with a stubbed runner

@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_cell_named_in_either_order(tmp_path, worst_first):
    plan = {
        "few": {"database": database("few", [("Ant.b_Metal1", 1, 1), ("Ant.b_Metal2", 1, 1)]), "exit": 1},
        "many": {"database": database("many", [("Ant.b_Metal1", 2, 2), ("Ant.b_Metal2", 3, 3),
                                               ("Ant.b_Metal2", 4, 4), ("Ant.b_Metal2", 5, 5),
                                               ("Ant.a", 6, 6)]), "exit": 1},
    }
    cells = ["many", "few"] if worst_first else ["few", "many"]
    report = stub_check(tmp_path, plan, cells)
    lines = assert_failed(report)
    assert lines[-1].endswith(f"2 of 2 cells failed ({', '.join(cells)}); most violations in many (5)")
    assert line_of(lines, "few").startswith("FAIL antenna few: 2 violations")
    assert line_of(lines, "many") == ("FAIL antenna many: 5 violations (Ant.b_Metal2 3 at 3.5,3.5 um, "
                                      "ratio 420.5 (limit 200); Ant.b_Metal1 1 at 2.5,2.5 um, ratio 250 "
                                      "(limit 200); Ant.a 1 at 6.5,6.5 um)")


def test_clean_database_passes(tmp_path):
    report = stub_check(tmp_path, {"one": {"database": database("one")}, "two": {"database": database("two")}})
    assert report.passed, report.lines()
    assert report.lines()[-1] == f"{antenna.PASSED}: 2 cells, no violation"


def test_cell_without_gate_says_so(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("wires")
    top.shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 5000, 5000))
    (tmp_path / "gds").mkdir()
    layout.write(str(tmp_path / "gds" / "wires.gds"))
    report = stub_check(tmp_path, {"wires": {"database": database("wires")}})
    assert report.passed
    line = line_of(report.lines(), "wires")
    assert line == "PASS antenna wires: 0 violations (no gate, GatPoly over Activ, in the layout)"


def test_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("void")
    (tmp_path / "gds").mkdir()
    layout.write(str(tmp_path / "gds" / "void.gds"))
    report = stub_check(tmp_path, {"void": {"database": database("void")}})
    assert "is empty" in line_of(assert_failed(report), "void")


def test_violations_with_exit_zero_still_fail(tmp_path):
    report = stub_check(tmp_path, {"one": {"database": database("one", [("Ant.a", 0, 0)]), "exit": 0}})
    lines = assert_failed(report)
    assert line_of(lines, "one").startswith("FAIL antenna one: 1 violation (Ant.a 1")


# inputs that cannot be judged

def test_missing_gds_fails(tmp_path):
    write_config(tmp_path / "bbg.toml", ["gone"])
    report = antenna.check(tmp_path / "bbg.toml", run_root=tmp_path / "run",
                           kit=stub_kit(tmp_path, {"gone": {"database": database("gone")}}))
    lines = assert_failed(report)
    assert "gone.gds not found" in line_of(lines, "gone")


@pytest.mark.parametrize("damage", ["noise", "truncated"])
def test_garbled_gds_fails(tmp_path, damage):
    path = tmp_path / "gds" / "bad.gds"
    draw_gate(path, "bad", plate=(2000, 2000))
    if damage == "noise":
        noise = random.Random(11)
        path.write_bytes(bytes(noise.getrandbits(8) for _ in range(4096)))
    else:
        data = path.read_bytes()
        path.write_bytes(data[: len(data) // 2])
    report = stub_check(tmp_path, {"bad": {"database": database("bad")}})
    lines = assert_failed(report)
    assert "cannot be read" in line_of(lines, "bad")


def test_wrong_top_cell_fails(tmp_path):
    draw_gate(tmp_path / "gds" / "amp.gds", "other")
    report = stub_check(tmp_path, {"amp": {"database": database("amp")}})
    assert "cell amp is not found" in line_of(assert_failed(report), "amp")


@pytest.mark.parametrize("exit_code", [0, 1])
def test_missing_database_fails(tmp_path, exit_code):
    report = stub_check(tmp_path, {"one": {"database": None, "exit": exit_code}})
    lines = assert_failed(report)
    assert "wrote no result database" in line_of(lines, "one")


def test_database_of_another_cell_fails(tmp_path):
    report = stub_check(tmp_path, {"one": {"database": database("two")}})
    assert "for top cell 'two', not one" in line_of(assert_failed(report), "one")


def item(values, rule="'Ant.a'", multiplicity="1"):
    return (f"<item><category>{rule}</category><cell>one</cell><multiplicity>{multiplicity}</multiplicity>"
            f"<values>{values}</values></item>")


@pytest.mark.parametrize("text, says", [
    ("this is not a result database", "cannot be parsed"),
    (database("one").replace("<items>", "<entries>").replace("</items>", "</entries>"), "no <items> section"),
    (database("one", items=item("<value>polygon: (0,0;0,1;1,1</value>")), "does not parse"),
    (database("one", items=item("<value>polygon: (0,0;0,1;1,1)junk</value>")), "does not parse"),
    (database("one", items=item("<value>polygon: (0,0;0,1;1,1)</value>", multiplicity="two")), "multiplicity"),
    (database("one", items=item("<value>polygon: (0,0;0,1;1,1)</value>", rule="'Ant.z'")), "not listed"),
    (database("one", items=item("<value>polygon: (0,0;0,1;1,1)</value><value>[#m1_ratio] float: many</value>")),
     "is not a number"),
    (database("one", items=item("<value>spline: (0,0;1,1)</value>")), "neither a marker shape"),
    (database("one", items=item("<value>[#m1_ratio] float: 300</value>")), "no marker shape"),
])
def test_unparsable_database_fails(tmp_path, text, says):
    report = stub_check(tmp_path, {"one": {"database": text, "exit": 1}})
    lines = assert_failed(report)
    assert says in line_of(lines, "one")


@pytest.mark.parametrize("step, says", [({"exit": 2}, "exited with 2"), ({"killed": True}, "exited with -9")])
def test_runner_crash_fails(tmp_path, step, says):
    report = stub_check(tmp_path, {"one": {"database": database("one"), **step}})
    assert says in line_of(assert_failed(report), "one")


def test_runner_failure_without_violation_fails(tmp_path):
    report = stub_check(tmp_path, {"one": {"database": database("one"), "exit": 1}})
    assert "lists no violation" in line_of(assert_failed(report), "one")


def test_runner_timeout_fails(tmp_path):
    report = stub_check(tmp_path, {"one": {"database": database("one"), "sleep": 30}}, timeout=1)
    assert "timed out after 1 s" in line_of(assert_failed(report), "one")


@pytest.mark.parametrize("setting", ["nokit", "unset", "no runner"])
def test_unusable_kit_fails(tmp_path, monkeypatch, setting):
    draw_gate(tmp_path / "gds" / "one.gds", "one")
    write_config(tmp_path / "bbg.toml", ["one"])
    if setting == "unset":
        monkeypatch.delenv("PDK_ROOT", raising=False)
    elif setting == "nokit":
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    else:
        (tmp_path / "kits" / "ihp-sg13g2").mkdir(parents=True)
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    report = antenna.check(tmp_path / "bbg.toml", run_root=tmp_path / "run")
    lines = assert_failed(report)
    says = {"nokit": "holds no ihp-sg13g2 folder", "unset": "PDK_ROOT is not set", "no runner": "run_drc.py not found"}
    assert says[setting] in line_of(lines, "one")
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("text, says", [
    (None, "not found"),
    ("[library\n", "cannot be read"),
    ("[spice]\ninit = []\n", "no [library] table"),
    ("[library]\ncells = 'one'\n", "must be a list"),
    ("[library]\ncells = []\n", "lists no cell"),
])
def test_bad_config_fails(tmp_path, text, says):
    if text is not None:
        (tmp_path / "bbg.toml").write_text(text)
    report = antenna.check(tmp_path / "bbg.toml", run_root=tmp_path / "run", kit=stub_kit(tmp_path, {}))
    assert says in line_of(assert_failed(report), "config")


def test_cell_without_layout_path_fails(tmp_path):
    (tmp_path / "bbg.toml").write_text("[library]\ncells = ['one']\n")
    report = antenna.check(tmp_path / "bbg.toml", run_root=tmp_path / "run", kit=stub_kit(tmp_path, {}))
    assert "no layout is given" in line_of(assert_failed(report), "one")


def test_only_skipped_cells_fail(tmp_path):
    report = stub_check(tmp_path, {"plan": {}}, layouts={"plan": ""})
    lines = assert_failed(report)
    assert lines == ["note: antenna plan: no layout in " f"{tmp_path / 'bbg.toml'}, skipped",
                     f"{antenna.FAILED}: nothing was checked"]


def test_named_cell_not_in_config_fails(tmp_path):
    draw_gate(tmp_path / "gds" / "one.gds", "one")
    write_config(tmp_path / "bbg.toml", ["one"])
    report = antenna.check(tmp_path / "bbg.toml", ["two"], run_root=tmp_path / "run",
                           kit=stub_kit(tmp_path, {"one": {"database": database("one")}}))
    assert "cell two is not listed" in line_of(assert_failed(report), "two")


# the project's configuration and the command

def test_project_cells_with_layouts():
    layouts = antenna.read_cells(ROOT / "signoff" / "bbg.toml")
    assert antenna.layout_path("bbg_amp", layouts["bbg_amp"]) == Path("build/gds/bbg_amp.gds")
    assert antenna.layout_path("bbg_bias", layouts["bbg_bias"]) == Path("build/gds/bbg_bias.gds")
    assert layouts["bbg"] == ""


class Stand:
    def __init__(self, passed, name):
        self.passed = passed
        self.name = name

    def lines(self):
        return [f"{self.name} check {'passed' if self.passed else 'failed'}"]


@pytest.mark.parametrize("only, placement_passes, antenna_passes, node_passes, prediction_passes, code, ran", [
    (None, True, True, True, True, 0, ["placement", "antenna", "node", "prediction"]),
    (None, False, True, True, True, 1, ["placement", "antenna", "node", "prediction"]),
    (None, True, False, True, True, 1, ["placement", "antenna", "node", "prediction"]),
    (None, True, True, False, True, 1, ["placement", "antenna", "node", "prediction"]),
    (None, True, True, True, False, 1, ["placement", "antenna", "node", "prediction"]),
    ("placement", True, False, False, False, 0, ["placement"]),
    ("antenna", False, True, False, False, 0, ["antenna"]),
    ("antenna", True, False, True, True, 1, ["antenna"]),
    ("node_f", False, False, True, False, 0, ["node"]),
    ("node_f", True, True, False, True, 1, ["node"]),
    ("prediction", False, False, False, True, 0, ["prediction"]),
    ("prediction", True, True, True, False, 1, ["prediction"]),
])
def test_command_runs_the_chosen_checks(monkeypatch, capsys, tmp_path, only, placement_passes, antenna_passes,
                                        node_passes, prediction_passes, code, ran):
    monkeypatch.setattr(placement, "check", lambda *arguments: Stand(placement_passes, "placement"))
    monkeypatch.setattr(antenna, "check", lambda *arguments: Stand(antenna_passes, "antenna"))
    monkeypatch.setattr(node_f, "check", lambda *arguments, **keywords: Stand(node_passes, "node F"))
    monkeypatch.setattr(score, "score", lambda *arguments: Stand(prediction_passes, "prediction"))
    parser = argparse.ArgumentParser()
    check.add_arguments(parser)
    (tmp_path / "pending").write_text("# no open items\n")
    args = parser.parse_args(([] if only is None else ["--only", only]) + ["--pending", str(tmp_path / "pending")])
    assert check.run(args) == code
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == ran


def test_node_f_check_without_open_items_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(node_f, "check", lambda *arguments, **keywords: Stand(True, "node F"))
    parser = argparse.ArgumentParser()
    check.add_arguments(parser)
    args = parser.parse_args(["--only", "node_f", "--pending", str(tmp_path / "absent")])
    assert check.run(args) == 1
    assert "cannot be read" in capsys.readouterr().out
