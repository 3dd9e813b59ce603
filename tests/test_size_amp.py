import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from jinzu import size_amp
from jinzu.cli import main
from jinzu.lut import OutOfTable

ROOT = Path(__file__).resolve().parent.parent
VT = {"sg13_lv_nmos": 0.35, "sg13_lv_pmos": 0.40}
KP = {"sg13_lv_nmos": 100e-6, "sg13_lv_pmos": 40e-6}
LAMBDA = 0.05


class SquareLaw:
    """A table that follows the square law, for sizing results that can be worked out on paper."""

    lengths = [0.13, 0.5, 1.0, 2.0, 4.0, 8.0, 12.0]
    widths = [0.5, 8.0]

    def __init__(self, model):
        self.model = model
        self.vt, self.kp = VT[model], KP[model]

    def point(self, l, w, vgs, vds, vsb):
        for axis, value, low, high in (("l", l, 0.13, 12.0), ("w", w, 0.5, 8.0), ("vgs", vgs, 0.0, 1.65),
                                       ("vds", vds, 0.025, 1.65)):
            if not low <= value <= high:
                raise OutOfTable(f"{axis} = {value} is outside {low} to {high}")
        vov = max(vgs - self.vt, 1e-3)
        beta = self.kp / l
        if vds >= vov:
            current = beta / 2 * vov ** 2 * (1 + LAMBDA * vds)
            gm = beta * vov * (1 + LAMBDA * vds)
            gds = beta / 2 * vov ** 2 * LAMBDA
        else:
            current = beta * (vov - vds / 2) * vds
            gm = beta * vds
            gds = beta * (vov - vds)
        return {"id": current, "gm": gm, "gds": gds, "cgg": 5e-15 * l, "vdsat": vov, "gm_id": gm / current}

    def size(self, gm_id, id, l, w_finger, vds, vsb):
        vov = 2 / gm_id
        per_um = self.point(l, w_finger, self.vt + vov, vds, vsb)["id"]
        return SimpleNamespace(w=id / per_um, vgs=self.vt + vov)


def square_corner(name="tt", vdd=1.2):
    corner = size_amp.Corner.__new__(size_amp.Corner)
    corner.name, corner.process, corner.temp, corner.vdd = name, "tt", 27, vdd
    corner.tables = {model: SquareLaw(model) for model in VT}
    corner.memo = {}
    return corner


def spec():
    amp = size_amp.read_spec(ROOT / "specs" / "bbg.toml")
    amp["mismatch"] = {"sg13_lv_nmos": 3.9, "sg13_lv_pmos": 2.2}
    return amp


# sizing on a square-law table

def test_pair_unit_has_the_area_and_gm_id_asked_for():
    amp = spec()
    design = size_amp.size(amp, [square_corner()])
    unit = design.sizes[("amp", "XM1A")]
    area = (3.9 / (1e3 * amp["sigma_vos"] * amp["sigma_margin"] * math.sqrt(amp["pair"]["share"]))) ** 2
    assert unit.w * unit.l == pytest.approx(area, rel=0.04)
    # square law at gm/ID = 16: Vov = 0.125 V, so W/L = 2 ID / (kp Vov^2 (1 + lambda VDS))
    ratio = 2 * amp["ibias"] / (KP["sg13_lv_nmos"] * 0.125 ** 2 * (1 + LAMBDA * amp["pair"]["vds"]))
    assert unit.w / unit.l == pytest.approx(ratio, rel=0.04)


def test_sink_device_is_the_copy_less_the_quiescent_share():
    amp = spec()
    design = size_amp.size(amp, [square_corner()])
    unit, sink = design.sizes[("amp", "XM1A")], design.sizes[("amp", "XMS")]
    # the least copy is one side (4 fingers), so XMS is 1 - 0.25 of a side, 1.5 pair units
    assert min(amp["copy"]["fingers"]) == 4 and max(amp["sink"]["quiescent"]) == 0.25
    assert (sink.w / sink.l) / (unit.w / unit.l) == pytest.approx(1.5, rel=0.02)


