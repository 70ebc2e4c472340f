"""The measurements of the trim_settle and trim_flip block benches on records whose answer is known by hand."""
import math
import os

import pytest

from ngspice_run import run_deck

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(ROOT, "tests", "cases")


def control(path):
    with open(path) as handle:
        text = handle.read()
    return text[text.index(".control"):]


def run_case(name, tmp_path):
    deck = tmp_path / name
    deck.write_text(open(os.path.join(CASES, name)).read())
    return run_deck(deck, tmp_path)


def test_known_settling(tmp_path):
    code, figures, _ = run_case("trim_settle_known.sp", tmp_path)
    assert code == 0
    # 1 us RC, worst step 0.96 to 1.15 V: 1 us * ln(0.19 / (1e-3 * 1.15)); the others take 4.54 and 4.66 us
    assert float(figures["settle_us"]) == pytest.approx(math.log(0.19 / 1.15e-3), rel=0.01)
    assert float(figures["unsettled_steps"]) == 0
    assert float(figures["wrong_codes"]) == 0


def test_wrong_tap_fails(tmp_path):
    code, figures, stdout = run_case("trim_settle_wrong_tap.sp", tmp_path)
    assert code != 0
    assert "trim_settle: 0 steps unsettled, 1 codes missed their tap" in stdout
    assert float(figures["wrong_codes"]) == 1


@pytest.mark.parametrize("name", ["trim_settle_known.sp", "trim_settle_wrong_tap.sp", "trim_settle_no_vref.sp"])
def test_bench_uses_the_tested_measurement(name):
    assert control(os.path.join(ROOT, "benches", "blocks", "trim_settle.sp")) == \
        control(os.path.join(CASES, name))


def test_missing_output_fails(tmp_path):
    code, figures, stdout = run_case("trim_settle_no_vref.sp", tmp_path)
    assert code != 0
    assert "settle_us" not in figures


# shifter flips at the detector's release

def test_known_flips(tmp_path):
    code, figures, _ = run_case("trim_flip_known.sp", tmp_path)
    assert code == 0
    # OK passes half of VDDT where VDDD is 0.9 V, and the flips run 10 mV above it
    assert float(figures["release_v"]) == pytest.approx(0.9, abs=1e-3)
    assert float(figures["flip_vddd_v"]) == pytest.approx(0.91, abs=1e-3)
    # bit 2 is the slowest (50 ns RC): 50 ns * ln 2, and twice that in the plain run
    for name in ("margin_rise_ns", "margin_fall_ns"):
        assert float(figures[name]) == pytest.approx(50 * math.log(2), rel=0.02)
    for name in ("rise_ns", "fall_ns"):
        assert float(figures[name]) == pytest.approx(100 * math.log(2), rel=0.02)
    assert float(figures["failed_flips"]) == 0


@pytest.mark.parametrize("name, reason", [
    ("trim_flip_no_release.sp", "trim_flip: OK never rose on the VDDD ramp"),
    ("trim_flip_stuck.sp", "trim_flip: 8 flips failed"),
])
def test_rejected_flips(tmp_path, name, reason):
    code, figures, stdout = run_case(name, tmp_path)
    assert code != 0
    assert reason in stdout


@pytest.mark.parametrize("name", ["trim_flip_known.sp", "trim_flip_no_release.sp", "trim_flip_stuck.sp"])
def test_flip_bench_uses_the_tested_measurement(name):
    assert control(os.path.join(ROOT, "benches", "blocks", "trim_flip.sp")) == \
        control(os.path.join(CASES, name))
