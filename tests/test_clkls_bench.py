import re
import subprocess

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
VDD = 1.2
RAMP_NS = 0.1
PORTS = "VDD VSS VPW VLOW VDDAUX PH0 PH1 PH2 PH3 PHL0 PHL1 PHL2 PHL3"
WINDOWS_NS = [800, 1600, 2100, 2600, 3100, 3800]
PERIODS = 64


def steps(level, changes, end_ns=21000):
    # a level that takes each (start, stop, value) of changes in turn, with 0.1 ns ramps
    points = [(0.0, level)]
    for start, stop, value in sorted(changes):
        points += [(start, level), (start + RAMP_NS, value), (stop, value), (stop + RAMP_NS, level)]
    points.append((end_ns, level))
    return "pwl(" + " ".join(f"{t:.4f}n {v:.6g}" for t, v in points) + ")"


def wave(rises, falls, start_high):
    # 0 to 1 with each edge a 0.1 ns ramp centred on its time
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    level = 1 if start_high else 0
    points = [(0.0, level)]
    for t, to in edges:
        points += [(t - RAMP_NS / 2, level), (t + RAMP_NS / 2, to)]
        level = to
    return "pwl(" + " ".join(f"{t:.4f}n {v}" for t, v in points) + ")"


def shifted_phases(gap01=None, gap10=None, late2=0.0, stuck=None):
    # phl0 high from 26 to 75 ns of each period, phl1 from 76 to 125, each complement 0.3 ns
    # inside its true phase at both edges; gaps and a late phl2 fall apply to periods 8 and 9
    gap01 = gap01 or {}
    gap10 = gap10 or {}
    r0, f0, r1, f1, r2, f2, r3, f3 = ([] for _ in range(8))
    for n in range(PERIODS):
        base = 100 * n
        f1.append(base + 25)
        r0.append(base + 25 + gap10.get(n, 1.0))
        f0.append(base + 75)
        r1.append(base + 75 + gap01.get(n, 1.0))
        f2.append(r0[-1] + 0.3 + (late2 if n in (8, 9) else 0.0))
        r2.append(base + 74.7)
        r3.append(base + 24.7)
        f3.append(r1[-1] + 0.3)
    phases = {
        "W0": wave(r0, f0, False),
        "W1": wave(r1, f1, True),
        "W2": wave(r2, f2, True),
        "W3": wave(r3, f3, False),
    }
    if stuck:
        phases[stuck] = "0"
    return phases


def fake_cell(errors=None, flips=(), undecided=(), aux=None, highs=None, low=0.0,
              pin_ua=0.0, phase_load=0.0, bump=None, **phase_options):
    # window errors in V, flips choose the other rail in a window, undecided turns both
    # gates on, aux changes vddaux above vlow, bump adds to vlow over (start, stop, volts)
    errors = errors or {}
    highs = highs or {}
    error_changes = [(WINDOWS_NS[k] - 50, WINDOWS_NS[k] + 250, e) for k, e in errors.items()]
    if bump:
        error_changes.append(bump)
    flip_changes = [(WINDOWS_NS[k] - 50, WINDOWS_NS[k] + 250, 1) for k in flips]
    both_changes = [(WINDOWS_NS[k] - 50, WINDOWS_NS[k] + 250, 1) for k in undecided]
    aux_changes = [(WINDOWS_NS[k] - 50, WINDOWS_NS[k] + 250, v) for k, v in (aux or {}).items()]
    lines = [
        f".subckt bbg_clkls {PORTS}",
        f"VERR ERR VSS {steps(0, error_changes)}",
        f"VFLIP FLIP VSS {steps(0, flip_changes)}",
        f"VBOTH BOTH VSS {steps(0, both_changes)}",
        f"VAUXL AUXL VSS {steps(1.0, aux_changes)}",
        "BSEL SEL VSS v = abs((v(VPW) < 0 ? 1 : 0) - v(FLIP))",
        "BLOW VLOW VSS v = v(SEL) * v(VPW) + v(ERR)",
        "BAUX VDDAUX VLOW v = v(AUXL)",
        "BGP GP VLOW v = max(v(SEL), v(BOTH)) * v(AUXL)",
        "BGN GN VLOW v = max(1 - v(SEL), v(BOTH)) * v(AUXL)",
        f"IPIN VDD VSS {pin_ua}u",
    ]
    if phase_load:
        lines.append(f"CPH0 PH0 VSS {phase_load}f")
    for k, text in shifted_phases(**phase_options).items():
        n = k[1]
        high = highs.get(int(n), VDD)
        lines.append(f"V{k} {k} VSS {text}")
        lines.append(f"BPHL{n} PHL{n} VLOW v = {low} + ({high} - {low}) * v({k})")
    lines.append(".ends bbg_clkls")
    return "\n".join(lines)


