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
    "shifter_on_v": 0.6, "startup_threshold_v": 1.6, "startup_delay_s": 2e-6, "startup_tau_s": 1.5e-6,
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


def test_defaults_give_the_plan_reference(tmp_path):
    icarus.write_parameters(str(tmp_path), {}, 500.0)
    value = icarus.run_points(str(tmp_path), [(400000.0, 27.0, 3.3, 1.2, 0)])[0]
    assert 1.03 < value < 1.05


def test_steps_rise_by_one_ptat_step(tmp_path):
    points = [(SETTLED_NS, 27.0, 3.3, 1.2, code) for code in range(-16, 16)]
    values = run(tmp_path, points, step_ns=TAU_NS / 4)
    step = 0.103 * 1.02 * 8.617333262e-5 * 300.15 * math.log(8)
    for low, high in zip(values, values[1:]):
        assert high - low == pytest.approx(step, rel=1e-6)


def test_code_reads_zero_without_vddd(tmp_path):
    points = [(SETTLED_NS, 27.0, 3.3, 1.2, 0), (SETTLED_NS, 27.0, 3.3, 0.0, 7),
              (SETTLED_NS, 27.0, 3.3, 0.5, -16), (SETTLED_NS, 27.0, 3.3, 1.2, 7)]
    middle, absent, low, loaded = run(tmp_path, points, step_ns=TAU_NS / 4)
    assert absent == pytest.approx(middle, abs=1e-9)
    assert low == pytest.approx(middle, abs=1e-9)
    assert loaded > middle + 0.02


def test_holds_zero_below_threshold(tmp_path):
    points = [(SETTLED_NS, 27.0, 1.5, 1.2, 0), (SETTLED_NS, 27.0, 3.3, 1.2, 0), (1000.0, 27.0, 1.0, 1.2, 0)]
    below, above, dipped = run(tmp_path, points)
    assert below == 0.0
    assert above > 1.0
    assert dipped == 0.0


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
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--timing",
                             os.path.join(ROOT, "model", "ninvref_model.sv")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_unknown_trim_bit_reads_nan(tmp_path):
    binary = str(tmp_path / "unknown.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "model", "ninvref_model.sv"),
                    os.path.join(ROOT, "tests", "cases", "model_unknown_tb.sv")], check=True)
    output = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, check=True).stdout
    lines = {line.split()[0]: line.split()[1:] for line in output.splitlines() if line and not line.startswith("/")}
    known = float(lines["known"][0])
    assert 1.0 < known < 1.1
    assert lines["unknown"] == ["nan", "1"]
    assert float(lines["unpowered"][0]) == pytest.approx(known, abs=1e-9)
    assert lines["floating"] == ["nan", "1"]
    assert float(lines["restored"][0]) == pytest.approx(known, abs=1e-9)
