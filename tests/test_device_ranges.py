"""Every HV MOS of every cell lies inside the HV model card's size range (R27)."""
import os
import re

import pytest

from test_schematic_netlists import ROOT, netlist

SCHEMATICS = ["ninvref_core", "ninvref_mirror", "ninvref_amp", "ninvref_bias", "ninvref_startup", "ninvref_mux2"]
SPICE = ["ninvref_rail", "ninvref_vdddok", "ninvref_shift"]
HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
# the HV model card's range
L_MIN, L_MAX = 0.45e-6, 10e-6
W_FINGER_MIN, W_FINGER_MAX = 0.3e-6, 10e-6
SUFFIX = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}


def value(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unmp]?)", text.lower())
    if not match:
        raise ValueError(f"unreadable size {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def out_of_range(text):
    """Every HV MOS of a netlist outside the range, as (instance, reason)."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        models = [word for word in words if word in HV_MODELS]
        if not models:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if "w" not in params or "l" not in params:
            found.append((words[0], "no w or l"))
            continue
        width, length = value(params["w"]), value(params["l"])
        fingers = int(params.get("ng", "1"))
        if not L_MIN <= length <= L_MAX * 1.0001:
            found.append((words[0], f"l={params['l']}"))
        if not W_FINGER_MIN <= width / fingers <= W_FINGER_MAX * 1.0001:
            found.append((words[0], f"w={params['w']} in {fingers} fingers"))
    return found


def test_reader_finds_each_fault():
    text = ("XM1 D G S B sg13_hv_nmos w=11u l=2u ng=1 m=1\n"
            "XM2 D G S B sg13_hv_pmos w=0.35u l=200u ng=1 m=1\n"
            "XM3 D G S B sg13_hv_nmos w=40u l=2u ng=4 m=1\n"
            "XM4 D G S B sg13_hv_pmos w=2u\n+ l=0.45u ng=1 m=1\n")
    assert out_of_range(text) == [("XM1", "w=11u in 1 fingers"), ("XM2", "l=200u")]


@pytest.mark.parametrize("cell", SCHEMATICS)
def test_schematic_in_range(tmp_path, cell):
    text = netlist(cell, tmp_path)
    assert any(model in text for model in HV_MODELS), f"{cell} holds no HV MOS"
    assert out_of_range(text) == []


@pytest.mark.parametrize("cell", SPICE)
def test_spice_in_range(cell):
    with open(os.path.join(ROOT, "spice", f"{cell}.spice")) as handle:
        text = handle.read()
    assert any(model in text for model in HV_MODELS), f"{cell} holds no HV MOS"
    assert out_of_range(text) == []
