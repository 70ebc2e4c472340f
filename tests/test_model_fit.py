"""The model bench's fits and comparison on records with known answers."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import icarus  # noqa: E402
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


def test_supply_fit_recovers_known_thresholds(records):
    fitted = run.supply_fit(records, 3.3, 1.2)
    for name in ("stop_threshold_v", "vddd_on_v", "vddd_off_v"):
        # within one step of each sweep
        assert fitted[name] == pytest.approx(KNOWN[name], abs=0.01), name


def test_supply_fit_at_another_corner_fails(records):
    with pytest.raises(run.ModelBenchError):
        run.supply_fit(records, 2.3, 1.2)


def test_heldout_points_in_order(records):
    points = run.heldout(records)
    assert len(points) == 12 * 33
    assert {(vdd, code) for _, vdd, code, _ in points} == {
        (vdd, code) for vdd in (2.5, 2.9, 3.45) for code in (-9, -1, 7, 12)}
    assert all(round(temp * 2) % 10 == 3 for temp, _, _, _ in points)
    for temp, vdd, code, vref in points:
        assert vref == pytest.approx(model_fit.model_vref(KNOWN, temp, vdd, code), abs=1e-9)


def test_whole_circuit_points_in_order(records):
    points = run.whole_circuit(records)
    assert len(points) == 32 + 9 * 34
    for temp, vdd, code, vref in points:
        assert vref == pytest.approx(model_fit.model_vref(KNOWN, temp, vdd, code), abs=1e-9)
    assert {(vdd, code) for temp, vdd, code, _ in points if temp == -40} == {
        (vdd, code) for vdd in (2.3, 3.3, 3.6) for code in (-16, 0, 15)}


def bench_environment(folder, monkeypatch, committed=KNOWN):
    """The variables that signoff sets, and a committed parameter file of its own."""
    monkeypatch.setenv("SIGNOFF_DIR", folder)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        open(os.path.join(folder, name), "w").close()
        monkeypatch.setenv(name, os.path.join(folder, name))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    shipped = os.path.join(folder, "shipped")
    os.makedirs(shipped)
    path = os.path.join(shipped, icarus.FIT_NAME)
    with open(path, "w") as handle:
        handle.write(icarus.parameter_file(committed, "known parameters"))
    monkeypatch.setattr(icarus, "COMMITTED", path)


def test_model_meets_its_own_circuit(records, monkeypatch, capsys):
    bench_environment(records, monkeypatch)
    run.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["error_mv"]) < 0.001
    assert float(figures["heldout_error_mv"]) < 0.001
    assert float(figures["shipped_error_mv"]) < 0.001
    assert float(figures["nf"]) == pytest.approx(KNOWN["nf"], rel=1e-5)
    assert float(figures["ramp_disagree_us"]) < 0.1
    assert float(figures["dip_disagree_us"]) < 0.1
    generated = os.path.join(records, "generated", icarus.FIT_NAME)
    assert icarus.committed_figures(generated)["startup_tau_s"] == pytest.approx(KNOWN["startup_tau_s"], rel=0.01)


def test_shipped_file_that_drifts_fails_its_row(records, monkeypatch, capsys):
    # a committed file with R2base 0.1 % high moves VREF by about 0.65 mV at code 0
    drifted = dict(KNOWN, r2base_over_r3=KNOWN["r2base_over_r3"] * 1.001)
    bench_environment(records, monkeypatch, drifted)
    run.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["error_mv"]) < 0.001
    step = 0.001 * KNOWN["r2base_over_r3"] * 1e3 * model_fit.LN8 * KNOWN["nf"]
    assert float(figures["shipped_error_mv"]) == pytest.approx(
        step * max(model_fit.thermal_voltage(125.0) * (1 + KNOWN["tnf_per_k"] * 98), 0), rel=0.01)


def test_shipped_file_that_stops_at_the_start_threshold_fails_the_dip(records, monkeypatch, capsys):
    # the earlier model: one threshold for start and stop, so the 1.5 V dip stops it
    bench_environment(records, monkeypatch, dict(KNOWN, stop_threshold_v=KNOWN["startup_threshold_v"] + 0.01))
    run.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["dip_disagree_us"]) > 10


def test_missing_shipped_file_fails(records, monkeypatch):
    bench_environment(records, monkeypatch)
    os.remove(icarus.COMMITTED)
    with pytest.raises(icarus.ModelError):
        run.main()


def test_crossed_mux_moves_the_error_by_a_step(tmp_path, monkeypatch, capsys):
    model_fit_case.write(str(tmp_path), swapped={0: 1, 1: 0})
    monkeypatch.setattr(run, "simulate", lambda folder, deck: None)
    folder = str(tmp_path)
    bench_environment(folder, monkeypatch)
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


def test_stop_threshold_known_answer():
    # VREF holds 1.0 V down to 1.3 V and then follows VDD less 0.2 V
    supplies = np.round(np.arange(3.3, -0.005, -0.01), 6)
    vref = np.minimum(1.0, np.maximum(supplies - 0.2, 0.0))
    fitted = model_fit.fit_stop(supplies, vref)
    assert fitted["stop_threshold_v"] == pytest.approx(1.19, abs=1e-6)


def test_stop_sweep_that_rises_or_never_stops_fails():
    supplies = np.linspace(0, 3.3, 331)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_stop(supplies, np.minimum(1.0, supplies))
    with pytest.raises(model_fit.FitError):
        model_fit.fit_stop(supplies[::-1], np.ones(331))


def vddd_sweeps(on, off, zero=1.0424, coded=1.0367):
    rise = np.round(np.arange(0, 1.2001, 0.005), 6)
    fall = rise[::-1]
    return rise, np.where(rise >= on, coded, zero), fall, np.where(fall >= off, coded, zero)


def test_vddd_thresholds_known_answer():
    fitted = model_fit.fit_vddd(*vddd_sweeps(0.6075, 0.5375))
    # each threshold lies half way between the last point of one state and the first of the other
    assert fitted["vddd_on_v"] == pytest.approx(0.6075, abs=1e-9)
    assert fitted["vddd_off_v"] == pytest.approx(0.5375, abs=1e-9)


def test_vddd_thresholds_either_code_direction():
    fitted = model_fit.fit_vddd(*vddd_sweeps(0.9025, 0.8525, zero=1.0424, coded=1.13))
    assert fitted["vddd_on_v"] == pytest.approx(0.9025, abs=1e-9)
    assert fitted["vddd_off_v"] == pytest.approx(0.8525, abs=1e-9)


def test_vddd_release_above_take_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.fit_vddd(*vddd_sweeps(0.5375, 0.6075))


def test_vddd_that_never_returns_to_code_0_fails():
    rise, rise_vref, fall, _ = vddd_sweeps(0.6075, 0.5375)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_vddd(rise, rise_vref, fall, np.full_like(fall, 1.0367))


def test_vddd_code_that_moves_nothing_fails():
    rise, _, fall, _ = vddd_sweeps(0.6075, 0.5375)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_vddd(rise, np.ones_like(rise), fall, np.ones_like(fall))


def test_band_disagreement_known_answer():
    times = np.arange(0, 100e-6, 10e-9)
    circuit = np.where((times > 20e-6) & (times < 30e-6), 0.5, 1.0)
    model = np.where((times > 20e-6) & (times < 33e-6), 0.5, 1.0)
    longest, start = model_fit.band_disagreement(times, circuit, model, 1.0)
    assert longest == pytest.approx(3e-6, abs=20e-9)
    assert start == pytest.approx(30e-6, abs=20e-9)


def test_band_disagreement_longest_in_either_order():
    times = np.arange(0, 100e-6, 10e-9)
    short = (times > 10e-6) & (times < 11e-6)
    long = (times > 50e-6) & (times < 55e-6)
    circuit = np.ones_like(times)
    for first, second in ((short, long), (long, short)):
        model = np.where(first | second, 0.0, 1.0)
        assert model_fit.band_disagreement(times, circuit, model, 1.0)[0] == pytest.approx(5e-6, abs=20e-9)


def test_band_disagreement_to_the_end_and_within_band():
    times = np.arange(0, 10e-6, 10e-9)
    circuit = np.ones_like(times)
    # 0.5 % off stays inside a 1 % band; 2 % off from 8 us to the end does not
    model = np.where(times < 8e-6, 1.005, 1.02)
    assert model_fit.band_disagreement(times, circuit, model, 1.0)[0] == pytest.approx(10e-6 - 10e-9 - 8e-6, abs=20e-9)


def test_band_disagreement_needs_equal_records():
    with pytest.raises(model_fit.FitError):
        model_fit.band_disagreement([0, 1e-6], [1.0, 1.0], [1.0], 1.0)
