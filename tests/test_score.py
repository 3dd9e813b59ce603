import json
import os
import re
import shutil
import subprocess

import pytest

from jinzu import score
from jinzu.cli import main

EXAMPLE = "tests/cases/score/bbg_amp.json"
CORNERS = {"tt": {"process": "tt", "temp": 27, "vdd": 1.2},
           "ss": {"process": "ss", "temp": -40, "vdd": 0.9},
           "ff": {"process": "ff", "temp": 125, "vdd": 1.32}}
VALUES = {"ids": 1e-6, "gm": 2e-5, "gds": 1e-7, "vgs": 0.3, "vds": 0.6, "vsb": 0.0}


@pytest.fixture(scope="module")
def devices():
    return score.read_devices()


@pytest.fixture(scope="module")
def bench():
    return score.read_bench("benches/amp.sp")


def predictions(devices, changed=None):
    """Predictions equal to the fake runner's values, with the gm of some devices changed at one corner."""
    entry = {"id": 1e-6, "gm": 2e-5, "vgs": 0.3, "vds": 0.6, "vsb": 0.0}
    data = {"generator": "test", "corners": json.loads(json.dumps(CORNERS)),
            "devices": {key: {corner: dict(entry) for corner in CORNERS} for key in devices}}
    for key, (corner, gm) in (changed or {}).items():
        data["devices"][key][corner]["gm"] = gm
    return data


def write(path, data):
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def answer(deck, values=VALUES, skip=()):
    """What ngspice prints for the deck, with every device quantity at the given value."""
    lines = ["No. of Data Rows : 1"]
    for line in deck.splitlines():
        if line.startswith("print "):
            for name in line.split()[1:]:
                if any(part in name for part in skip):
                    continue
                quantity = name[name.find("[") + 1:-1] if name.startswith("@") else None
                lines.append(f"{name} = {values[quantity] if quantity else 0.3:e}")
        if line == f"echo {score.END}":
            lines.append(score.END)
    return "\n".join(lines) + "\n"


def fake_runner(values=VALUES, skip=()):
    def run(run_dir):
        return answer((run_dir / "run.sp").read_text(), values, skip)
    return run


def run_score(tmp_path, devices, data, pending="", runner=None, **options):
    return score.score(write(tmp_path / "predictions.json", data), write(tmp_path / "pending", pending),
                       run_root=tmp_path / "score", runner=runner or fake_runner(), kit=score.find_kit(),
                       **options)


def row(gm_error, corner="tt", device="bbg_amp.XMN"):
    return score.Row(device, corner, 1e-6, 1e-6, 1e-5 * (1 + gm_error), 1e-5)


# ngspice output

def test_clean_output_is_read(devices, bench):
    text = answer(score.deck(score.Corner("tt", "tt", 27, 1.2), devices, bench, score.Setup("", []),
                             score.find_kit()))
    nodes, values = score.parse_output(text, devices, bench, "tt")
    assert set(nodes) == {"INP", "INN", "VAMP"}
    assert values["bbg_amp.XMN"]["gm"] == pytest.approx(2e-5)
    assert len(values) == 23