def test_a_larger_copy_widens_xm5_and_xms_by_hand():
    amp = spec()
    design = size_amp.size(amp, [square_corner()])
    size_amp.set_copy(design.sizes, amp, 6, 0.25)
    unit, load = design.sizes[("amp", "XM1A")], design.sizes[("amp", "XM3A")]
    copy, sink = design.sizes[("amp", "XM5")], design.sizes[("amp", "XMS")]
    # six fingers copy 1.5 sides: three load units wide at the load's length, in six fingers
    assert copy.w == pytest.approx(3 * load.w, abs=0.1) and copy.l == load.l and copy.ng == 6
    # XMS takes away 1.5 - 0.25 of the inp side, 2.5 pair units, in three fingers of the unit's width
    assert sink.ng == 3 and sink.w == pytest.approx(3 * unit.w, abs=0.1)
    assert (sink.w / sink.l) / (unit.w / unit.l) == pytest.approx(2.5, rel=0.02)


def test_a_copy_no_larger_than_the_quiescent_share_fails():
    amp = spec()
    design = size_amp.size(amp, [square_corner()])
    with pytest.raises(size_amp.SizingError, match="nothing to take away"):
        size_amp.set_copy(design.sizes, amp, 1, 0.25)


def test_least_quiescent_candidate_in_either_order():
    low, high = (6, 16, {}, 24.5), (4, 18, {}, 26.0)
    assert size_amp.least_quiescent([low, high])[0] == 6
    assert size_amp.least_quiescent([high, low])[0] == 6
    # on equal current the smaller copy wins, in either order
    tie = (5, 20, {}, 24.5)
    assert size_amp.least_quiescent([low, tie])[0] == 5
    assert size_amp.least_quiescent([tie, low])[0] == 5


def test_no_candidate_fails():
    with pytest.raises(size_amp.SizingError, match="no candidate"):
        size_amp.least_quiescent([])


def test_rows_are_held_at_both_supply_ends_of_corners_and_crossings():
    amp = spec()
    corners = [square_corner("tt", 1.2), square_corner("ss", 0.9)]
    crossing = square_corner("fs125", 0.9)
    limits_only = square_corner("ff-40", 0.9)
    limits_only.margined = False
    points = size_amp.points_of(corners, amp, [crossing, limits_only])
    assert [name for name, _, _, _ in points] == ["tt", "ss", "tt@0.9V", "tt@1.32V", "ss@0.9V", "ss@1.32V",
                                                   "fs125@0.9V", "fs125@1.32V", "ff-40@0.9V", "ff-40@1.32V"]
    # the design margins apply everywhere but at a crossing given without them
    assert [margined for _, _, _, margined in points] == [True] * 8 + [False] * 2
    assert [vdd for _, _, vdd, _ in points] == [1.2, 0.9, 0.9, 1.32, 0.9, 1.32, 0.9, 1.32, 0.9, 1.32]


def test_bias_point_carries_ibias_on_the_square_law():
    amp = spec()
    corner = square_corner()
    design = size_amp.size(amp, [corner])
    vbias, _, points = size_amp.bias_point(corner, design.sizes, 1.2, 1e-6)
    # XMB1 is a diode at 1 uA, so its overdrive follows from the square law directly
    unit = design.sizes[("bias", "XMB1")]
    vov = math.sqrt(2e-6 / (KP["sg13_lv_nmos"] / unit.l * unit.w))
    assert points["bbg_bias.XMB1"].vgs == pytest.approx(VT["sg13_lv_nmos"] + vov, rel=0.03)
    assert points["bbg_bias.XMB5"].id == pytest.approx(1e-6, rel=0.15)
    assert vbias > VT["sg13_lv_nmos"]


# rows and margins

ROWS = {"isink_ua": (80, None, "amp_isink"), "iq_ua": (None, 30, "amp_iq"), "offset_mv": (-1, 1, "amp_offset")}


@pytest.mark.parametrize("values, missed", [
    ({"isink_ua": 84.1, "iq_ua": 28.5, "offset_mv": 0.9}, []),
    ({"isink_ua": 83.9, "iq_ua": 28.5, "offset_mv": 0.9}, ["amp_isink"]),
    ({"isink_ua": 84.1, "iq_ua": 28.6, "offset_mv": 0.9}, ["amp_iq"]),
    ({"isink_ua": 84.1, "iq_ua": 28.5, "offset_mv": -0.96}, ["amp_offset"]),
    ({"isink_ua": 84.1, "iq_ua": 28.5, "offset_mv": 0.96}, ["amp_offset"]),
])
def test_rows_with_margin_just_past_each_limit(values, missed):
    misses = size_amp.row_misses({"tt": values}, ROWS, {"isink_ua": 1.05, "iq_ua": 1.05, "offset_mv": 1.05})
    assert [line.split()[0] for line in misses] == missed


