import math
import os
from pathlib import Path

import pytest

from jinzu import mismatch_amp, score, size_amp
from jinzu.cli import main
from test_size_amp import spec, square_corner

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"


# the kit's parameters

def test_kit_parameters_are_read_from_the_model_file():
    values = mismatch_amp.kit_parameters()
    assert values["sg13_lv_nmos"]["delvto_mm"] == pytest.approx(0.0039)
    assert values["sg13_lv_pmos"]["factuo_mm"] == pytest.approx(0.0033)
    assert values["sg13_lv_pmos"]["dl_mm"] == pytest.approx(2e-9)


def fake_kit(tmp_path, text):
    folder = tmp_path / MODELS
    folder.mkdir(parents=True)
    (folder / mismatch_amp.KIT_FILE).write_text(text)
    return tmp_path


def kit_text():
    return (Path(os.environ["PDK_ROOT"]) / MODELS / mismatch_amp.KIT_FILE).read_text()


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(mismatch_amp.MismatchError, match="cannot be read"):
        mismatch_amp.kit_parameters(tmp_path)


@pytest.mark.parametrize("old, new, says", [
    ("sg13g2_lv_nmos_delvto_mm  = 0.0039", "sg13g2_lv_nmos_delvto_mm  = 0.00x9", "not a number"),
    ("sg13g2_lv_pmos_dw_mm      = 4e-9", "sg13g2_lv_pmos_dw_mm      = -4e-9", "not a positive number"),
    (".param sg13g2_lv_nmos_dl_mm      = 2e-9", "", "0 definitions"),
])
def test_garbled_model_file_fails(tmp_path, old, new, says):
    text = kit_text()
    assert old in text
    root = fake_kit(tmp_path, text.replace(old, new))
    with pytest.raises(mismatch_amp.MismatchError, match=says):
        mismatch_amp.kit_parameters(root)


def test_device_sigma_of_a_pair_unit():
    parameters = mismatch_amp.kit_parameters()
    sigma_vt, sigma_beta = mismatch_amp.device_sigmas(size_amp.Size("sg13_lv_nmos", 5.2, 8.3), parameters)
    assert sigma_vt == pytest.approx(3.9e-3 / math.sqrt(5.2 * 8.3))
    assert sigma_beta == pytest.approx(math.sqrt(0.005 ** 2 / 43.16 + (0.004 / 5.2) ** 2 + (0.002 / 8.3) ** 2))


# prediction on a square-law table, against a calculation on paper

def square_design():
    amp = spec()
    corner = square_corner()
    design = size_amp.size(amp, [corner])
    sizes = design.sizes
    sizes[("amp", "XMN")] = size_amp.Size("sg13_lv_nmos", 16.0, 2.0, 8)
    sizes[("amp", "XMP")] = size_amp.Size("sg13_lv_pmos", 36.0, 2.0, 9)
    return amp, corner, sizes


def pair_only():
    small = {"delvto_mm": 1e-12, "factuo_mm": 1e-12, "dw_mm": 1e-18, "dl_mm": 1e-18}
    return {"sg13_lv_nmos": dict(small), "sg13_lv_pmos": dict(small)}


def test_pair_of_two_unit_sides_has_the_sigma_of_one_unit():
    amp, corner, sizes = square_design()
    parameters = pair_only()
    parameters["sg13_lv_nmos"]["delvto_mm"] = 3.9e-3
    unit = sizes[("amp", "XM1A")]
    sigma_unit = 3.9e-3 / math.sqrt(unit.w * unit.l)
    prediction = mismatch_amp.predict(corner, sizes, amp, parameters)
    pair = [share for share in prediction.shares if share.device.split(".")[1] in ("XM1A", "XM1B", "XM2A", "XM2B")]
    # one unit carries half a side, so it moves the input by half its own threshold error
    for share in pair:
        assert share.sigma == pytest.approx(sigma_unit / 2, rel=0.05)
    assert math.sqrt(sum(share.sigma ** 2 for share in pair)) == pytest.approx(sigma_unit, rel=0.05)


def test_largest_share_in_either_order():
    one = mismatch_amp.Share("a.X1", 0.5, 0.0, 1e-3, 0.0)
    two = mismatch_amp.Share("a.X2", 0.4, 0.0, 2e-3, 0.0)
    assert mismatch_amp.largest([one, two]) is two
    assert mismatch_amp.largest([two, one]) is two


