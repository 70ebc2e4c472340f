"""The real-number model in Icarus, with known parameters."""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import icarus  # noqa: E402
import model_fit  # noqa: E402

KNOWN = {
    "vg0_v": 1.10, "vbe0_v": 0.71, "xti": 3.5, "nf": 1.02, "tnf_per_k": 1.6e-4,
    "r2base_over_r3": 4.4, "rstep_over_r3": 0.103, "line": 2e-4, "line_tc_per_k": 1e-6,
    "vddd_on_v": 0.6, "vddd_off_v": 0.5, "startup_threshold_v": 1.6, "stop_threshold_v": 1.3,
    "startup_delay_s": 2e-6, "startup_tau_s": 1.5e-6,
}
TAU_NS = 1500.0
DELAY_NS = 2000.0
SETTLED_NS = DELAY_NS + 40 * TAU_NS


def run(folder, points, parameters=KNOWN, step_ns=10.0):
    icarus.write_parameters(str(folder), parameters, step_ns)
    return icarus.run_points(str(folder), points)


def test_vref_follows_its_equation(tmp_path):
    cases = [(27.0, 3.3, 0), (-40.0, 2.3, -16), (125.0, 3.6, 15), (60.0, 3.0, -1)]
    points = [(SETTLED_NS, temp, vdd, 1.2, code) for temp, vdd, code in cases]
    values = run(tmp_path, points, step_ns=TAU_NS / 4)
    for (temp, vdd, code), value in zip(cases, values):
        assert value == pytest.approx(model_fit.model_vref(KNOWN, temp, vdd, code), abs=1e-7), (temp, vdd, code)


def test_vref_at_27c_code_0_by_hand(tmp_path):
    # VBE3 is VBE0 at 27 C, and TAP16 is R2base + 16 steps
    vt = 8.617333262e-5 * 300.15
    expected = 0.71 + (4.4 + 16 * 0.103) * 1.02 * vt * math.log(8)
    assert run(tmp_path, [(SETTLED_NS, 27.0, 3.3, 1.2, 0)], step_ns=TAU_NS / 4)[0] == pytest.approx(expected, abs=1e-7)


def test_committed_file_gives_a_working_reference(tmp_path):
    icarus.write_parameters(str(tmp_path), {}, 500.0)
    value = icarus.run_points(str(tmp_path), [(400000.0, 27.0, 3.3, 1.2, 0)])[0]
    assert 1.03 < value < 1.05


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / icarus.FIT_NAME
    path.write_text(icarus.parameter_file(KNOWN, "known parameters"))
    assert icarus.committed_figures(str(path)) == pytest.approx(KNOWN, rel=1e-12)


def test_parameter_file_needs_every_parameter(tmp_path):
    with pytest.raises(icarus.ModelError):
        icarus.parameter_file({name: value for name, value in KNOWN.items() if name != "vddd_off_v"}, "")
    path = tmp_path / icarus.FIT_NAME
    text = icarus.parameter_file(KNOWN, "known parameters")
    path.write_text("\n".join(line for line in text.splitlines() if "VSTOP" not in line))
    with pytest.raises(icarus.ModelError):
        icarus.read_parameter_file(str(path))
    path.write_text(text.replace("VSTOP = 1.3,", "VSTOP = 1.3.1,"))
    with pytest.raises(icarus.ModelError):
        icarus.read_parameter_file(str(path))


def test_model_takes_the_given_parameter_file(tmp_path):
    # a file with R2base one step higher moves VREF by one step
    shipped = tmp_path / "shipped"
    shipped.mkdir()
    moved = dict(KNOWN, r2base_over_r3=KNOWN["r2base_over_r3"] + KNOWN["rstep_over_r3"])
    (shipped / icarus.FIT_NAME).write_text(icarus.parameter_file(moved, "moved"))
    icarus.write_parameters(str(tmp_path), {}, TAU_NS / 4)
    value = icarus.run_points(str(tmp_path), [(SETTLED_NS, 27.0, 3.3, 1.2, 0)], str(shipped))[0]
    assert value == pytest.approx(model_fit.model_vref(KNOWN, 27.0, 3.3, 1), abs=1e-7)


def test_steps_rise_by_one_ptat_step(tmp_path):
    points = [(SETTLED_NS, 27.0, 3.3, 1.2, code) for code in range(-16, 16)]
    values = run(tmp_path, points, step_ns=TAU_NS / 4)
    step = 0.103 * 1.02 * 8.617333262e-5 * 300.15 * math.log(8)
    for low, high in zip(values, values[1:]):
        assert high - low == pytest.approx(step, rel=1e-6)


def test_code_reads_zero_until_vddd_is_good(tmp_path):
    points = [(SETTLED_NS, 27.0, 3.3, 1.2, 0), (SETTLED_NS, 27.0, 3.3, 0.0, 7),
              (SETTLED_NS, 27.0, 3.3, 0.55, -16), (SETTLED_NS, 27.0, 3.3, 1.2, 7)]
    middle, absent, below, loaded = run(tmp_path, points, step_ns=TAU_NS / 4)
    assert absent == pytest.approx(middle, abs=1e-9)
    assert below == pytest.approx(middle, abs=1e-9)
    assert loaded == pytest.approx(model_fit.model_vref(KNOWN, 27.0, 3.3, 7), abs=1e-7)


