"""tools/check_rules.py on small layouts whose answer is known by hand."""
import os
import random
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
SCRIPT = os.path.join(ROOT, "tools", "check_rules.py")
DRAW = os.path.join(ROOT, "tests", "cases", "draw_rule_cases.py")


def draw(tmp_path, case):
    path = tmp_path / f"{case}.gds"
    subprocess.run([PYTHON_EXE, DRAW, case, str(path)], check=True, timeout=60)
    return path


def check(*arguments):
    return subprocess.run([PYTHON_EXE, SCRIPT, *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


KNOWN = [
    ("tie_19.5", []),
    ("tie_20.5", ["LU.b Activ"]),
    ("tie_long", ["LU.b Activ"]),
    ("tie_in_nwell", []),
    ("tie_nsd_block", []),
    ("tie_pwell_block", []),
    ("tie_no_contact", ["LU.b Activ"]),
    ("m1_0.23", []),
    ("m1_0.21", ["M1.e Metal1"]),
    ("m1_0.21_right", ["M1.e Metal1"]),
    ("m1_short_0.21", []),
    ("m1_narrow_0.21", []),
    ("m1_both_wide_0.21", ["M1.e Metal1"]),
    ("m1_10um_0.61", []),
    ("m1_10um_0.59", ["M1.f Metal1"]),
    ("m2_narrow_0.21", []),
    ("m2_short_0.23", []),
    ("m3_0.23_right", ["M3.e Metal3"]),
    ("m4_10um_0.61", []),
    ("m4_10um_0.59", ["M4.f Metal4"]),
    ("tm2_5.1", []),
    ("tm2_4.9", ["TM2.bR TopMetal2"]),
    ("tm2_4.9_right", ["TM2.bR TopMetal2"]),
    ("tm2_narrow_4.9", []),
    ("tm2_short_4.9", []),
    ("tm2_ind_4.9", []),
    ("res_clear", []),
    ("res_touch", []),
    ("res_m4", ["Res.metal PolyRes", "Res.metal PolyRes"]),
]
for level in range(2, 6):
    KNOWN += [(f"m{level}_0.25", []), (f"m{level}_0.23", [f"M{level}.e Metal{level}"])]


@pytest.mark.parametrize("case, expected", KNOWN)
def test_known_answer(tmp_path, case, expected):
    result = check(draw(tmp_path, case), "top")
    lines = result.stdout.splitlines()
    assert [" ".join(line.split()[:2]) for line in lines[:-2]] == expected, result.stdout + result.stderr
    bodies = sum(rule.startswith("Res.metal") for rule in expected)
    assert lines[-2] == f"check_rules: {bodies} resistor bodies under metal"
    assert lines[-1] == f"check_rules: {len(expected)} violations"
    assert result.returncode == (1 if expected else 0)


@pytest.mark.parametrize("case, measured", [
    ("tie_20.5", "20.500 um from a substrate tie"),
    ("tie_long", "25.000 um from a substrate tie"),
    ("m1_0.21", "space 0.210 um, minimum 0.220 um"),
    ("m4_10um_0.59", "space 0.590 um, minimum 0.600 um"),
    ("tm2_4.9", "space 4.900 um, minimum 5.000 um"),
    ("res_m4", "body under Metal4"),
])
def test_measured_value(tmp_path, case, measured):
    assert measured in check(draw(tmp_path, case), "top").stdout


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "no_cells", "blank", "two_tops", "wrong_top"])
def test_cannot_run(tmp_path, case):
    path = tmp_path / f"{case}.gds"
    if case == "empty":
        path.write_bytes(b"")
    elif case == "garbled":
        path.write_bytes(random.Random(7).randbytes(4096))
    elif case == "wrong_top":
        path = draw(tmp_path, "tie_20.5")
    elif case != "missing":
        path = draw(tmp_path, case)

    result = check(path, "nocell") if case == "wrong_top" else check(path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("check_rules: ")
