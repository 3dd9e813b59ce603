import copy
import math
import os
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from jinzu import mismatch_amp, size_adder
from jinzu.cli import PLANNED, main
from jinzu.lut import OutOfTable
from jinzu.size_amp import Size, SizingError

ROOT = Path(__file__).resolve().parent.parent
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
BOLTZMANN = 1.380649e-23
VT = 0.3
SLOPE = 100e-6
LEAK = 1e-12
DECADE = 0.1
OVERLAP = 1e-15
UNIT = 1.5e-15 * 4.5 ** 2 + 40e-18 * 18


class Linear:
    """A table whose on-conductance rises linearly with overdrive, whose off current falls a decade per 100 mV
    and whose gate capacitances are constant, so that figures can be worked out on paper."""

    vsb = np.linspace(-0.4, 0.4, 9)
    vds = np.array([0.025, 0.05, 0.1])
    vgs = np.arange(0, 1.65001, 0.025)

    def point(self, l, w, vgs, vds, vsb):
        if not -0.4 - 1e-9 <= vsb <= 0.4 + 1e-9:
            raise OutOfTable("vsb", vsb, -0.4, 0.4)
        if vgs > VT:
            current = SLOPE * (vgs - VT) * vds
        else:
            current = LEAK * 10 ** (vgs / DECADE) * vds / 0.025
        return {"id": current, "gds": current / vds, "cgs": OVERLAP, "cgd": OVERLAP, "cgg": 2 * OVERLAP}


def fake_kit():
    junctions = {(model, process): size_adder.Junction(0.0, 0.0, 0.0)
                 for model in (NMOS, PMOS) for process in ("tt", "ss", "ff")}
    return size_adder.Kit({"typ": 1.5e-15, "bcs": 1.35e-15, "wcs": 1.65e-15}, 40e-18, 0.01, junctions,
                          {NMOS: (0.34, 0.38, 0.15), PMOS: (0.34, 0.38, 0.15)})


def fake_point(name="tt", vdd=1.2, vbias=0.0, temp=27.0):
    corner = SimpleNamespace(tables={NMOS: Linear(), PMOS: Linear()})
    return size_adder.Point(name, corner, "tt", temp, vdd, "typ", True, vbias=vbias, r_vbias=50e3, cx=0.5e-12,
                            c_inp=0.5e-12)


def fake_limits():
    return size_adder.Limits([], -0.4, 0.375, 0.030, 0.030, ["tt"], 1000.0, 1e-3, 1e-3)


def spec(**changes):
    adder = copy.deepcopy(size_adder.read_spec(ROOT / "specs" / "bbg.toml"))
    adder.update(changes)
    return adder


def hand_design(adder=None, w=2.0, w3=10.0, pmos=False):
    """Every switch as an NMOS of w um, XS3 of w3 um, and no PMOS unless asked."""
    adder = adder or spec(c3_units=32, cf_units=32)
    design = size_adder.Design(adder, fake_kit(), size_adder.groups_of(adder))
    for name, group in design.groups.items():
        width = w3 if name == "XS3" else w
        group.nmos = Size(NMOS, width, 0.13)
        group.pmos = Size(PMOS, width, 0.13) if pmos and name[:3] in ("XS1", "XS2", "XS3", "XR1", "XR2") else None
    return design


def node_f(design, w3):
    a = design.adder
    return (a["c3_units"] + a["cf_units"]) * UNIT * (1 + a["cp_f_wiring"]) + OVERLAP * w3


# figures against hand calculations

def test_lsb_is_vref_over_16_with_32_and_32_units():
    assert size_adder.step(0.4, 1, 30e-15, 32 * 30e-15, 32 * 30e-15, 64 * 30e-15) == pytest.approx(0.025)
    parasitic = 0.005 * 64 * 30e-15
    assert size_adder.step(0.4, 1, 30e-15, 32 * 30e-15, 32 * 30e-15, 64 * 30e-15 + parasitic) == \
        pytest.approx(0.025 * 1.005)
    assert size_adder.step(0.4, 16, 30e-15, 32 * 30e-15, 32 * 30e-15, 64 * 30e-15) == pytest.approx(0.4)


