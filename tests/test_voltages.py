import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from jinzu import voltages
from jinzu.cli import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "voltages"
DECK = CASES / "two_devices.sp"
FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The two-device deck run with ngspice, which writes its node voltages as binary and as ascii raw files."""
    folder = tmp_path_factory.mktemp("two_devices")
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    (folder / "two_devices.sp").write_text(DECK.read_text().replace(".lib cornerMOSlv.lib",
                                                                     f".lib {kit / 'models' / 'cornerMOSlv.lib'}"))
    result = subprocess.run(["ngspice", "-b", "two_devices.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"}, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def write_raw(path, nodes, rows, binary=False):
    """A raw file as ngspice's write leaves it: time, then v(node) for each node, one row per time point."""
    names = ["time"] + [f"v({node})" for node in nodes]
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    if binary:
        text = "\n".join(header + ["Binary:"]) + "\n"
        path.write_bytes(text.encode() + np.array(rows, dtype="<f8").tobytes())
    else:
        body = []
        for n, row in enumerate(rows):
            body.append(f" {n}\t{row[0]:.15e}")
            body += [f"\t{value:.15e}" for value in row[1:]]
        path.write_text("\n".join(header + ["Values:"] + body) + "\n")
    return path


def write_deck(path, *devices):
    path.write_text("\n".join(["test deck", *devices, ".end", ""]))
    return path


def check(capsys, raw, deck, *options):
    code = main(["check", "voltages", "--raw", str(raw), "--deck", str(deck), *options])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err.splitlines()


def figures(lines):
    return {m[1]: float(m[2]) for m in map(FIGURE.match, lines) if m}


# the two-device deck run with ngspice
#
# every terminal is held by a source, so the figures follow from the sources:
#   vdev_max_v     |VGB| of xdut.xn.xm, gate at 1.1 V while vpw is at -0.4 V: 1.1 + 0.4 = 1.5 V, from 150 ns
#                  (the pmos sees at most 1.2 V: |VGS| and |VGB| with its gate at 0)
#   forward        source of xdut.xp at vdd 1.2 V over its bulk nw at 0.9 V: 0.3 V, from 450 ns
#                  (the nmos source junction sees only 0.25 V, vpw at +0.25 V over its source at 0)
#   reverse        isolated p-well vpw at -0.4 V under its ring at vdd 1.2 V: 1.6 V, from 150 ns

@pytest.mark.parametrize("raw", ["two_devices.raw", "two_devices_ascii.raw"])
def test_figures_of_the_two_device_deck_follow_from_its_sources(capsys, runs, raw):
    code, out, err = check(capsys, runs / raw, DECK)
    assert code == 0 and not err
    assert figures(out) == pytest.approx({"vdev_max_v": 1.5, "vjunction_max_v": 0.3,
                                          "vjunction_reverse_max_v": 1.6}, abs=1e-6)
    result = voltages.measure(runs / raw, DECK)
    assert result.device.text.startswith("|VGB| on xdut.xn.xm (sg13_lv_nmos)")
    assert result.device.time == pytest.approx(150e-9)
    assert result.forward.text == "source vdd to bulk nw of xdut.xp (sg13_lv_pmos)"
    assert result.forward.time == pytest.approx(450e-9)
    assert result.reverse.text == "isolated p-well vpw to its NWell ring at vdd"
    assert result.reverse.time == pytest.approx(150e-9)


def test_binary_and_ascii_raw_files_of_the_deck_agree(runs):
    title = DECK.read_text().splitlines()[0]
    for raw in ("two_devices.raw", "two_devices_ascii.raw"):
        assert (runs / raw).read_bytes().split(b"\n", 1)[0].decode() == f"Title: {title}"
    names, _, binary = voltages.read_raw(runs / "two_devices.raw")
    assert "v(xdut.xn.src)" in names
    assert np.allclose(binary, voltages.read_raw(runs / "two_devices_ascii.raw")[2], rtol=1e-14, atol=1e-20)


def test_only_the_three_figures_read_as_name_equals_number(capsys, runs):
    _, out, _ = check(capsys, runs / "two_devices.raw", DECK)
    assert [line.split()[0] for line in out if FIGURE.match(line)] == [
        "vdev_max_v", "vjunction_max_v", "vjunction_reverse_max_v"]
    assert all("=" not in line for line in out[3:])