def test_vddd_good_has_hysteresis(tmp_path):
    # up to 0.61 V takes the code; down to 0.55 V keeps it; 0.49 V drops it to code 0
    points = [(SETTLED_NS, 27.0, 3.3, 0.61, 7), (SETTLED_NS, 27.0, 3.3, 0.55, 7),
              (SETTLED_NS, 27.0, 3.3, 0.49, 7), (SETTLED_NS, 27.0, 3.3, 0.55, 7)]
    taken, kept, dropped, still = run(tmp_path, points, step_ns=TAU_NS / 4)
    coded = model_fit.model_vref(KNOWN, 27.0, 3.3, 7)
    middle = model_fit.model_vref(KNOWN, 27.0, 3.3, 0)
    assert taken == pytest.approx(coded, abs=1e-7)
    assert kept == pytest.approx(coded, abs=1e-7)
    assert dropped == pytest.approx(middle, abs=1e-7)
    assert still == pytest.approx(middle, abs=1e-7)


def test_start_and_stop_thresholds(tmp_path):
    # 1.5 V from cold does not start it; once running, 1.5 V keeps it and 1.0 V stops it
    points = [(SETTLED_NS, 27.0, 1.5, 1.2, 0), (SETTLED_NS, 27.0, 3.3, 1.2, 0), (SETTLED_NS, 27.0, 1.5, 1.2, 0),
              (SETTLED_NS, 27.0, 1.0, 1.2, 0)]
    below, above, held, stopped = run(tmp_path, points)
    assert below == 0.0
    assert above == pytest.approx(model_fit.model_vref(KNOWN, 27.0, 3.3, 0), abs=1e-6)
    assert held == pytest.approx(model_fit.model_vref(KNOWN, 27.0, 1.5, 0), abs=1e-6)
    assert stopped < 1e-9


def test_stopped_reference_decays_with_its_time_constant(tmp_path):
    points = [(SETTLED_NS, 27.0, 3.3, 1.2, 0), (10.0 + TAU_NS, 27.0, 1.0, 1.2, 0)]
    running, one_tau = run(tmp_path, points)
    assert one_tau == pytest.approx(running * math.exp(-1), rel=0.01)


def test_delay_then_first_order(tmp_path):
    # VDD steps to 3.3 V at 0; the first step of the model sees it at 10 ns
    points = [(DELAY_NS - 50.0, 27.0, 3.3, 1.2, 0), (50.0 + 10.0 + TAU_NS, 27.0, 3.3, 1.2, 0)]
    waiting, one_tau = run(tmp_path, points)
    final = model_fit.model_vref(KNOWN, 27.0, 3.3, 0)
    assert waiting == 0.0
    assert one_tau == pytest.approx(final * (1 - math.exp(-1)), rel=0.01)


def test_code_out_of_range_fails(tmp_path):
    with pytest.raises(icarus.ModelError):
        run(tmp_path, [(1000.0, 27.0, 3.3, 1.2, 16)])


def test_missing_icarus_fails(tmp_path, monkeypatch):
    icarus.write_parameters(str(tmp_path), KNOWN, 10.0)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(icarus.ModelError):
        icarus.run_points(str(tmp_path), [(1000.0, 27.0, 3.3, 1.2, 0)])


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(icarus.ModelError):
        icarus.run_points(str(tmp_path), [(1000.0, 27.0, 3.3, 1.2, 0)])


def test_verilator_lint():
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--timing", "-I" + os.path.join(ROOT, "model"),
                             os.path.join(ROOT, "model", "ninvref_model.sv")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_unknown_trim_bit_reads_nan(tmp_path):
    binary = str(tmp_path / "unknown.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", binary,
                    os.path.join(ROOT, "model", "ninvref_model.sv"),
                    os.path.join(ROOT, "tests", "cases", "model_unknown_tb.sv")], check=True)
    output = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, check=True).stdout
    lines = {line.split()[0]: line.split()[1:] for line in output.splitlines() if line and not line.startswith("/")}
    known = float(lines["known"][0])
    assert 1.0 < known < 1.1
    assert lines["unknown"] == ["nan", "1"]
    assert float(lines["unpowered"][0]) == pytest.approx(known, abs=1e-9)
    assert lines["floating"] == ["nan", "1"]
    assert float(lines["restored"][0]) == pytest.approx(known, abs=1e-9)


def test_committed_file_names_its_generator_and_holds_every_parameter():
    with open(icarus.COMMITTED) as handle:
        first = handle.readline()
    assert "Generated by benches/model/run.py" in first and "make model-params" in first
    assert set(icarus.committed_figures()) == {figure for figure, _, _ in icarus.PARAMETERS}