def test_noise_gain_of_the_architecture():
    # 1 + (31 Cu + Cx) (C3 + CF) / (C3 CF), 4.58 with 20 fF units and 3.76 with 40 fF
    for unit, expected in ((20e-15, 1 + (31 * 20e-15 + 0.525e-12) / (16 * 20e-15)),
                           (40e-15, 1 + (31 * 40e-15 + 0.525e-12) / (16 * 40e-15))):
        value = size_adder.noise_gain_of(31 * unit + 0.525e-12, 32 * unit, 32 * unit, 64 * unit)
        assert value == pytest.approx(expected)
    assert size_adder.noise_gain_of(31 * 20e-15 + 0.525e-12, 640e-15, 640e-15, 1280e-15) == pytest.approx(4.578,
                                                                                                          abs=1e-3)
    adder = {"c1_units": 16, "c2_units": 15, "c3_units": 32, "cf_units": 32}
    assert size_adder.noise_gain_of(31 * 30e-15 + 0.4e-12, 32 * 30e-15, 32 * 30e-15, 64 * 30e-15) == \
        pytest.approx(mismatch_amp.noise_gain(adder, 0.4e-12, 30e-15))


def test_ktc_of_summing_node_and_f():
    # the sampled charges give kT (G_S^2 C_SS + C_FF / CF^2 - 2 G_S C3 / CF), which is kT 47 / (256 Cu) here
    unit = 30e-15
    sigma = size_adder.ktc_of(27.0, 63 * unit, 64 * unit, 32 * unit, 32 * unit)
    assert sigma == pytest.approx(math.sqrt(BOLTZMANN * 300.15 * 47 / (256 * unit)))
    assert sigma == pytest.approx(0.159e-3, rel=0.01)


def test_settling_time_constant_of_f():
    design = hand_design(w3=10.0)
    point = fake_point()
    # XS3 passes VREF: VGS = 1.2 - 0.4, so its conductance is SLOPE (0.8 - VT) per um
    expected = node_f(design, 10.0) / (SLOPE * (0.8 - VT) * 10.0)
    tau = size_adder.time_constant(design, design.groups["XS3"], point, fake_limits())
    assert tau == pytest.approx(expected, rel=1e-6)
    assert size_adder.settle_limit(design, design.groups["XS3"]) == pytest.approx(400e-9 / math.log(16 / 0.1))


def test_leakage_droop_over_a_phase():
    design = hand_design(w=2.0, w3=10.0)
    point = fake_point(vbias=0.0)
    currents, droop = size_adder.leakage(design, point, fake_limits())

    # SUM: XS2 and the other bank's XS1 at VGS = 0 and the tables' first VDS
    assert currents["SUM"] == pytest.approx(2 * LEAK * 2.0)
    f = node_f(design, 10.0)
    c3 = cf = 32 * UNIT
    assert droop["SUM"] == pytest.approx(400e-9 * f / (c3 * cf) * 2 * LEAK * 2.0)

    # F: at code -16 node F sits VPW CF / C_F below VREF, its NMOS source at VGS = -VF, a decade per 100 mV down
    vf = 0.4 - 0.4 * cf / f
    expected = LEAK * 10 ** (-vf / DECADE) * (0.4 - vf) / 0.025 * 10.0
    assert currents["F"] == pytest.approx(expected, rel=1e-6)
    assert droop["F"] == pytest.approx(400e-9 / cf * expected, rel=1e-6)


def test_injection_of_xs3_and_the_cancelling_pair_on_sum():
    design = hand_design(w=2.0, w3=10.0)
    point = fake_point(vbias=0.3)
    charges, errors = size_adder.injection(design, point, fake_limits())

    # the NMOS gate swings 1.2 V with a constant cgs, which leaves -cgs 1.2 V W on F
    assert charges["XS3"] == pytest.approx(-OVERLAP * 1.2 * 10.0)
    assert errors["XS3"] == pytest.approx(OVERLAP * 1.2 * 10.0 / (32 * UNIT))
    assert errors["XS1"] + errors["XS2"] == pytest.approx(0.0, abs=1e-12)

    design.groups["XS1"].nmos = Size(NMOS, 4.0, 0.13)
    charges, errors = size_adder.injection(design, point, fake_limits())
    assert charges["XS1"] + charges["XS2"] == pytest.approx(OVERLAP * 1.2 * 2.0)


def test_injection_ratio_cancels_equal_charges():
    design = hand_design(pmos=True)
    ratio = size_adder.injection_ratio(design, design.groups["XS3"], [fake_point()], [0.5, 1.0, 1.5])
    assert ratio == 1.0