# limits of the options

ONE_NMOS = "XM d g s b sg13_lv_nmos w=1u l=0.13u"


@pytest.mark.parametrize("drain, passes", [(1.6499, True), (1.6501, False)])
def test_a_device_voltage_just_past_the_limit_fails(tmp_path, capsys, drain, passes):
    raw = write_raw(tmp_path / "run.raw", ["d", "g", "s", "b", "vdd"], [[0, 0, 0, 0, 0, 1.2], [1e-9, drain, 0, 0, 0, 1.2]])
    code, out, _ = check(capsys, raw, write_deck(tmp_path / "deck.sp", ONE_NMOS), "--max-vdev", "1.65")
    assert code == (0 if passes else 1)
    assert figures(out)["vdev_max_v"] == pytest.approx(drain)
    assert out[-1] == (voltages.PASSED if passes else f"{voltages.FAILED}: vdev_max_v over the limit")


@pytest.mark.parametrize("drain, passes", [(-0.2999, True), (-0.3001, False)])
def test_a_forward_bias_just_past_the_limit_fails(tmp_path, capsys, drain, passes):
    raw = write_raw(tmp_path / "run.raw", ["d", "g", "s", "b", "vdd"], [[0, 0, 0, 0, 0, 1.2], [1e-9, drain, 0, 0, 0, 1.2]])
    code, out, _ = check(capsys, raw, write_deck(tmp_path / "deck.sp", ONE_NMOS), "--max-forward", "0.3")
    assert code == (0 if passes else 1)
    assert figures(out)["vjunction_max_v"] == pytest.approx(-drain)
    assert "drain d to bulk b of xm (sg13_lv_nmos)" in out[4]


def test_figures_without_limits_never_fail(tmp_path, capsys):
    raw = write_raw(tmp_path / "run.raw", ["d", "g", "s", "b", "vdd"], [[0, 5, -1, 0, 0, 1.2]])
    code, out, _ = check(capsys, raw, write_deck(tmp_path / "deck.sp", ONE_NMOS))
    assert code == 0
    assert figures(out)["vdev_max_v"] == pytest.approx(6)


# the worst of several

TWO_NMOS = ["XA a g 0 0 sg13_lv_nmos w=1u l=0.13u", "XB b g 0 0 sg13_lv_nmos w=1u l=0.13u"]


@pytest.mark.parametrize("order", [TWO_NMOS, TWO_NMOS[::-1]])
def test_the_worst_device_is_found_first_or_last(tmp_path, capsys, order):
    raw = write_raw(tmp_path / "run.raw", ["a", "b", "g", "vdd"], [[0, 1.3, 1.2, 0.1, 1.2], [1e-9, 1.25, 1.1, 0.1, 1.2]])
    result = voltages.measure(raw, write_deck(tmp_path / "deck.sp", *order))
    assert result.vdev_max == pytest.approx(1.3)
    assert result.device.text == "|VDS| on xa (sg13_lv_nmos), drain a and source 0"


@pytest.mark.parametrize("first, last, when", [(1.4, 1.3, 0.0), (1.3, 1.4, 1e-9)])
def test_the_worst_time_is_found_first_or_last(tmp_path, first, last, when):
    raw = write_raw(tmp_path / "run.raw", ["a", "b", "g", "vdd"], [[0, first, 0, 0, 1.2], [1e-9, last, 0, 0, 1.2]])
    result = voltages.measure(raw, write_deck(tmp_path / "deck.sp", *TWO_NMOS))
    assert result.vdev_max == pytest.approx(1.4)
    assert result.device.time == when


@pytest.mark.parametrize("a, b, worst", [(-0.25, -0.2, "xa"), (-0.2, -0.25, "xb")])
def test_the_worst_forward_bias_is_found_in_either_order(tmp_path, a, b, worst):
    raw = write_raw(tmp_path / "run.raw", ["a", "b", "g", "vdd"], [[0, a, b, 0, 1.2]])
    result = voltages.measure(raw, write_deck(tmp_path / "deck.sp", *TWO_NMOS))
    assert result.forward_max == pytest.approx(0.25)
    assert result.forward.text.endswith(f"of {worst} (sg13_lv_nmos)")