@pytest.mark.parametrize("garble, says", [
    (lambda text: text[:len(text) // 2], "stops before"),
    (lambda text: text.replace(score.END, ""), "stops before"),
    (lambda text: text.replace("No. of Data Rows : 1", ""), "no operating point"),
    (lambda text: re.sub(r"(xmn\.nsg13_lv_nmos\[gm\] = )\S+", r"\g<1>2.0e-0x", text), "not a number"),
    (lambda text: re.sub(r"(xmn\.nsg13_lv_nmos\[gm\] = )\S+", r"\g<1>-nan", text), "-nan"),
    (lambda text: "Error: no such device or model name n.xdut.xmq\n" + text, "ngspice says"),
    (lambda text: text + "op simulation(s) aborted\n", "ngspice says"),
    (lambda text: text.replace("score end", "@n.xdut.xmn.nsg13_lv_nmos[gm] = 1e-5\nscore end"), "twice"),
])
def test_garbled_output_fails(devices, bench, garble, says):
    text = answer(score.deck(score.Corner("tt", "tt", 27, 1.2), devices, bench, score.Setup("", []),
                             score.find_kit()))
    with pytest.raises(score.ScoreError, match=re.escape(says)):
        score.parse_output(garble(text), devices, bench, "tt")


def test_missing_instance_fails(tmp_path, devices):
    report = run_score(tmp_path, devices, predictions(devices), runner=fake_runner(skip=(".xmn.",)))
    assert not report.passed
    assert "bbg_amp.XMN ids" in report.problem
    assert report.lines()[-1] == f"{score.FAILED}: nothing was scored"


def test_bench_without_the_amplifier_fails(tmp_path):
    text = open("benches/amp.sp").read().replace("Xdut vdd 0 vbias x vamp cmp rstn bbg_amp\n", "")
    with pytest.raises(score.ScoreError, match="places no bbg_amp"):
        score.read_bench(write(tmp_path / "amp.sp", text))


# predictions file

@pytest.mark.parametrize("change, says", [
    (lambda data: data["devices"].pop("bbg_amp.XMN"), "no prediction for bbg_amp.XMN"),
    (lambda data: data["devices"]["bbg_amp.XMN"].pop("ss"), "bbg_amp.XMN has no prediction at ss"),
    (lambda data: [data["corners"].pop("ss")] + [entry.pop("ss") for entry in data["devices"].values()],
     "no corner at ss_cold_low"),
    (lambda data: data["devices"]["bbg_amp.XMN"]["tt"].pop("id"), "no finite number 'id'"),
    (lambda data: data["devices"]["bbg_amp.XMN"]["tt"].update(gm="21u"), "no finite number 'gm'"),
    (lambda data: data["devices"]["bbg_amp.XMN"]["tt"].update(gm=-1e-5), "negative gm"),
    (lambda data: data["devices"].update({"bbg_amp.XM9": data["devices"]["bbg_amp.XMN"]}), "XM9"),
    (lambda data: data["corners"]["tt"].update(process="nokit"), "needs a process"),
    (lambda data: data.pop("generator"), "no 'generator'"),
])
def test_incomplete_predictions_fail(tmp_path, devices, change, says):
    data = predictions(devices)
    change(data)
    report = run_score(tmp_path, devices, data)
    assert not report.passed
    assert says in report.problem


@pytest.mark.parametrize("text", ["", "{\"generator\": \"test\", \"corners\": {", "[1, 2]", "gm = 1e-5\n"])
def test_predictions_that_are_not_json_fail(tmp_path, devices, text):
    report = run_score(tmp_path, devices, text)
    assert not report.passed
    assert "predictions.json" in report.problem


def test_missing_predictions_fail(tmp_path):
    report = score.score(tmp_path / "absent.json", "signoff/pending", run_root=tmp_path / "score",
                         runner=fake_runner(), kit=score.find_kit())
    assert not report.passed
    assert "absent.json not found" in report.problem


# the 15 % target

@pytest.mark.parametrize("gm_error, missed", [(0.149, False), (0.151, True), (-0.149, False), (-0.151, True)])
def test_gm_error_limit(gm_error, missed):
    assert score.misses(row(gm_error)) == missed


@pytest.mark.parametrize("errors, corner", [
    ({"tt": 0.10, "ss": -0.20, "ff": 0.05}, "ss"),
    ({"tt": 0.05, "ss": -0.20, "ff": 0.10}, "ss"),
    ({"tt": -0.20, "ss": 0.10, "ff": 0.05}, "tt"),
    ({"tt": 0.05, "ss": 0.10, "ff": -0.20}, "ff"),
    ({"tt": 0.20, "ss": -0.10, "ff": 0.05}, "tt"),
])
def test_worst_corner_has_the_largest_gm_error(errors, corner):
    rows = [row(error, name) for name, error in errors.items()]
    assert score.worst_row(rows).corner == corner
    assert score.worst_row(rows[::-1]).corner == corner


def test_zero_simulated_gm():
    assert score.error(0.0, 0.0) == 0
    assert score.error(1e-9, 0.0) == float("inf")


# pending rows

def test_matching_predictions_pass(tmp_path, devices):
    report = run_score(tmp_path, devices, predictions(devices))
    assert report.passed
    assert report.lines()[-1].startswith(f"{score.PASSED}: 23 devices at 3 corners, 23 within 15 % of gm")
    assert sorted(path.name for path in (tmp_path / "score").iterdir()) == ["ff", "ss", "tt"]
    deck = (tmp_path / "score/ss/run.sp").read_text()
    assert "mos_ss" in deck and ".temp -40" in deck and ".param vdd=0.9" in deck
    assert "set num_threads=1" in deck and (tmp_path / "score/ss/.spiceinit").is_file()


@pytest.mark.parametrize("gm, passed", [(2.31e-5, True), (2.29e-5, False), (1.69e-5, True), (1.71e-5, False)])
def test_a_listed_miss_passes_and_a_row_without_a_miss_fails(tmp_path, devices, gm, passed):
    data = predictions(devices, {"bbg_amp.XMN": ("ff", gm)})
    report = run_score(tmp_path, devices, data, pending="jinzu:score:bbg_amp.XMN  gm off at ff\n")
    assert report.passed == passed
    line = next(line for line in report.lines() if line.startswith(("MISS", "FAIL")))
    assert line.startswith("MISS prediction bbg_amp.XMN:" if passed else "FAIL prediction bbg_amp.XMN:")
    assert "at ff" in line


def test_a_miss_without_a_row_fails(tmp_path, devices):
    report = run_score(tmp_path, devices, predictions(devices, {"bbg_bias.XMB2": ("tt", 2.5e-5)}))
    assert not report.passed
    assert "FAIL prediction bbg_bias.XMB2: worst gm error +25.0 % at tt, past 15 % and no pending row" \
        in "\n".join(report.lines())
    assert "(bbg_bias.XMB2 at tt)" in report.lines()[-1]


@pytest.mark.parametrize("pending, says", [
    ("jinzu:score:bbg_amp.XM9  not a device\n", "names no device"),
    ("jinzu:score:bbg_amp.XMN  one\njinzu:score:bbg_amp.XMN  two\n", "listed twice"),
    ("jinzu:score:bbg_amp.XMN\n", "has no reason"),
])
def test_wrong_pending_rows_fail(tmp_path, devices, pending, says):
    data = predictions(devices, {"bbg_amp.XMN": ("tt", 1e-5)})
    report = run_score(tmp_path, devices, data, pending=pending)
    assert not report.passed
    assert says in "\n".join(report.lines())


def test_missing_pending_file_fails(tmp_path, devices):
    report = score.score(write(tmp_path / "predictions.json", predictions(devices)), tmp_path / "absent",
                         run_root=tmp_path / "score", runner=fake_runner(), kit=score.find_kit())
    assert not report.passed
    assert "cannot be read" in report.problem


# tables

def test_rst_table(tmp_path, devices):
    report = run_score(tmp_path, devices, predictions(devices, {"bbg_amp.XMN": ("tt", 2.2e-5)}),
                       pending="")
    text = score.rst_table(report.rows, "jinzu check bbg --only prediction")
    lines = text.splitlines()
    assert lines[0] == ".. generated by jinzu check bbg --only prediction"
    assert lines[3].startswith("| Device ") and set(lines[4]) == {"+", "="}
    assert len([line for line in lines if line.startswith("| bbg_")]) == 23 * 3
    assert "| bbg_amp.XMN   | tt     | 1 uA" in text and "| +10.0 %  |" in text
    assert len({len(line) for line in lines[2:]}) == 1


# the real operating point

def test_op_at_tt_agrees_with_the_amp_bench(tmp_path, devices, bench):
    # the bench's own deck measures iq and offset from its sources, the score sums device currents
    setup = score.read_setup("signoff/bbg.toml")
    run = score.simulate(score.Corner("tt", "tt", 27, 1.2), devices, bench, setup, score.find_kit(), tmp_path / "op")
    folder = tmp_path / "bench"
    folder.mkdir()
    kit = score.find_kit()
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    text = open("benches/amp.sp").read().split("\n", 1)[1]
    deck = (f"amp bench at tt\n.lib cornerMOSlv.lib mos_tt\n.include {os.path.abspath('design/bbg_bias.spice')}\n"
            f".include {os.path.abspath('design/bbg_amp.spice')}\n.param vdd=1.2\n.temp 27\n{text}")
    (folder / "bench.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    figures = dict(re.findall(r"^(iq_ua|offset_mv) = (\S+)", result.stdout, re.MULTILINE))
    assert result.returncode == 0 and set(figures) == {"iq_ua", "offset_mv"}, result.stdout[-2000:]
    ids = {key: values["ids"] for key, values in run.devices.items()}
    iq = sum(ids[f"bbg_amp.{name}"] for name in ("XM1A", "XM1B", "XM2A", "XM2B", "XM5", "XMP"))
    assert iq * 1e6 == pytest.approx(float(figures["iq_ua"]), rel=0.01)
    offset = (run.nodes["INN"] - run.nodes["INP"]) * 1e3
    assert offset == pytest.approx(float(figures["offset_mv"]), abs=0.01)
    assert run.nodes["VAMP"] == pytest.approx(0.6, abs=1e-3)


def test_check_command_on_the_example(tmp_path, capsys):
    rst = tmp_path / "table.rst"
    code = main(["check", "bbg", "--only", "prediction", "--predictions", EXAMPLE,
                 "--pending", str(write(tmp_path / "pending", "")), "--score-dir", str(tmp_path / "score"),
                 "--rst", str(rst)])
    out = capsys.readouterr().out.splitlines()
    assert code == 1
    assert any(line.startswith("FAIL prediction bbg_amp.XMN: worst gm error -") and "past 15 %" in line
               for line in out)
    assert out[-1].startswith(score.FAILED)
    assert rst.read_text().startswith(f".. generated by jinzu check bbg --only prediction --predictions {EXAMPLE}")


def test_check_command_without_predictions_fails(tmp_path, capsys):
    code = main(["check", "bbg", "--only", "prediction", "--predictions", str(tmp_path / "absent.json"),
                 "--score-dir", str(tmp_path / "score")])
    out = capsys.readouterr().out.splitlines()
    assert code == 1
    assert out == [f"FAIL prediction: {tmp_path / 'absent.json'} not found", f"{score.FAILED}: nothing was scored"]


# configuration and ngspice itself

@pytest.mark.parametrize("text, says", [
    (None, "not found"),
    ('[spice]\noptions = "method=gear"\n', "list no [[corner]]"),
    ('include = "absent.toml"\n', "absent.toml not found"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\n', "cannot be read"),
])
def test_unusable_configuration_fails(tmp_path, text, says):
    config = tmp_path / "bbg.toml"
    if text is not None:
        config.write_text(text)
    with pytest.raises(score.ScoreError, match=re.escape(says)):
        score.read_setup(config)


@pytest.mark.parametrize("script, says", [
    ("#!/bin/sh\necho 'Error: cannot open run.sp'\nexit 1\n", "exited with 1"),
    (None, "cannot be started"),
])
def test_ngspice_that_fails_or_is_absent(tmp_path, monkeypatch, script, says):
    folder = tmp_path / "bin"
    folder.mkdir()
    if script is not None:
        (folder / "ngspice").write_text(script)
        (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    with pytest.raises(score.ScoreError, match=says):
        score.run_ngspice(run_dir)