def test_worst_corner_is_named_in_either_order():
    one = {"isink_ua": 90.0, "iq_ua": 20.0, "offset_mv": 0.0}
    two = {"isink_ua": 70.0, "iq_ua": 20.0, "offset_mv": 0.0}
    assert size_amp.row_misses({"a": one, "b": two}, ROWS, {}) == ["amp_isink 70 at b"]
    assert size_amp.row_misses({"b": two, "a": one}, ROWS, {}) == ["amp_isink 70 at b"]


def test_rows_read_from_the_configuration():
    rows = size_amp.read_rows(ROOT / "signoff" / "bbg.toml", "bbg_amp")
    assert rows["isink_ua"][0] == 80
    assert rows["iq_ua"][1] == 30
    assert "offset_mismatch" not in {name for _, _, name in rows.values()}


def test_configuration_without_a_row_fails(tmp_path):
    text = (ROOT / "signoff" / "bbg.toml").read_text().replace('figure = "amp.pm_deg"', 'figure = "amp.pm"')
    (tmp_path / "bbg.toml").write_text(text)
    with pytest.raises(size_amp.SizingError, match="pm_deg"):
        size_amp.read_rows(tmp_path / "bbg.toml", "bbg_amp")


# inputs

def test_spec_without_a_key_fails(tmp_path):
    text = (ROOT / "specs" / "bbg.toml").read_text().replace("sigma_vos = 1.0e-3\n", "")
    (tmp_path / "bbg.toml").write_text(text)
    with pytest.raises(size_amp.SizingError, match="sigma_vos"):
        size_amp.read_spec(tmp_path / "bbg.toml")


def test_garbled_spec_fails(tmp_path):
    (tmp_path / "bbg.toml").write_text("[amp\ncell = ")
    with pytest.raises(size_amp.SizingError, match="cannot be read"):
        size_amp.read_spec(tmp_path / "bbg.toml")


def test_missing_tables_fail(tmp_path, capsys):
    code = main(["size", "amp", "--spec", str(ROOT / "specs" / "bbg.toml"), "--tables", str(tmp_path),
                 "--predictions", str(tmp_path / "p.json"), "--check"])
    assert code == 1
    assert "tables" in capsys.readouterr().err
    assert not (tmp_path / "p.json").exists()


def test_kit_mismatch_is_read_in_mv_um():
    values = size_amp.kit_mismatch()
    assert values["sg13_lv_nmos"] == pytest.approx(3.9)
    assert values["sg13_lv_pmos"] == pytest.approx(2.2)


def test_kit_mismatch_without_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(size_amp.SizingError, match="mismatch"):
        size_amp.kit_mismatch()


# writing the sizes into the schematic

def test_rewrite_changes_only_sized_devices(tmp_path):
    path = tmp_path / "bbg_amp.spice"
    shutil.copy(ROOT / "design" / "bbg_amp.spice", path)
    sizes = {"XMN": size_amp.Size("sg13_lv_nmos", 18.0, 2.0, 9)}
    text = size_amp.rewrite(path, sizes, "jinzu size amp --spec specs/bbg.toml")
    old = path.read_text().splitlines()
    new = text.splitlines()
    assert new[0].endswith("sizes written by jinzu size amp --spec specs/bbg.toml")
    changed = [(a, b) for a, b in zip(old[1:], new[1:]) if a != b]
    assert changed == [(next(line for line in old if line.startswith("XMN ")),
                        "XMN VAMP D5 VSS VSS sg13_lv_nmos w=18u l=2u ng=9")]


def test_rewrite_of_an_absent_device_fails(tmp_path):
    path = tmp_path / "bbg_amp.spice"
    shutil.copy(ROOT / "design" / "bbg_amp.spice", path)
    with pytest.raises(size_amp.SizingError, match="XMQ"):
        size_amp.rewrite(path, {"XMQ": size_amp.Size("sg13_lv_nmos", 1.0, 1.0)}, "jinzu size amp")