def test_unit_and_junction_from_the_kit():
    kit = size_adder.read_kit()
    assert size_adder.unit_capacitance(kit, 4.5) == pytest.approx(UNIT)
    assert size_adder.unit_capacitance(kit, 4.5, "bcs") == pytest.approx(0.9 * 1.5e-15 * 20.25 + 40e-18 * 18)
    assert kit.cap_sigma == pytest.approx(0.01)
    # one finger of 2 um: 0.68 um2 of bottom, 4.68 um of perimeter and 2 um of gate edge at zero bias
    expected = 0.68 * 9.7636e-16 + 4.68 * 2.5279e-17 + 2.0 * 3e-17
    assert size_adder.junction_capacitance(kit, Size(NMOS, 2.0, 0.13), "tt", "drain") == pytest.approx(expected)
    assert size_adder.junction_capacitance(kit, Size(NMOS, 2.0, 0.13), "tt", "drain", 0.4) < expected
    wide = Size(NMOS, 8.0, 0.13, 2)
    assert size_adder.junction_capacitance(kit, wide, "tt", "drain") < \
        size_adder.junction_capacitance(kit, wide, "tt", "source")


# limits, each just missed and just met

def evaluated(adder=None, points=None, limits=None, w3=10.0):
    design = hand_design(adder, w3=w3)
    points = points or [fake_point(vbias=0.3)]
    limits = limits or fake_limits()
    return design, points, limits, size_adder.evaluate(design, points, limits)


def test_settling_just_past_its_limit():
    design, points, limits, _ = evaluated()
    tau = size_adder.time_constant(design, design.groups["XS3"], points[0], limits)
    phase = tau * math.log(16 / design.adder["settle_lsb"])
    for factor, missed in ((1 - 1e-6, True), (1 + 1e-6, False)):
        result = evaluated(spec(c3_units=32, cf_units=32, phase=phase * factor))[3]
        assert ("XS3" in result.misses) == missed


@pytest.mark.parametrize("key", ["leakage", "injection"])
def test_floating_node_budgets_just_past(key):
    result = evaluated()[3]
    figure = result.figures["tt"]
    value = sum(figure.leakage.values()) if key == "leakage" else abs(sum(figure.injection.values()))
    assert value > 0
    for factor, missed in ((1 - 1e-6, True), (1 + 1e-6, False)):
        result = evaluated(spec(c3_units=32, cf_units=32, **{key: value * factor}))[3]
        assert (key in result.misses) == missed


def test_node_f_parasitic_just_past_its_budget():
    result = evaluated()[3]
    extra = result.figures["tt"].extra
    share = (extra["f_device"] + extra["wiring"]) / (extra["c3"] + extra["cf"])
    for factor, missed in ((1 - 1e-6, True), (1 + 1e-6, False)):
        result = evaluated(spec(c3_units=32, cf_units=32, cp_f_share=share * factor))[3]
        assert ("cp_f" in result.misses) == missed


@pytest.mark.parametrize("key", ["error", "error_mc"])
def test_error_rows_just_past(key):
    limits = fake_limits()
    result = evaluated(limits=limits)[3]
    worst = getattr(limits, key) / result.margins[key]
    for factor, missed in ((1 - 1e-6, True), (1 + 1e-6, False)):
        changed = fake_limits()
        setattr(changed, key, worst * factor)
        assert (key in evaluated(limits=changed)[3].misses) == missed


def test_span_just_past():
    result = evaluated()[3]
    reach = result.margins["span"]
    ng = result.transfers["tt"].noise_gain
    # a larger amplifier offset moves both ends in by the noise gain times the change
    for sign, missed in ((-1, True), (1, False)):
        changed = fake_limits()
        changed.amp_offset += (reach - sign * abs(reach) * 1e-6) / ng
        assert ("span" in evaluated(limits=changed)[3].misses) == missed


def test_area_just_past():
    adder = spec(c3_units=32, cf_units=32)
    array = size_adder.area(adder, adder["unit_w"])
    # 190 units on a 14 by 14 grid with a ring of dummies, at the unit plus its margin
    assert array == pytest.approx(16 * 16 * (adder["unit_w"] + adder["unit_margin"]) ** 2)
    for factor, missed in ((1 - 1e-6, True), (1 + 1e-6, False)):
        result = evaluated(spec(c3_units=32, cf_units=32, area_max=array * factor))[3]
        assert ("area" in result.misses) == missed


