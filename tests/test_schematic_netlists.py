"""The drawn leaf schematics netlist to the circuits of their label-grid forerunners."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
XSCHEMRC = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "xschem", "xschemrc")
CELLS = ["ninvref_amp", "ninvref_bias", "ninvref_startup", "ninvref_mux2"]
GENERATED_NET = re.compile(r"net\d+", re.IGNORECASE)


def parse(text, source):
    """Subcircuit name, ports, pin directions and {instance: (model, nodes, params)} of one netlist."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{source}: continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)

    subckt = None
    ended = False
    pininfo = None
    devices = {}
    for line in lines:
        if line.startswith("*.PININFO"):
            pininfo = line.split()[1:]
        elif line.startswith("*"):
            continue
        elif line.lower().startswith(".subckt"):
            if subckt:
                raise ValueError(f"{source}: a second .subckt")
            subckt = line.split()[1:]
        elif line.lower() == ".ends":
            ended = True
        elif subckt and not ended and line[0] in "XxMmRrCc":
            tokens = line.split()
            first = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
            if first < 3:
                raise ValueError(f"{source}: no nodes or model in '{line}'")
            params = {}
            for token in tokens[first:]:
                key, equals, value = token.partition("=")
                if not equals or not key or key in params:
                    raise ValueError(f"{source}: unreadable parameter '{token}' in '{line}'")
                params[key.lower()] = value
            name = tokens[0].upper()
            if name in devices:
                raise ValueError(f"{source}: instance {name} twice")
            devices[name] = (tokens[first - 1], tokens[1:first - 1], params)
        else:
            raise ValueError(f"{source}: unparsed line '{line}'")
    if not subckt or not ended:
        raise ValueError(f"{source}: no complete .subckt")
    if pininfo is None:
        raise ValueError(f"{source}: no *.PININFO line")
    return subckt[0], subckt[1:], pininfo, devices


def netlist(cell, folder):
    """Netlist cells/CELL.sch with xschem as the Makefile does, in its own HOME."""
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    assert os.path.isfile(XSCHEMRC), f"no xschemrc at {XSCHEMRC}"
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home), PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    output = folder / f"{cell}.spice"
    run = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", XSCHEMRC,
         "--tcl", "set undo_type memory; set top_is_subckt 1",
         "-o", str(folder), "--netlist_filename", output.name, os.path.join(ROOT, "cells", f"{cell}.sch")],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, f"xschem failed on {cell}:\n{run.stdout}\n{run.stderr}"
    assert output.is_file(), f"xschem wrote no netlist for {cell}:\n{run.stdout}\n{run.stderr}"
    return output.read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_same_circuit(tmp_path, cell):
    reference_path = os.path.join(CASES, f"{cell}_label_grid.spice")
    with open(reference_path) as handle:
        name, ports, pininfo, devices = parse(handle.read(), reference_path)
    assert name == cell and devices, f"{reference_path} holds no devices of {cell}"

    drawn_name, drawn_ports, drawn_pininfo, drawn = parse(netlist(cell, tmp_path), f"{cell}.sch")
    assert drawn_name == cell
    assert drawn_ports == ports, "ports or their order changed"
    assert drawn_pininfo == pininfo, "pin directions changed"
    assert sorted(drawn) == sorted(devices), "instances differ"
    for device, (model, nodes, params) in devices.items():
        assert drawn[device][0] == model, f"{device}: model"
        assert drawn[device][1] == nodes, f"{device}: terminal nets {drawn[device][1]}, not {nodes}"
        assert drawn[device][2] == params, f"{device}: parameters"


# The start-up at slow stops in a Q2 unit for one sample when the devices of
# these cells are netlisted in another order (doc/failures.rst), so the drawn
# cells keep the order of the label-grid ones.
@pytest.mark.parametrize("cell", CELLS)
def test_same_device_order(tmp_path, cell):
    reference_path = os.path.join(CASES, f"{cell}_label_grid.spice")
    with open(reference_path) as handle:
        devices = parse(handle.read(), reference_path)[3]
    drawn = parse(netlist(cell, tmp_path), f"{cell}.sch")[3]
    assert list(drawn) == list(devices), "device order differs from the label-grid netlist"


@pytest.mark.parametrize("cell", CELLS)
def test_no_generated_net_names(tmp_path, cell):
    _, ports, _, devices = parse(netlist(cell, tmp_path), f"{cell}.sch")
    nets = set(ports) | {node for _, nodes, _ in devices.values() for node in nodes}
    unnamed = sorted(net for net in nets if GENERATED_NET.fullmatch(net))
    assert not unnamed, f"nets without a label: {unnamed}"


def test_parser_reads_every_terminal():
    text = ("* case\n.subckt cell A B VSS\n*.PININFO A:I B:O VSS:B\n"
            "XR1 A B VSS rppd w=2e-6 l=80u m=1 b=0\nXM1 B A VSS VSS sg13_hv_nmos w=1u\n+ l=0.45u ng=1 m=1\n.ends\n")
    name, ports, pininfo, devices = parse(text, "case")
    assert (name, ports, pininfo) == ("cell", ["A", "B", "VSS"], ["A:I", "B:O", "VSS:B"])
    assert devices["XR1"] == ("rppd", ["A", "B", "VSS"], {"w": "2e-6", "l": "80u", "m": "1", "b": "0"})
    assert devices["XM1"] == ("sg13_hv_nmos", ["B", "A", "VSS", "VSS"],
                              {"w": "1u", "l": "0.45u", "ng": "1", "m": "1"})


def test_parser_refuses_unknown_lines():
    with pytest.raises(ValueError):
        parse(".subckt cell A\n*.PININFO A:I\n.include other.spice\n.ends\n", "case")
