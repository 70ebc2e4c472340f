"""The loop bench's injection method on loops whose answer is known by hand."""
import os

import pytest

from ngspice_run import run_deck

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(ROOT, "tests", "cases")


def run_case(name, tmp_path):
    code, figures, _ = run_deck(os.path.join(CASES, name), tmp_path)
    return code, figures


def measurement(path):
    """The lines from the combination of the two runs to the printed figures."""
    with open(path) as handle:
        text = handle.read()
    start = text.index("let tv = ")
    end = text.index('echo "loop_gain_db = $&loop_gain_db"')
    lines = [line.strip() for line in text[start:end].splitlines()]
    return [line for line in lines if line and not line.startswith("*") and "ac1.v(" not in line]


def test_known_loop(tmp_path):
    code, figures = run_case("loop_known.sp", tmp_path)
    assert code == 0
    assert float(figures["pm_deg"]) == pytest.approx(51.90, abs=0.1)
    assert float(figures["ugf_hz"]) == pytest.approx(786.2e3, rel=0.005)
    assert float(figures["loop_gain_db"]) == pytest.approx(60.0, abs=0.05)


def test_single_probe_overstates_known_loop(tmp_path):
    _, figures = run_case("loop_known.sp", tmp_path)
    assert float(figures["single_pm_deg"]) > float(figures["pm_deg"]) + 30


@pytest.mark.parametrize("name, marker", [("loop_no_crossover.sp", "no_crossover"),
                                          ("loop_wrong_sign.sp", "positive_feedback")])
def test_rejected_loops_fail(tmp_path, name, marker):
    code, figures = run_case(name, tmp_path)
    assert code != 0
    assert figures["pm_deg"] == marker


def test_bench_uses_the_tested_measurement():
    assert measurement(os.path.join(ROOT, "benches", "loop.sp")) == \
        measurement(os.path.join(CASES, "loop_known.sp"))
