"""tools/core_rc.py on hand-made resistive netlists."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import core_rc  # noqa: E402

KNOWN = os.path.join(ROOT, "tests", "cases", "core_rc_known.spice")
TWO = {"R3": 2, "R2B": 2, "S": 2}


def test_known_answer():
    result = core_rc.measure(KNOWN, TWO)
    assert result["R3"]["hops"] == pytest.approx([3.4])
    assert result["R3"]["ends"] == {"VB": pytest.approx(1.0), "NQ2": None}
    assert result["R2B"]["hops"] == pytest.approx([5.0])
    assert result["R2B"]["ends"] == {"NQ3": None, "TAP0/2": pytest.approx(1.0)}
    assert result["S"]["hops"] == pytest.approx([2.0])
    assert result["S"]["per_unit"] == pytest.approx(1.5)
    assert result["R3"]["ohms"] == pytest.approx(2 * (260 * 9 / 2.006 + 35))
    assert result["R3"]["share_pct"] == pytest.approx(100 * 4.4 / result["R3"]["ohms"])


def test_unit_value():
    # 8.35 um step unit near the 1.11 kOhm that the core's row names at tt
    assert core_rc.unit_ohms(8.35) == pytest.approx(1117.3, abs=0.1)


def figures(share, per_unit):
    return {"share_pct": share, "per_unit": per_unit}


@pytest.mark.parametrize("first, second", [((0.6, 4.0), (0.2, 3.0)), ((0.2, 3.0), (0.6, 4.0))])
def test_judge_picks_worst(first, second):
    result = {"R3": figures(*first), "R2B": figures(*second), "S": figures(0.3, 3.5)}
    spread, worst, failures = core_rc.judge(result)
    assert worst == ("R3" if first[0] > second[0] else "R2B")
    assert spread == pytest.approx(100 * (4.0 / 3.0 - 1))
    assert len(failures) == 2


def test_judge_passes_within_limits():
    result = {"R3": figures(0.3, 3.6), "R2B": figures(0.32, 3.8), "S": figures(0.35, 3.9)}
    assert core_rc.judge(result)[2] == []


def run(path, *options):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "core_rc.py"), str(path), *options],
                          capture_output=True, text=True, timeout=60)


def test_command_reports_spread():
    result = run(KNOWN, "--units", "2,2,2")
    assert result.returncode == 1
    assert "metal per unit within 100.0 %" in result.stdout
    assert "not counted: NQ2, NQ3" in result.stdout


@pytest.mark.parametrize("change", ["missing", "no_wires", "garbled", "no_vb", "wrong_count"])
def test_cannot_measure(tmp_path, change):
    text = open(KNOWN).read()
    path = tmp_path / "case.spice"
    if change == "no_wires":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("Rw"))
    elif change == "garbled":
        text = text.replace("Rw3 r2_a r2_m 6.6", "Rw3 r2_a r2_m")
    elif change == "no_vb":
        text = text.replace("Rw0 VB vb_t", "Rw0 VX vb_t")
    if change != "missing":
        path.write_text(text)
    result = run(path, "--units", "2,3,2" if change == "wrong_count" else "2,2,2")
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.startswith("core_rc: ")
    assert result.stdout == ""