def test_noise_gain_of_the_architecture_counts():
    adder = {"c1_units": 16, "c2_units": 15, "c3_units": 32, "cf_units": 32}
    assert mismatch_amp.noise_gain(adder, 0.0, 30e-15) == pytest.approx(1 + 2 * 31 / 32)
    # 0.64 pF of gate on X is 32 units of 20 fF, so the grounded side grows from 31 to 63 units
    assert mismatch_amp.noise_gain(adder, 0.64e-12, 20e-15) == pytest.approx(1 + 2 * 63 / 32)


# the score

@pytest.mark.parametrize("predicted, missed", [(1.299, False), (1.301, True), (0.701, False), (0.699, True)])
def test_thirty_percent_on_each_side(predicted, missed):
    result = mismatch_amp.Result("tt", predicted * 1e-3, 1e-3, 0.0, 100)
    assert result.missed is missed
    lines, passed = mismatch_amp.judge([result], set())
    assert passed is not missed


def test_listed_miss_passes_and_a_stale_row_fails():
    miss = mismatch_amp.Result("ss", 1.4e-3, 1e-3, 0.0, 30)
    good = mismatch_amp.Result("tt", 1.0e-3, 1e-3, 0.0, 100)
    lines, passed = mismatch_amp.judge([miss, good], {"jinzu:mismatch:ss"})
    assert passed and lines[0].startswith("LISTED")
    lines, passed = mismatch_amp.judge([miss, good], {"jinzu:mismatch:ss", "jinzu:mismatch:tt"})
    assert not passed and "open item is left" in lines[1]
    lines, passed = mismatch_amp.judge([good], {"jinzu:mismatch:hot"})
    assert not passed and "names no corner" in lines[-1]


# the Monte Carlo output

def output(values, end=True):
    lines = []
    for seed, value in values:
        lines += [f"sample {seed}", f"offset = {value}"]
    if end:
        lines.append(mismatch_amp.END)
    return "\n".join(lines) + "\n"


def test_offsets_are_read_per_seed():
    text = output([(2, "-1.0e-04"), (1, "2.5e-04")])
    assert mismatch_amp.parse_offsets(text, [1, 2], "here") == [2.5e-4, -1.0e-4]


@pytest.mark.parametrize("text, says", [
    (output([(1, "2.5e-04")]), "missing"),
    (output([(1, "2.5e-04"), (2, "nan")]), "is nan"),
    (output([(1, "2.5e-04"), (2, "1.0e-0x")]), "not a number"),
    (output([(1, "2.5e-04"), (2, "1.0e-04")], end=False), "stops before"),
    ("Error: no such vector offset\n" + output([(1, "1e-4"), (2, "1e-4")]), "ngspice says"),
    ("offset = 1e-4\n" + mismatch_amp.END + "\n", "without its own sample"),
])
def test_garbled_monte_carlo_output_fails(text, says):
    with pytest.raises(mismatch_amp.MismatchError, match=says):
        mismatch_amp.parse_offsets(text, [1, 2], "here")


def test_sigma_needs_two_samples():
    with pytest.raises(mismatch_amp.MismatchError, match="two samples"):
        mismatch_amp.spread([1e-3])
    assert mismatch_amp.spread([1.0, 3.0]) == (2.0, pytest.approx(math.sqrt(2)))


def test_monte_carlo_splits_seeds_over_workers(tmp_path):
    setup = score.read_setup(ROOT / "signoff" / "bbg.toml")
    bench = score.read_bench(ROOT / "benches" / "amp.sp", ROOT / "design")
    kit = score.find_kit()
    decks = []

    def runner(folder):
        deck = (Path(folder) / "run.sp").read_text()
        decks.append(deck)
        seeds = [int(line.split()[1]) for line in deck.splitlines() if line.startswith("setseed")]
        return output([(seed, f"{seed}e-4") for seed in seeds])

    values = mismatch_amp.monte_carlo(setup.corners[0], 5, bench, setup, kit, ROOT / "design", tmp_path, 2, runner)
    assert sorted(values) == [1e-4, 2e-4, 3e-4, 4e-4, 5e-4]
    assert len(decks) == 2 and all("mos_tt_mismatch" in deck for deck in decks)


@pytest.mark.parametrize("text", ["100,30", "100,x,30", "100,1,30"])
def test_bad_sample_counts_fail(text):
    with pytest.raises(mismatch_amp.MismatchError, match="samples"):
        mismatch_amp.parse_samples(text, 3)


def test_command_without_tables_fails(tmp_path, capsys):
    code = main(["mismatch", "amp", "--tables", str(tmp_path), "--run-dir", str(tmp_path / "runs")])
    assert code == 1
    assert "tables" in capsys.readouterr().err