def run_deck(tmp_path, name, cell):
    body = (BENCHES / name).read_text().split("\n", 1)[1]
    deck = f"fake level shifter\n.param vdd={VDD}\n{cell}\n{body}"
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, done.stdout


def run_bench(tmp_path, **options):
    return run_deck(tmp_path, "clkls.sp", fake_cell(**options))


@pytest.mark.parametrize("first, second", [(1, 4), (4, 1)])
def test_vlow_error_takes_the_largest_window(tmp_path, first, second):
    figures, _ = run_bench(tmp_path, errors={first: 0.003, second: -0.0105})
    assert figures[f"vlow_error_{['m400', 'm100', 'm025', 'p025', 'p100', 'p375'][first]}_mv"] == pytest.approx(3, abs=0.05)
    assert figures["vlow_error_max_mv"] == pytest.approx(10.5, abs=0.05)


def test_vlow_error_against_the_rail_the_selector_chose(tmp_path):
    # at +0.025 V the fake keeps vpw, so the error is read against vpw, not against vss
    figures, _ = run_bench(tmp_path, flips=[3], errors={3: 0.002})
    assert figures["vlow_error_p025_mv"] == pytest.approx(2, abs=0.05)
    assert figures["vlow_error_max_mv"] == pytest.approx(2, abs=0.05)


@pytest.mark.parametrize("window", [0, 3])
def test_a_window_with_both_switches_on_gives_no_figures(tmp_path, window):
    figures, log = run_bench(tmp_path, undecided=[window])
    assert "undecided, no figures" in log
    assert "vlow_error_max_mv" not in figures


@pytest.mark.parametrize("first, second", [(1, 5), (5, 1)])
def test_vddaux_takes_the_least_window(tmp_path, first, second):
    figures, _ = run_bench(tmp_path, aux={first: 0.9, second: 0.745})
    assert figures["vddaux_min_v"] == pytest.approx(0.745, abs=1e-3)
    assert figures["vddaux_min_pct"] == pytest.approx(100 * 0.745 / VDD, abs=0.1)


@pytest.mark.parametrize("first, second", [(0, 2), (2, 0)])
def test_phase_high_takes_the_least_phase(tmp_path, first, second):
    figures, _ = run_bench(tmp_path, highs={first: 0.9, second: 0.745})
    assert figures["phase_high_min_v"] == pytest.approx(0.745, abs=1e-3)


def test_phase_low_just_past_its_row(tmp_path):
    figures, _ = run_bench(tmp_path, low=-0.021)
    assert figures["phase_low_max_mv"] == pytest.approx(21, abs=0.1)


@pytest.mark.parametrize("gaps", [{8: 0.45, 9: 0.9}, {8: 0.9, 9: 0.45}])
def test_gaps_take_the_least_period(tmp_path, gaps):
    figures, _ = run_bench(tmp_path, gap01=gaps, gap10={8: 0.7, 9: 0.8})
    assert figures["ph_gap01_min_ns"] == pytest.approx(0.45, abs=0.01)
    assert figures["ph_gap10_min_ns"] == pytest.approx(0.7, abs=0.01)


def test_skew_just_past_its_row(tmp_path):
    figures, _ = run_bench(tmp_path, late2=0.25)
    assert figures["ph_skew_max_ns"] == pytest.approx(0.55, abs=0.01)


def test_supply_counts_the_pin_and_the_charge_into_the_phases(tmp_path):
    figures, _ = run_bench(tmp_path, pin_ua=4.0)
    assert figures["idd_mean_ua"] == pytest.approx(4.0, abs=0.01)
    figures, _ = run_bench(tmp_path, pin_ua=4.0, phase_load=900)
    assert figures["idd_mean_ua"] == pytest.approx(4.0 + 0.9 * VDD * 10, rel=0.02)


def test_vlow_excess_during_the_slew(tmp_path):
    figures, _ = run_bench(tmp_path, bump=(4500, 4600, 0.305))
    assert figures["vlow_excess_max_mv"] == pytest.approx(305, abs=0.5)


@pytest.mark.parametrize("stuck", ["W1", "W2"])
def test_a_stuck_phase_gives_no_figures(tmp_path, stuck):
    figures, log = run_bench(tmp_path, stuck=stuck)
    assert "no figures" in log
    for name in ("ph_gap01_min_ns", "idd_mean_ua", "vlow_error_max_mv"):
        assert name not in figures


