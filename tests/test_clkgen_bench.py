import re
import subprocess

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "clkgen.sp"
VDD = 1.2
RAMP_NS = 0.1
PORTS = (
    "VDD VSS CLK RST_N SIGN MAG0 MAG1 MAG2 MAG3 PH0 PH1 PH2 PH3 "
    "BKA BKA_B BKB BKB_B SA MA0 MA1 MA2 MA3 SB MB0 MB1 MB2 MB3"
).split()
CYCLES = 20
SWAPS = [325.5 + 400 * n for n in range(5)]
CODE_A = [0, 21, 10, 3]
CODE_B = [0, 12, 19]



def pwl(start_high, toggles):
    # toggles in ns, each a 0.1 ns ramp centred on the given time
    high = VDD
    level = high if start_high else 0.0
    points = [(0.0, level)]
    for t in sorted(toggles):
        points.append((t - RAMP_NS / 2, level))
        level = 0.0 if level else high
        points.append((t + RAMP_NS / 2, level))
    return "pwl(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in points) + ")"


def phase_sources(gap01, gap10, skew):
    ph0, ph1 = [], []
    for k in range(CYCLES):
        fall1 = 26.0 + 100 * k
        ph1.append(fall1)
        ph0.append(fall1 + gap10[k])
        fall0 = 76.0 + 100 * k
        ph0.append(fall0)
        ph1.append(fall0 + gap01[k])
    return {
        "PH0": pwl(False, ph0),
        "PH1": pwl(True, ph1),
        "PH2": pwl(True, [t + skew for t in ph0]),
        "PH3": pwl(False, [t + skew for t in ph1]),
    }


