"""Known answers for the logic bench's reading of its simulations."""
import importlib.util
import os

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
SPEC = importlib.util.spec_from_file_location("logic_run", os.path.join(HERE, "..", "benches", "logic", "run.py"))
logic_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_run)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_bench_counts():
    assert logic_run.bench_figures(case("logic_bench_pass.log")) == {"checks": 654, "failures": 0}
    assert logic_run.bench_figures(case("logic_bench_fail.log"))["failures"] == 3


@pytest.mark.parametrize("name", ["logic_bench_short.log", "logic_bench_stopped.log", "logic_bench_twice.log",
                                  "logic_reset_pass.log"])
def test_bench_output_that_proves_nothing_fails(name):
    with pytest.raises(logic_run.BenchError):
        logic_run.bench_figures(case(name))


def test_reset_counts():
    assert logic_run.reset_figures(case("logic_reset_pass.log"))["unknown_outputs"] == 0
    assert logic_run.reset_figures(case("logic_reset_unknown.log"))["unknown_outputs"] == 5


@pytest.mark.parametrize("name", ["logic_reset_garbled.log", "logic_reset_short.log", "logic_bench_pass.log",
                                  "logic_bench_stopped.log"])
def test_reset_output_that_proves_nothing_fails(name):
    with pytest.raises(logic_run.BenchError):
        logic_run.reset_figures(case(name))


def test_missing_model_fails(tmp_path, capsys):
    assert logic_run.main(["run.py", "--model", str(tmp_path / "none.sv"), str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def reset_run(folder, register, plusargs=()):
    text = logic_run.simulate(str(folder), "reset", [os.path.join(HERE, "..", "benches", "logic", "trimreg_reset_tb.sv"),
                                                     register], plusargs=plusargs)
    return logic_run.reset_figures(text)


def test_reset_test_passes_the_register(tmp_path):
    assert reset_run(tmp_path, logic_run.RTL)["unknown_outputs"] == 0


# A 2 ns unknown on one bit, in reset, as the clock starts, on the release edge,
# while the clock runs after reset and just before the end: each must be seen.
@pytest.mark.parametrize("at_ns", [23, 47, 75, 118, 152])
def test_reset_test_sees_an_unknown_bit_at_any_time(tmp_path, at_ns):
    register = os.path.join(CASES, "trimreg_glitch.sv")
    assert reset_run(tmp_path, register, [f"+glitch={at_ns}"])["unknown_outputs"] == 1


def test_reset_test_ignores_unknown_bits_before_reset(tmp_path):
    register = os.path.join(CASES, "trimreg_glitch.sv")
    assert reset_run(tmp_path, register, ["+glitch=5"])["unknown_outputs"] == 0
