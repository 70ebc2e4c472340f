"""Known answers for the trim register's SPICE writer."""
import json
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import synth_trimreg  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_kit_port_order():
    ports = synth_trimreg.kit_ports(case("synth_kit_ports.spice"))
    assert ports["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert ports["sg13g2_mux2_1"] == ["X", "A0", "A1", "S", "VDD", "VSS"]


def test_cells_follow_the_kit_port_order_on_vddd():
    ports = synth_trimreg.kit_ports(case("synth_kit_ports.spice"))
    lines = synth_trimreg.spice_text(json.loads(case("synth_one_bit.json")), ports).splitlines()
    assert lines[1] == ".subckt ninvref_trimreg CLK LOAD CODE0 CODE1 TRIM0 TRIM1 VDDD VSS"
    assert "x1 TRIM0 CLK n8 LOAD VDDD VSS sg13g2_dfrbpq_1" in lines
    assert "x2 n8 TRIM0 CODE0 LOAD VDDD VSS sg13g2_mux2_1" in lines
    assert "cwire_n8 n8 VSS 5f" in lines
    assert lines[-1] == ".ends ninvref_trimreg"


@pytest.mark.parametrize("name", ["synth_constant_pin.json", "synth_unknown_cell.json"])
def test_constant_or_unknown_cell_fails(name):
    ports = synth_trimreg.kit_ports(case("synth_kit_ports.spice"))
    with pytest.raises(synth_trimreg.SynthError):
        synth_trimreg.spice_text(json.loads(case(name)), ports)