def bank_sources(gap_ab, gap_ba, skew):
    bka, bkb = [], []
    for n, swap in enumerate(SWAPS):
        leave = swap + 1.0
        if n % 2 == 0:
            bka.append(leave)
            bkb.append(leave + gap_ab[n // 2])
        else:
            bkb.append(leave)
            bka.append(leave + gap_ba[n // 2])
    return {
        "BKA": pwl(True, bka),
        "BKB": pwl(False, bkb),
        "BKA_B": pwl(False, [t + skew for t in bka]),
        "BKB_B": pwl(True, [t + skew for t in bkb]),
    }


def register_sources(names, codes, swaps, delay, early=None):
    # bit 4 is the sign, bits 3 to 0 the magnitude
    sources = {}
    for bit, name in zip(range(4, -1, -1), names):
        toggles = []
        for code_before, code_after, swap in zip(codes, codes[1:], swaps):
            if (code_before >> bit & 1) != (code_after >> bit & 1):
                toggles.append(swap + 1.0 + delay)
        if early and name == early[0]:
            toggles = sorted([toggles[0] - early[1]] + toggles[1:])
        sources[name] = pwl(False, toggles)
    return sources


def fake_clkgen(gap01=None, gap10=None, gap_ab=(1.5, 1.5, 1.5), gap_ba=(1.5, 1.5),
                skew=0.05, delay=2.0, early=None, sag=None, stuck=None):
    gap01 = gap01 or [1.5] * CYCLES
    gap10 = gap10 or [1.5] * CYCLES
    sources = {}
    sources.update(phase_sources(gap01, gap10, skew))
    sources.update(bank_sources(gap_ab, gap_ba, skew))
    sources.update(register_sources(["SA", "MA3", "MA2", "MA1", "MA0"], CODE_A, SWAPS[0::2], delay, early))
    sources.update(register_sources(["SB", "MB3", "MB2", "MB1", "MB0"], CODE_B, SWAPS[1::2], delay))
    if sag is not None:
        # ma1 is high from swap 3 on and drops to the given level before the last check
        rise = SWAPS[2] + 1.0 + delay
        sources["MA1"] = (f"pwl(0 0 {rise - RAMP_NS / 2:.4f}n 0 {rise + RAMP_NS / 2:.4f}n {VDD} "
                          f"1950n {VDD} 1950.1n {sag:.4f})")
    if stuck:
        sources[stuck] = "0"
    lines = [".subckt bbg_clkgen " + " ".join(PORTS)]
    for name, value in sources.items():
        lines.append(f"V{name.lower()} {name} VSS {value}")
    lines.append(".ends bbg_clkgen")
    return "\n".join(lines)


def run_bench(tmp_path, generator):
    body = BENCH.read_text().split("\n", 1)[1]
    deck = f"fake clock generator\n.param vdd={VDD}\n{generator}\n{body}"
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, done.stdout


@pytest.mark.parametrize("order", ["early_low", "late_low"])
def test_phase_gaps_take_the_least_of_unequal_cycles(tmp_path, order):
    gap01 = [1.5] * CYCLES
    gap10 = [2.0] * CYCLES
    low, lower = (3, 14) if order == "early_low" else (14, 3)
    gap01[low], gap01[lower] = 1.3, 1.1
    gap10[low], gap10[lower] = 1.8, 1.6
    figures, _ = run_bench(tmp_path, fake_clkgen(gap01=gap01, gap10=gap10))
    assert figures["ph_gap01_min_ns"] == pytest.approx(1.1, abs=1e-3)
    assert figures["ph_gap10_min_ns"] == pytest.approx(1.6, abs=1e-3)
    assert figures["ph0_width_min_ns"] == pytest.approx(50 - 2.0, abs=1e-3)
    assert figures["ph1_width_min_ns"] == pytest.approx(50 - 1.5, abs=1e-3)
    assert figures["ph02_skew_max_ns"] == pytest.approx(0.05, abs=1e-3)
    assert figures["codes_ok"] == 1


@pytest.mark.parametrize("gap_ab, gap_ba", [((1.5, 0.9, 1.2), (2.0, 1.7)), ((0.9, 1.5, 1.2), (1.7, 2.0))])
def test_bank_gaps_and_widths(tmp_path, gap_ab, gap_ba):
    figures, _ = run_bench(tmp_path, fake_clkgen(gap_ab=gap_ab, gap_ba=gap_ba, skew=0.2))
    assert figures["bank_gap_ab_min_ns"] == pytest.approx(0.9, abs=1e-3)
    assert figures["bank_gap_ba_min_ns"] == pytest.approx(1.7, abs=1e-3)
    widths = [400 - gap for gap in gap_ab[:2] + gap_ba]
    assert figures["bank_width_min_ns"] == pytest.approx(min(widths), abs=1e-3)
    assert figures["bank_width_max_ns"] == pytest.approx(max(widths), abs=1e-3)
    assert figures["bka_skew_max_ns"] == pytest.approx(0.2, abs=1e-3)
    assert figures["bkb_skew_max_ns"] == pytest.approx(0.2, abs=1e-3)


def test_register_edge_after_the_bank_leaves(tmp_path):
    figures, _ = run_bench(tmp_path, fake_clkgen(delay=3.0))
    assert figures["reg_edge_min_ns"] == pytest.approx(3.0, abs=1e-3)
    assert figures["reg_edge_max_ns"] == pytest.approx(3.0, abs=1e-3)
    assert figures["codes_ok"] == 1


def test_code_change_while_the_bank_amplifies_is_negative(tmp_path):
    # ma2 of register a moves 5 ns before bank a leaves amplification at swap 1
    figures, _ = run_bench(tmp_path, fake_clkgen(delay=3.0, early=("MA2", 8.0)))
    assert figures["reg_edge_min_ns"] == pytest.approx(-5.0, abs=1e-3)


@pytest.mark.parametrize("level, expected", [(VDD / 2 + 0.01, 1), (VDD / 2 - 0.01, 0)])
def test_code_read_just_either_side_of_half_supply(tmp_path, level, expected):
    figures, _ = run_bench(tmp_path, fake_clkgen(sag=level))
    assert figures["codes_ok"] == expected


@pytest.mark.parametrize("stuck", ["PH0", "BKB", "MB0"])
def test_a_stuck_output_gives_no_figures(tmp_path, stuck):
    figures, log = run_bench(tmp_path, fake_clkgen(stuck=stuck))
    assert "edges not found, no figures" in log
    for name in ("ph_gap01_min_ns", "bank_gap_ab_min_ns", "reg_edge_min_ns", "codes_ok"):
        assert name not in figures