def test_a_missing_cell_gives_no_figures(tmp_path):
    figures, _ = run_deck(tmp_path, "clkls.sp", "")
    assert figures == {}


def fake_start(excess_a, excess_b, aux=1.0):
    # each cell's vlow rises above the lower rail by its own amount from 12.5 to 13 us
    bump_a = steps(0, [(12500, 13000, excess_a)])
    bump_b = steps(0, [(12500, 13000, excess_b)])
    return "\n".join([
        f".subckt bbg_clkls {PORTS}",
        f"VEA EA VSS {bump_a}",
        f"VEB EB VSS {bump_b}",
        "BLOW VLOW VSS v = min(v(VPW), 0) + (v(VPW) < -0.2 ? v(EA) : v(EB))",
        f"BAUX VDDAUX VLOW v = {aux}",
        ".ends bbg_clkls",
    ])


@pytest.mark.parametrize("excess_a, excess_b", [(0.2, 0.31), (0.31, 0.2)])
def test_start_takes_the_larger_cell(tmp_path, excess_a, excess_b):
    figures, _ = run_deck(tmp_path, "clkls_start.sp", fake_start(excess_a, excess_b))
    assert figures["vlow_excess_max_mv"] == pytest.approx(310, abs=0.5)
    assert figures["vddaux_clocked_pct"] == pytest.approx(100 / VDD, abs=0.1)


def test_start_without_vddaux_gives_no_figures(tmp_path):
    figures, log = run_deck(tmp_path, "clkls_start.sp", fake_start(0.1, 0.1, aux=0))
    assert "vddaux did not rise, no figures" in log
    assert "vlow_excess_max_mv" not in figures


def trip_time(mv, rising):
    # vpw rises from -60 mV at 1 us to +60 mV at 11 us, and falls back by 21 us
    if rising:
        return 1000 + (mv + 60) / 12e-3
    return 11000 + (60 - mv) / 12e-3


def fake_trip(up_mv, down_mv, break_up_ns=50.0, break_down_ns=50.0, stuck=False):
    up = trip_time(up_mv, True)
    down = trip_time(down_mv, False)
    gp = wave([200.0, down], [] if stuck else [up], False)
    gn = wave([up + break_up_ns], [down - break_down_ns], False)
    return "\n".join([
        f".subckt bbg_clkls {PORTS}",
        f"VWP WP VSS {gp}",
        f"VWN WN VSS {gn}",
        "BLOW VLOW VSS v = min(v(VPW), 0)",
        f"BGP GP VLOW v = {0.85 * VDD} * v(WP)",
        f"BGN GN VLOW v = {0.85 * VDD} * v(WN)",
        ".ends bbg_clkls",
    ])


@pytest.mark.parametrize("up_mv, down_mv", [(50.5, -3.0), (3.0, -50.5), (-50.5, -52.0), (52.0, 50.5)])
def test_trip_points_just_past_the_window(tmp_path, up_mv, down_mv):
    figures, _ = run_deck(tmp_path, "clkls_trip.sp", fake_trip(up_mv, down_mv))
    assert figures["trip_up_mv"] == pytest.approx(up_mv, abs=0.05)
    assert figures["trip_down_mv"] == pytest.approx(down_mv, abs=0.05)
    assert figures["hysteresis_mv"] == pytest.approx(up_mv - down_mv, abs=0.1)


def test_hysteresis_just_under_its_row(tmp_path):
    figures, _ = run_deck(tmp_path, "clkls_trip.sp", fake_trip(2.0, -2.5))
    assert figures["hysteresis_mv"] == pytest.approx(4.5, abs=0.1)


@pytest.mark.parametrize("break_up, break_down", [(0.9, 5.0), (5.0, 0.9)])
def test_break_takes_the_shorter_change(tmp_path, break_up, break_down):
    figures, _ = run_deck(tmp_path, "clkls_trip.sp", fake_trip(10.0, -10.0, break_up, break_down))
    assert figures["break_ns"] == pytest.approx(0.9, abs=0.02)


def test_overlapping_switches_give_a_negative_break(tmp_path):
    figures, _ = run_deck(tmp_path, "clkls_trip.sp", fake_trip(10.0, -10.0, -3.0, 5.0))
    assert figures["break_ns"] == pytest.approx(-3.0, abs=0.02)


def test_a_selector_that_never_changes_gives_no_figures(tmp_path):
    figures, log = run_deck(tmp_path, "clkls_trip.sp", fake_trip(10.0, -10.0, stuck=True))
    assert "switch edges not found, no figures" in log
    assert "trip_up_mv" not in figures
