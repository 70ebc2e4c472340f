"""The measurements of the bias_start, idd and psrr benches on records whose answer is known by hand."""
import os

import pytest

from ngspice_run import run_deck

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(ROOT, "tests", "cases")

# first and last line of each bench's measurement
MARKERS = {
    "bias_start": ("let tail_error = ", 'echo "startup_na = $&startup_na"'),
    "idd": ("tran 0.1u 300u uic", 'echo "idd_ua = $&idd_ua"'),
    "psrr": ("if v(VREF) < 0.8", "meas ac psrr_dc_db find rejection_db at=1"),
}


def run_case(name, tmp_path, supply=None):
    with open(os.path.join(CASES, name)) as handle:
        text = handle.read()
    if supply is not None:
        assert text.count(".param vdd=3.6 ") == 1
        text = text.replace(".param vdd=3.6 ", f".param vdd={supply} ")
    deck = tmp_path / name
    deck.write_text(text)

    return run_deck(deck, tmp_path)


def measurement(path, bench):
    first, last = MARKERS[bench]
    with open(path) as handle:
        text = handle.read()
    start = text.index(first)
    end = text.index("\n", text.index(last, start))
    lines = [line.strip() for line in text[start:end].splitlines()]
    return [line for line in lines if line and not line.startswith("*")]


# bias start-up

def test_known_settling(tmp_path):
    code, figures, _ = run_case("settle_known.sp", tmp_path)
    assert code == 0
    # the tail ends at 20.4 uA against 20 uA
    assert float(figures["final_dev_pct"]) == pytest.approx(2.0, abs=1e-3)
    # VDD ramps to 3.6 V in 10 us: 10 us * 2.3 / 3.6
    assert float(figures["t_cross"]) == pytest.approx(6.3889e-6, rel=1e-4)
    # error +0.1 at 6 us falling to +0.02 at 10 us: 6 us + 4 us * 0.05 / 0.08 (the first crossing is at 1.357 us)
    assert float(figures["t_tail"]) == pytest.approx(8.5e-6, rel=1e-4)
    # 8.5 us - 6.3889 us
    assert float(figures["settle_us"]) == pytest.approx(2.1111, abs=1e-3)
    # the leakage falls from 100 nA to 3 nA
    assert float(figures["startup_na"]) == pytest.approx(3.0, rel=1e-3)


def test_known_settling_at_low_supply(tmp_path):
    code, figures, _ = run_case("settle_known.sp", tmp_path, supply=2.3)
    assert code == 0
    # VDD ends at 2.3 V, so the level is 2.299 V: 10 us * 2.299 / 2.3
    assert float(figures["t_cross"]) == pytest.approx(9.99565e-6, rel=1e-5)
    # as at 3.6 V
    assert float(figures["t_tail"]) == pytest.approx(8.5e-6, rel=1e-4)
    # 8.5 us - 9.9957 us is negative and clamps to 0
    assert float(figures["settle_us"]) == 0


@pytest.mark.parametrize("name, reason", [
    ("settle_never_settles.sp", "the transient ends away from the DC state"),
    ("settle_never_crosses.sp", "a settling measure failed"),
])
def test_rejected_settling(tmp_path, name, reason):
    code, figures, stdout = run_case(name, tmp_path)
    assert code != 0
    assert f"bias_start: {reason}" in stdout
    assert "settle_us" not in figures
    assert "startup_na" not in figures


# supply current

def test_known_supply_current(tmp_path):
    code, figures, _ = run_case("idd_known.sp", tmp_path)
    assert code == 0
    # 3.3 V / 330k + 20 uA at half duty, the 50 uA surge ends at 245 us
    assert float(figures["idd_avg"]) == pytest.approx(-20e-6, rel=1e-4)
    assert float(figures["idd_ua"]) == pytest.approx(20.0, rel=1e-4)


@pytest.mark.parametrize("name, reason", [
    ("idd_vref_low.sp", "not conducting"),
    ("idd_vref_dip.sp", "not conducting"),
    ("idd_no_current.sp", "no current drawn from VDD"),
])
def test_refused_supply_current(tmp_path, name, reason):
    code, figures, stdout = run_case(name, tmp_path)
    assert code != 0
    assert reason in stdout
    assert "idd_ua" not in figures


# supply rejection

def test_known_rejection(tmp_path):
    code, figures, _ = run_case("psrr_known.sp", tmp_path)
    assert code == 0
    # 40 dB + 10 log10(1 + (10 kHz / 1 Hz)^2)
    assert float(figures["psrr_10k_db"]) == pytest.approx(120.0, abs=0.01)
    # 40 dB + 10 log10(2)
    assert float(figures["psrr_dc_db"]) == pytest.approx(43.0103, abs=0.01)


def test_refused_rejection(tmp_path):
    code, figures, _ = run_case("psrr_vref_low.sp", tmp_path)
    assert code != 0
    assert figures["psrr_10k_db"] == "no_reference"
    assert "psrr_dc_db" not in figures


@pytest.mark.parametrize("bench, name", [
    ("bias_start", "settle_known.sp"),
    ("bias_start", "settle_never_settles.sp"),
    ("bias_start", "settle_never_crosses.sp"),
    ("idd", "idd_known.sp"),
    ("idd", "idd_vref_low.sp"),
    ("idd", "idd_vref_dip.sp"),
    ("idd", "idd_no_current.sp"),
    ("psrr", "psrr_known.sp"),
    ("psrr", "psrr_vref_low.sp"),
])
def test_bench_uses_the_tested_measurement(bench, name):
    assert measurement(os.path.join(ROOT, "benches", f"{bench}.sp"), bench) == \
        measurement(os.path.join(CASES, name), bench)