# the worst of several

def test_worst_of_in_either_order():
    assert size_adder.worst_of({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert size_adder.worst_of({"b": 2.0, "a": 1.0}) == ("b", 2.0)


def test_worst_point_in_either_order():
    fast, slow = fake_point("fast", vdd=1.2, vbias=0.3), fake_point("slow", vdd=0.9, vbias=0.3)
    limits = fake_limits()
    limits.mc_corners = ["fast", "slow"]
    for points in ([fast, slow], [slow, fast]):
        result = evaluated(points=points, limits=limits)[3]
        assert result.worst["XS3"] == "slow"
        assert result.worst["injection"] == "fast"


# inputs

def test_spec_without_a_key_fails(tmp_path):
    text = (ROOT / "specs" / "bbg.toml").read_text().replace("settle_lsb = 0.1\n", "")
    (tmp_path / "bbg.toml").write_text(text)
    with pytest.raises(SizingError, match="settle_lsb"):
        size_adder.read_spec(tmp_path / "bbg.toml")


@pytest.mark.parametrize("old, new, message", [
    ("unit_w = 4.5\n", "unit_w = 4.52\n", "grid"),
    ("c2_units = 15\n", "c2_units = 14\n", "bits"),
    ("c3_units = 29\n", "c3_units = 29.5\n", "whole number"),
    ("leakage = 1.0e-3\n", "leakage = -1.0e-3\n", "positive"),
    ("finger_max = 4.0\n", "", "finger_max"),
])
def test_garbled_spec_entries_fail(tmp_path, old, new, message):
    text = (ROOT / "specs" / "bbg.toml").read_text()
    assert old in text
    (tmp_path / "bbg.toml").write_text(text.replace(old, new))
    with pytest.raises(SizingError, match=message):
        size_adder.read_spec(tmp_path / "bbg.toml")


def test_garbled_spec_fails(tmp_path):
    (tmp_path / "bbg.toml").write_text("[adder\ncell = ")
    with pytest.raises(SizingError, match="cannot be read"):
        size_adder.read_spec(tmp_path / "bbg.toml")


def test_limits_read_from_the_configuration():
    limits = size_adder.read_limits(ROOT / "signoff" / "bbg.toml")
    assert (limits.lowest, limits.highest) == (-0.4, 0.375)
    assert limits.error == pytest.approx(0.030)
    assert limits.error_mc == pytest.approx(0.030)
    assert limits.mc_corners == ["tt"]
    assert limits.amp_gain == pytest.approx(1000)
    assert limits.amp_offset == pytest.approx(1e-3)
    assert limits.amp_sigma == pytest.approx(1e-3)
    assert [corner.cap for corner in limits.corners] == ["typ", "wcs", "bcs"]


def test_configuration_without_a_row_fails(tmp_path):
    limits = (ROOT / "signoff" / "bbg.limits.toml").read_text().replace('figure = "transfer.vpw_lowest"',
                                                                       'figure = "transfer.vpw_low"')
    (tmp_path / "bbg.limits.toml").write_text(limits)
    config = (ROOT / "signoff" / "bbg.toml").read_text().replace('include = "signoff/bbg.limits.toml"',
                                                               f'include = "{tmp_path / "bbg.limits.toml"}"')
    (tmp_path / "bbg.toml").write_text(config)
    with pytest.raises(SizingError, match="vpw_lowest"):
        size_adder.read_limits(tmp_path / "bbg.toml")


def test_kit_without_its_files_fails(tmp_path):
    with pytest.raises(SizingError, match="cannot be read"):
        size_adder.read_kit(tmp_path)


def test_kit_without_cjsw_fails(tmp_path):
    source = Path(os.environ["PDK_ROOT"]).joinpath(*size_adder.MODELS_DIR)
    target = tmp_path.joinpath(*size_adder.MODELS_DIR)
    target.mkdir(parents=True)
    for name in ("cornerCAP.lib", "capacitors_mod.lib", "capacitors_mod_mismatch.lib", "sg13g2_moslv_parm.lib",
                 "cornerMOSlv.lib", "sg13g2_moslv_mod.lib"):
        (target / name).write_bytes((source / name).read_bytes())
    text = (target / "capacitors_mod.lib").read_text().replace("CJSW=", "CJSX=")
    (target / "capacitors_mod.lib").write_text(text)
    with pytest.raises(SizingError, match="CJSW"):
        size_adder.read_kit(tmp_path)


def test_missing_tables_fail(tmp_path, capsys):
    code = main(["size", "adder", "--spec", str(ROOT / "specs" / "bbg.toml"), "--tables", str(tmp_path), "--check"])
    assert code == 1
    assert "tables" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path, capsys):
    for name in ("sg13_lv_nmos.tt.27.npz", "sg13_lv_pmos.tt.27.npz"):
        (tmp_path / name).write_bytes(b"not a table")
    code = main(["size", "adder", "--spec", str(ROOT / "specs" / "bbg.toml"), "--tables", str(tmp_path), "--check"])
    assert code == 1
    assert "not a table" in capsys.readouterr().err


# open items

def test_miss_without_its_row_fails():
    with pytest.raises(SizingError, match="not listed"):
        size_adder.misses_listed({"vbias": "slow"}, {"jinzu:lut"}, "pending")


def test_row_without_a_miss_fails():
    with pytest.raises(SizingError, match="meet"):
        size_adder.misses_listed({}, {"jinzu:size_adder:vbias"}, "pending")


def test_listed_misses_pass():
    size_adder.misses_listed({"vbias": "slow"}, {"jinzu:size_adder:vbias", "jinzu:lut"}, "pending")
    size_adder.misses_listed({}, {"jinzu:lut"}, "pending")


# the schematic

def seed_design():
    adder = spec(c3_units=32, cf_units=32, unit_w=4.5)
    design = size_adder.Design(adder, None, size_adder.groups_of(adder))
    for name, group in design.groups.items():
        if name in ("XFP", "XFN"):
            group.nmos = Size(NMOS, 4.0, 0.13)
        else:
            group.nmos = Size(NMOS, 1.0, 0.13)
            group.pmos = None if name.startswith("XZ") else Size(PMOS, 2.0, 0.13)
    return design


def test_netlist_of_the_seed_sizes_is_the_seed():
    text = size_adder.netlist(seed_design(), "jinzu size adder --spec specs/bbg.toml", 0)
    seed = (ROOT / "tests" / "cases" / "adder" / "bbg_adder_seed.spice").read_text().splitlines()
    lines = text.splitlines()
    assert lines[0].startswith("* generated by jinzu size adder --spec specs/bbg.toml")
    assert lines[1:] == seed[1:]


def test_netlist_draws_the_dummies_it_is_given():
    text = size_adder.netlist(seed_design(), "jinzu size adder", 3)
    dummies = [line for line in text.splitlines() if line.startswith("XCD_")]
    assert dummies == [f"XCD_{i} VSS VSS cap_cmim w=4.5u l=4.5u" for i in range(3)]
    assert size_adder.dummy_count({"c1_units": 16}) == 0


def test_committed_schematic_holds_the_spec_counts():
    adder = size_adder.read_spec(ROOT / "specs" / "bbg.toml")
    text = (ROOT / "design" / "bbg_adder.spice").read_text()
    assert text.startswith("* generated by jinzu size adder --spec specs/bbg.toml")
    for bank in "AB":
        for key, prefix in (("c1_units", "XC1"), ("c3_units", "XC3"), ("cf_units", "XCF")):
            assert text.count(f"\n{prefix}{bank}_") == adder[key]
        assert f"\nXC3{bank}_0 F{bank} SUM{bank} cap_cmim w={adder['unit_w']:g}u l={adder['unit_w']:g}u" in text


def test_check_fails_when_the_schematic_differs(tmp_path):
    path = tmp_path / "bbg_adder.spice"
    with pytest.raises(SizingError, match="differs"):
        size_adder.write_schematic(path, "* new\n", True)
    path.write_text("* old\n")
    with pytest.raises(SizingError, match="differs"):
        size_adder.write_schematic(path, "* new\n", True)
    assert path.read_text() == "* old\n"
    assert "written" in size_adder.write_schematic(path, "* new\n", False)
    assert "checked" in size_adder.write_schematic(path, "* new\n", True)


def test_size_adder_is_built():
    assert ("size", "adder") not in PLANNED
