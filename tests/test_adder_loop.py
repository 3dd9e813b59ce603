import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "study"))
import adder_loop  # noqa: E402

LSB = adder_loop.LSB


def output(early="-3.990000e-01", late="-4.000000e-01", extra=""):
    return (f"{extra}vpw_early           =  {early} from=  2.4e-06 to=  3.2e-06\n"
            f"vpw_late            =  {late} from=  3.2e-06 to=  4.0e-06\n{adder_loop.END}\n")


def test_averages_are_read():
    assert adder_loop.averages(output()) == (-0.399, -0.4)


@pytest.mark.parametrize("text", [
    output(extra="doAnalyses: TRAN:  Timestep too small; time = 1.1e-07\n"),
    output(extra="tran simulation(s) aborted\n"),
    output(extra="Error: measure vpw_late out of interval\n"),
    output().replace(adder_loop.END, ""),
    output(late="nan"),
    output(late="-4.0e-0x"),
    output().replace("vpw_early", "vpw_other"),
    output() + "vpw_late            =  -4.1e-01\n",
])
def test_a_stopped_failed_or_garbled_run_gives_nothing(text):
    assert adder_loop.averages(text) is None


def test_summary_picks_the_worst_in_either_order():
    codes = [-2, -1, 0, 1]
    late = {-2: -2 * LSB + 0.004, -1: -LSB - 0.011, 0: 0.007, 1: LSB + 0.001}
    (error, error_code), (dnl, dnl_code), step = adder_loop.summary(late, codes)
    assert (round(error, 3), error_code) == (-11.0, -1)
    assert dnl_code == 0 and dnl == pytest.approx(0.018 / LSB)
    assert step == pytest.approx(1 + 0.018 / LSB)
    flipped = {code: -value for code, value in late.items()}
    (error, error_code), _, _ = adder_loop.summary({-c: v for c, v in flipped.items()}, sorted(-c for c in codes))
    assert (round(error, 3), error_code) == (11.0, 1)


def test_a_missing_code_breaks_the_dnl_chain():
    late = {-16: -16 * LSB, -14: -14 * LSB + 0.010}
    _, (dnl, dnl_code), step = adder_loop.summary(late, [-16, -15, -14])
    assert dnl_code is None and dnl == 0.0
    assert step is None


def test_the_clock_starts_fast_and_ends_at_10_mhz():
    points = adder_loop.clock(1.2, 600).split()
    times = [float(word[:-1]) for word in points[0::2]]
    assert times == sorted(times)
    rises = [t for t, v, before in zip(times[1:], points[3::2], points[1::2]) if v == "1.2" and before == "0"]
    assert rises[1] - rises[0] == pytest.approx(10)
    assert rises[-1] - rises[-2] == pytest.approx(100)
