import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "amp_crossing"
spec = importlib.util.spec_from_file_location("amp_crossing", ROOT / "benches" / "study" / "amp_crossing.py")
amp_crossing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(amp_crossing)


def test_figures_and_missed_rows_are_read_with_their_supply():
    runs, missed = amp_crossing.parse((CASES / "missed.out").read_text())
    assert set(runs) == {("x_ss_125_wcs", 0.9), ("x_ss_125_wcs", 1.32)}
    assert runs[("x_ss_125_wcs", 0.9)]["isink_ua"] == pytest.approx(65.403)
    assert runs[("x_ss_125_wcs", 1.32)]["gain_db"] == pytest.approx(64.401)
    assert all(name in runs[("x_ss_125_wcs", 0.9)] for name in amp_crossing.FIGURES)
    # a met row is not a miss; each miss names the supply of its worst value
    assert missed == ["amp_gain (worst at 0.9 V)", "amp_isink (worst at 0.9 V)"]


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="twenty"):
        amp_crossing.parse((CASES / "garbled.out").read_text())


def test_output_without_runs_gives_nothing_to_pass():
    runs, missed = amp_crossing.parse("signoff: error: no such bench\n")
    assert runs == {} and missed == []


def test_scratch_config_adds_one_corner_per_crossing(tmp_path):
    target = tmp_path / "bbg.toml"
    amp_crossing.scratch_config(ROOT / "signoff" / "bbg.toml", target)
    text = target.read_text()
    names = [line.split('"')[1] for line in text.splitlines() if line.startswith("name = \"x_")]
    assert len(names) == 16 and len(set(names)) == 16
    assert "x_ss_m40_wcs" in names and "x_fs_125_bcs" in names
    # the corners stand before [spice], and the configuration keeps its include
    assert text.index("x_ss_m40_wcs") < text.index("[spice]")
    assert text.startswith('include = "signoff/bbg.limits.toml"')


def test_scratch_config_of_a_file_without_spice_fails(tmp_path):
    source = tmp_path / "plain.toml"
    source.write_text('include = "x.toml"\n')
    with pytest.raises(SystemExit):
        amp_crossing.scratch_config(source, tmp_path / "out.toml")