def test_root_without_a_sign_change_fails():
    with pytest.raises(size_amp.SizingError, match="no solution"):
        size_amp.root(lambda x: x + 2, 0, 1, "test")


# misses at the supply ends and their open item

def test_supply_end_miss_without_its_row_fails():
    with pytest.raises(size_amp.SizingError, match="no row"):
        size_amp.supply_ends_listed(["amp_isink 73.5 at ff@0.9V"], {"jinzu:lut"}, "pending")


def test_supply_end_row_without_a_miss_fails():
    with pytest.raises(size_amp.SizingError, match="every row is met"):
        size_amp.supply_ends_listed([], {size_amp.SUPPLY_ROW}, "pending")


def test_listed_supply_end_miss_passes():
    size_amp.supply_ends_listed(["amp_isink 73.5 at ff@0.9V"], {size_amp.SUPPLY_ROW}, "pending")
    size_amp.supply_ends_listed([], set(), "pending")


def test_pending_keys_of_a_missing_file_fail(tmp_path):
    with pytest.raises(size_amp.SizingError, match="cannot be read"):
        size_amp.pending_keys(tmp_path / "absent")


def test_unit_too_large_for_the_table_fails():
    corner = square_corner()
    with pytest.raises(size_amp.SizingError, match="no solution"):
        size_amp.size_by_area(corner, "sg13_lv_nmos", 16.0, 1e-6, 900.0, 0.6, 8.0)


def test_least_offset_count_in_either_order():
    names = ["tt", "tt@0.9V", "tt@1.32V"]
    wide = {"tt": {"offset_mv": -0.2}, "tt@0.9V": {"offset_mv": 0.3}, "tt@1.32V": {"offset_mv": -0.31}}
    narrow = {"tt": {"offset_mv": 0.05}, "tt@0.9V": {"offset_mv": 0.57}, "tt@1.32V": {"offset_mv": -0.07}}
    assert size_amp.least_offset({10: wide, 9: narrow}, names) == 10
    assert size_amp.least_offset({9: narrow, 10: wide}, names) == 10
    # the largest magnitude counts, whatever its sign, and a tie goes to fewer fingers
    mirrored = {name: {"offset_mv": -value["offset_mv"]} for name, value in wide.items()}
    assert size_amp.least_offset({11: wide, 10: mirrored}, names) == 10
    assert size_amp.least_offset({10: mirrored, 11: wide}, names) == 10


def test_least_offset_without_counts_fails():
    with pytest.raises(size_amp.SizingError, match="no XMP finger count"):
        size_amp.least_offset({}, ["tt"])


def test_least_offset_with_a_point_missing_fails():
    with pytest.raises(KeyError):
        size_amp.least_offset({9: {"tt": {"offset_mv": 0.1}}}, ["tt", "tt@0.9V"])


def test_reset_switch_leakage_lifts_cmp_and_lowers_d5():
    amp = spec()
    corner = square_corner()
    design = size_amp.size(amp, [corner])
    sizes = design.sizes
    sizes[("amp", "XMN")] = size_amp.Size("sg13_lv_nmos", 16.0, 2.0, 8)
    sizes[("amp", "XMP")] = size_amp.Size("sg13_lv_pmos", 36.0, 2.0, 9)
    vbias, _, _ = size_amp.bias_point(corner, sizes, 1.2, 1e-6)
    without, _, _ = size_amp.amp_point(corner, sizes, amp, 1.2, vbias, vbias, 0.6)
    # wide, short switches, so that their leakage on the square-law table is large enough to see
    sizes[("amp", "XMR1")] = size_amp.Size("sg13_lv_pmos", 8.0, 0.13)
    sizes[("amp", "XMR2")] = size_amp.Size("sg13_lv_nmos", 8.0, 0.13)
    with_leak, _, _ = size_amp.amp_point(corner, sizes, amp, 1.2, vbias, vbias, 0.6)
    # XMR1 charges CMP from VDD and XMR2 drains D5, so CMP rises and D5 falls
    assert with_leak["CMP"] > without["CMP"]
    assert with_leak["D5"] < without["D5"]
    assert with_leak["D1"] == without["D1"]