@pytest.mark.parametrize("a, b, worst", [(1.3, 1.1, "xa"), (1.1, 1.3, "xb")])
def test_the_worst_reverse_bias_is_found_in_either_order(tmp_path, a, b, worst):
    raw = write_raw(tmp_path / "run.raw", ["a", "b", "g", "vdd"], [[0, a, b, 0, 1.0]])
    result = voltages.measure(raw, write_deck(tmp_path / "deck.sp", *TWO_NMOS))
    assert result.reverse_max == pytest.approx(1.3)
    assert result.reverse.text == f"drain {'ab'[worst == 'xb']} to bulk 0 of {worst} (sg13_lv_nmos)"


# the well rule

def test_an_isolated_p_well_above_vdd_is_forward_biased(tmp_path):
    deck = write_deck(tmp_path / "deck.sp", "XM vpw vpw vpw vpw sg13_lv_nmos w=1u l=0.13u")
    raw = write_raw(tmp_path / "run.raw", ["vpw", "vdd"], [[0, 0.75, 0.5]])
    result = voltages.measure(raw, deck, vdd="VDD")
    assert result.forward_max == pytest.approx(0.25)
    assert result.forward.text == "isolated p-well vpw to its NWell ring at vdd"
    assert len(result.junctions) == 4
    raw = write_raw(tmp_path / "run.raw", ["vpw", "vdd"], [[0, -0.4, 1.32]])
    result = voltages.measure(raw, deck)
    assert result.forward_max == 0
    assert result.reverse_max == pytest.approx(1.72)


def test_a_p_well_on_vss_is_the_substrate(tmp_path):
    deck = write_deck(tmp_path / "deck.sp", "XM d 0 0 0 sg13_lv_nmos w=1u l=0.13u")
    raw = write_raw(tmp_path / "run.raw", ["d", "vdd"], [[0, 0.5, 0.1]])
    result = voltages.measure(raw, deck)
    assert len(result.junctions) == 2
    assert result.forward_max == 0


def test_an_nwell_below_vss_is_forward_biased(tmp_path):
    deck = write_deck(tmp_path / "deck.sp", "XM nw 0 nw nw sg13_lv_pmos w=1u l=0.13u")
    raw = write_raw(tmp_path / "run.raw", ["nw", "vdd"], [[0, -0.2, -0.1]])
    result = voltages.measure(raw, deck)
    assert result.forward_max == pytest.approx(0.2)
    assert result.forward.text == "NWell nw over the substrate at 0"


def test_the_clock_bench_flattens_onto_ngspice_names():
    devices = voltages.flatten(ROOT / "benches" / "clkgen.sp", [ROOT / "design" / "bbg_clkgen.spice"])
    assert len(devices) == 386
    named = {device.name: device.nodes for device in devices}
    assert named["xdut.xic1.xmn"] == {"d": "xdut.clkb", "g": "clk", "s": "0", "b": "0"}
    assert named["xdut.xf0.xt0.xmp"] == {"d": "xdut.xf0.m", "g": "xdut.ck", "s": "xdut.q0b", "b": "vdd"}


# inputs that cannot be judged

def one_line_failure(code, out, err, says):
    assert code == 1
    assert out == []
    assert len(err) == 1 and err[0].startswith(f"{voltages.FAILED}: ")
    assert says in err[0]


def test_a_missing_raw_file_fails(tmp_path, capsys):
    one_line_failure(*check(capsys, tmp_path / "none.raw", DECK), "cannot be read")


def good_raw(runs):
    return (runs / "two_devices.raw").read_bytes()


@pytest.mark.parametrize("garble, says", [
    (lambda data: b"", "header ends"),
    (lambda data: bytes(range(255, -1, -1)) * 4, "not text"),
    (lambda data: data[:-8], "bytes of data"),
    (lambda data: data + b"\0" * 8, "bytes of data"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "not real"),
    (lambda data: data.replace(b"No. Points: 101", b"No. Points: 1o1"), "garbled"),
    (lambda data: data.replace(b"\t0\ttime\ttime", b"\t0\tv(g)\tvoltage"), "not the time"),
    (lambda data: data.replace(b"\t3\tv(nw)", b"\t9\tv(nw)"), "variable 3"),
])
def test_a_garbled_binary_raw_file_fails(tmp_path, capsys, runs, garble, says):
    raw = tmp_path / "run.raw"
    raw.write_bytes(garble(good_raw(runs)))
    one_line_failure(*check(capsys, raw, DECK), says)


