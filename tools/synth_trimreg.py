#!/usr/bin/env python3
"""Synthesises rtl/ninvref_trimreg.sv on the kit's standard cells.

Usage: synth_trimreg.py verilog|spice OUTPUT

verilog writes the gate-level netlist for Icarus, spice the same netlist as
a subcircuit of the kit's transistor-level cells, with its supply on VDDD and
VSS and an estimated wire load on every net between cells.
"""
import json
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RTL = os.path.join(ROOT, "rtl", "ninvref_trimreg.sv")
TOP = "ninvref_trimreg"
STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
LIBERTY = os.path.join(STDCELL, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
SPICE = os.path.join(STDCELL, "spice", "sg13g2_stdcell.spice")
SUPPLIES = {"VDD": "VDDD", "VSS": "VSS"}
WIRE_LOAD = "5f"


class SynthError(Exception):
    pass


def synthesise(folder):
    """Run yosys into folder and return the paths of its Verilog and JSON netlists."""
    if shutil.which("yosys") is None:
        raise SynthError("yosys is not installed")
    for path in (RTL, LIBERTY):
        if not os.path.isfile(path):
            raise SynthError(f"{path}: missing")
    verilog = os.path.join(folder, f"{TOP}_gates.v")
    netlist = os.path.join(folder, f"{TOP}_gates.json")
    script = "; ".join([
        f"read_verilog -sv {RTL}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {LIBERTY}",
        f"abc -liberty {LIBERTY}",
        "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        f"write_verilog -noattr {verilog}",
        f"write_json {netlist}",
    ])
    done = subprocess.run(["yosys", "-q", "-l", os.path.join(folder, "yosys.log"), "-p", script],
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or not os.path.isfile(verilog) or not os.path.isfile(netlist):
        raise SynthError(f"yosys failed:\n{done.stdout}{done.stderr}")
    return verilog, netlist


def kit_ports(text):
    """Port lists of the kit's subcircuits, by cell name."""
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def spice_text(design, ports):
    """The top module of a yosys JSON netlist as a SPICE subcircuit of kit cells."""
    module = design["modules"].get(TOP)
    if module is None:
        raise SynthError(f"the netlist has no module {TOP}")
    names = {}
    pins = []
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            name = f"{port}{index}" if len(bits) > 1 else port
            names[bit] = name
            pins.append(name)
    for entry in module["netnames"].values():
        for bit in entry["bits"]:
            if isinstance(bit, int) and bit not in names:
                names[bit] = f"n{bit}"
    lines = [f"* {TOP}: written by tools/synth_trimreg.py from rtl/{TOP}.sv, do not edit",
             f".subckt {TOP} {' '.join(pins)} {' '.join(SUPPLIES.values())}"]
    inner = set()
    for number, (name, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in ports:
            raise SynthError(f"cell {name} is a {kind}, which the kit's SPICE does not hold")
        nodes = []
        for pin in ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1 or not isinstance(bits[0], int):
                raise SynthError(f"pin {pin} of {name} ({kind}) is open or tied to a constant")
            nodes.append(names[bits[0]])
            inner.add(names[bits[0]])
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    for net in sorted(inner):
        lines.append(f"cwire_{net} {net} VSS {WIRE_LOAD}")
    lines.append(f".ends {TOP}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3 or argv[1] not in ("verilog", "spice"):
        print(__doc__, file=sys.stderr)
        return 2
    output = os.path.abspath(argv[2])
    os.makedirs(os.path.dirname(output), exist_ok=True)
    try:
        with tempfile.TemporaryDirectory() as folder:
            verilog, netlist = synthesise(folder)
            if argv[1] == "verilog":
                shutil.copyfile(verilog, output)
            else:
                if not os.path.isfile(SPICE):
                    raise SynthError(f"{SPICE}: missing")
                with open(SPICE) as handle:
                    ports = kit_ports(handle.read())
                with open(netlist) as handle:
                    text = spice_text(json.load(handle), ports)
                with open(output, "w") as handle:
                    handle.write(text)
    except SynthError as error:
        print(f"synth_trimreg: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
