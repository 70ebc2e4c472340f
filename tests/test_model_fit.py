"""The model bench's fits and comparison on records with known answers."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import model_fit  # noqa: E402
import model_fit_case  # noqa: E402
import run  # noqa: E402
from figures import BenchError  # noqa: E402

KNOWN = model_fit_case.KNOWN


@pytest.fixture
def records(tmp_path, monkeypatch):
    """A run folder with the known circuit's records, and decks that simulate nothing."""
    model_fit_case.write(str(tmp_path))
    monkeypatch.setattr(run, "simulate", lambda folder, deck: None)
    return str(tmp_path)


def test_block_fit_recovers_known_parameters(records):
    fitted = run.block_fit(records)
    for name in ("vg0_v", "vbe0_v", "xti", "nf", "tnf_per_k", "r2base_over_r3", "rstep_over_r3", "line",
                 "line_tc_per_k"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-6), name


def test_startup_fit_recovers_known_timing(records):
    fitted = run.startup_fit(records, 3.3)
    assert fitted["startup_threshold_v"] == pytest.approx(KNOWN["startup_threshold_v"], rel=0.01)
    assert fitted["startup_delay_s"] == pytest.approx(KNOWN["startup_delay_s"], abs=20e-9)
    assert fitted["startup_tau_s"] == pytest.approx(KNOWN["startup_tau_s"], rel=0.01)


def test_shifter_threshold_read(records):
    assert run.shifter_fit(records) == {"shifter_on_v": pytest.approx(0.61)}


def test_whole_circuit_points_in_order(records):
    points = run.whole_circuit(records)
    assert len(points) == 32 + 9 * 34
    for temp, vdd, code, vref in points:
        assert vref == pytest.approx(model_fit.model_vref(KNOWN, temp, vdd, code), abs=1e-9)
    assert {(vdd, code) for temp, vdd, code, _ in points if temp == -40} == {
        (vdd, code) for vdd in (2.3, 3.3, 3.6) for code in (-16, 0, 15)}


def test_model_meets_its_own_circuit(records, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", records)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        open(os.path.join(records, name), "w").close()
        monkeypatch.setenv(name, os.path.join(records, name))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    run.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["error_mv"]) < 0.001
    assert float(figures["nf"]) == pytest.approx(KNOWN["nf"], rel=1e-5)


def test_crossed_mux_moves_the_error_by_a_step(tmp_path, monkeypatch, capsys):
    model_fit_case.write(str(tmp_path), swapped={0: 1, 1: 0})
    monkeypatch.setattr(run, "simulate", lambda folder, deck: None)
    folder = str(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", folder)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        open(os.path.join(folder, name), "w").close()
        monkeypatch.setenv(name, os.path.join(folder, name))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    run.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    step = 1e3 * (model_fit.model_vref(KNOWN, 125.0, 3.3, 1) - model_fit.model_vref(KNOWN, 125.0, 3.3, 0))
    assert float(figures["error_mv"]) == pytest.approx(step, rel=1e-3)
    assert float(figures["worst_code"]) == 0


def test_worst_error_in_either_order():
    small = (27.0, 3.3, 0, 1.0, 1.0005)
    large = (125.0, 2.3, 15, 1.1, 1.098)
    for points in ([small, large], [large, small]):
        error, worst = model_fit.worst_error(points)
        assert error == pytest.approx(0.002)
        assert worst is large


def test_worst_error_needs_points():
    with pytest.raises(model_fit.FitError):
        model_fit.worst_error([])


def test_missing_record_fails(records):
    os.remove(os.path.join(records, "block_taps.txt"))
    with pytest.raises(BenchError):
        run.block_fit(records)


def test_garbled_record_fails(records):
    with open(os.path.join(records, "block_start.txt"), "a") as handle:
        handle.write("3.6 nan\n")
    with pytest.raises(BenchError):
        run.block_fit(records)


def test_sweep_off_its_operating_point_fails(records):
    path = os.path.join(records, "whole_start.txt")
    lines = open(path).read().splitlines()
    lines[4] = "1.2 1.10"
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(run.ModelBenchError):
        run.whole_circuit(records)


def test_short_sweep_fails(records):
    path = os.path.join(records, "whole_hot.txt")
    lines = open(path).read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(lines[:-1]) + "\n")
    with pytest.raises(run.ModelBenchError):
        run.whole_circuit(records)


def test_startup_that_never_settles_fails():
    times = np.linspace(0, 40e-6, 4001)
    with pytest.raises(model_fit.FitError):
        model_fit.first_order_start(times, 0.5 * np.ones_like(times), 1.0)


def test_negative_delay_fails():
    # both ramps start their approach when VDD crosses 1.6 V less 1 us
    fast = [1e-6, *ramp_response(1e-6, 1.6, -1e-6)]
    slow = [10e-6, *ramp_response(10e-6, 1.6, -1e-6)]
    with pytest.raises(model_fit.FitError):
        model_fit.fit_startup(fast, slow, 1.0, 3.3)


def ramp_response(ramp, threshold, delay, tau=1.5e-6):
    times = np.arange(0, ramp + 30e-6, 5e-9)
    start = ramp * threshold / 3.3 + delay
    vref = np.where(times > start, 1 - np.exp(-(times - start) / tau), 0.0)
    return times, vref