@pytest.mark.parametrize("garble, says", [
    (lambda text: text.replace("6.000000000000001e-01", "6.0e-0x", 1), "not a number"),
    (lambda text: text.rsplit("\n", 3)[0] + "\n", "words of values"),
    (lambda text: text.replace(" 1\t", " 7\t", 1), "numbered"),
    (lambda text: text.replace("6.000000000000001e-01", "nan", 1), "finite"),
])
def test_a_garbled_ascii_raw_file_fails(tmp_path, capsys, runs, garble, says):
    raw = tmp_path / "run.raw"
    raw.write_text(garble((runs / "two_devices_ascii.raw").read_text()))
    one_line_failure(*check(capsys, raw, DECK), says)


def test_a_time_that_does_not_rise_fails(tmp_path, capsys):
    raw = write_raw(tmp_path / "run.raw", ["d", "g", "s", "b", "vdd"], [[1e-9, 0, 0, 0, 0, 1], [0, 0, 0, 0, 0, 1]],
                    binary=True)
    one_line_failure(*check(capsys, raw, write_deck(tmp_path / "deck.sp", ONE_NMOS)), "does not rise")


def test_a_node_without_a_vector_fails(tmp_path, capsys):
    raw = write_raw(tmp_path / "run.raw", ["d", "g", "s", "vdd"], [[0, 0, 0, 0, 1]])
    one_line_failure(*check(capsys, raw, write_deck(tmp_path / "deck.sp", ONE_NMOS)),
                     "xm (sg13_lv_nmos), bulk: node b has no vector")


def test_a_missing_supply_vector_fails(tmp_path, capsys):
    raw = write_raw(tmp_path / "run.raw", ["d", "g", "s", "b"], [[0, 0, 0, 0, 0]])
    one_line_failure(*check(capsys, raw, write_deck(tmp_path / "deck.sp", ONE_NMOS)), "node vdd has no vector")


def test_a_netlist_without_a_mos_device_fails(tmp_path, capsys):
    deck = write_deck(tmp_path / "deck.sp", "R1 a 0 1k", "X1 a 0 cap_cmim w=4.5u l=4.5u", "Vdd vdd 0 1.2")
    raw = write_raw(tmp_path / "run.raw", ["a", "vdd"], [[0, 0, 1.2]])
    one_line_failure(*check(capsys, raw, deck), "no sg13_lv_nmos or sg13_lv_pmos device")


def test_an_instance_of_an_unknown_cell_fails(tmp_path, capsys):
    deck = write_deck(tmp_path / "deck.sp", ONE_NMOS, "Xdut a b bbg_other")
    raw = write_raw(tmp_path / "run.raw", ["d", "g", "s", "b", "vdd"], [[0, 0, 0, 0, 0, 1]])
    one_line_failure(*check(capsys, raw, deck), "bbg_other, which no netlist defines")


def test_a_missing_netlist_fails(tmp_path, capsys, runs):
    raw = runs / "two_devices.raw"
    one_line_failure(*check(capsys, raw, DECK, "--netlist", str(tmp_path / "none.spice")), "cannot be read")


def test_every_transient_bench_calls_the_check_on_the_file_its_deck_writes():
    benches = tomllib.loads((ROOT / "signoff" / "bbg.toml").read_text())["bench"]
    transient = [bench for bench in benches
                 if re.search(r"(?m)^\s*\.?tran\s", (ROOT / bench["deck"]).read_text())]
    assert "clkgen" in [bench["name"] for bench in transient]
    for bench in transient:
        deck = (ROOT / bench["deck"]).read_text()
        written = re.search(r"(?m)^write (\S+) allv$", deck)
        assert written and re.search(r"(?m)^save nointernals$", deck)
        post = bench.get("post", "")
        assert f'--raw "$SIGNOFF_DIR/{written[1]}"' in post
        assert f"--deck {bench['deck']}" in post and '--netlist "$SIGNOFF_NETLIST"' in post
        assert post.startswith("python3 -m jinzu check voltages ")
