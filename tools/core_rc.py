#!/usr/bin/env python3
"""Metal and via resistance along the core's rppd strings in a resistive extraction."""
import argparse
import re
import sys

import numpy as np

# rppd at tt after the kit's model: 260 Ohm/sq over the effective width, plus
# both heads (rzspec / w). The heads' own contacts belong to the model, so the
# measured hops are compared with these values and not added to them.
SHEET = 260.0
HEAD = 35.0
WIDTH = 2.0

# Magic counts 15 Ohm a poly contact and 9 Ohm a via1 cut, and the kit's
# 2 um rppd head holds 6 contacts and 5 via1 cuts. The model's rzspec already
# stands for the head, so each head met along a hop is taken off the hop.
HEAD_EXTRACTED = 15.0 / 6 + 9.0 / 5

SHARE_MAX = 0.5     # percent of each string's resistance
SPREAD_MAX = 10.0   # percent between the largest and smallest metal per unit

UNITS = {"R3": 9, "R2B": 40, "S": 32}


class ExtractError(Exception):
    pass


def unit_ohms(length):
    return SHEET * length / (WIDTH + 0.006) + 2 * HEAD / WIDTH


def read_netlist(path):
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise ExtractError(f"cannot read {path}: {error.strerror}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    wires, resistors, npns = [], [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        name = fields[0].upper()
        if name.startswith("RFLOAT") or name.startswith("C"):
            continue
        if name.startswith("R"):
            try:
                wires.append((fields[1], fields[2], float(fields[3])))
            except (IndexError, ValueError):
                raise ExtractError(f"{path}:{number}: unreadable resistor: {line}")
            if wires[-1][2] <= 0:
                raise ExtractError(f"{path}:{number}: resistor of {fields[3]} Ohm")
        elif name.startswith("X"):
            model = next((field for field in fields[1:] if "=" not in field and
                          field.lower() in ("rppd", "npn13g2")), None)
            if model is None:
                continue
            pins = fields[1:fields.index(model)]
            if model.lower() == "rppd":
                match = re.search(r"\bl=([0-9.eE+-]+)(u?)", line)
                if len(pins) != 3 or not match:
                    raise ExtractError(f"{path}:{number}: unreadable rppd: {line}")
                length = float(match.group(1)) * (1.0 if match.group(2) else 1e6)
                resistors.append((fields[0], pins[0], pins[1], length))
            elif len(pins) < 3:
                raise ExtractError(f"{path}:{number}: unreadable npn13g2: {line}")
            else:
                npns.append(pins[:2])
        else:
            raise ExtractError(f"{path}:{number}: unknown element: {line}")
    if not wires or not resistors:
        raise ExtractError(f"{path} has no wire resistors or no rppd: not a resistive extraction")
    return wires, resistors, npns


class Wiring:
    """Nets as the wire resistors join them, and resistance within a net."""

    def __init__(self, wires):
        self.parent = {}
        self.wires = wires
        self.wired = {node for a, b, _ in wires for node in (a, b)}
        for a, b, _ in wires:
            self.join(a, b)
        self.members = {}
        for node in list(self.parent):
            self.members.setdefault(self.net(node), []).append(node)

    def net(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        self.parent[self.net(a)] = self.net(b)

    def between(self, a, targets):
        """Resistance from node a to the nodes in targets, taken as one node."""
        targets = set(targets)
        if a in targets:
            return 0.0
        net = self.net(a)
        if any(self.net(t) != net for t in targets):
            raise ExtractError(f"{a} and {sorted(targets)[0]} are not joined by wires")
        nodes = [n for n in self.members.get(net, [a]) if n not in targets]
        index = {n: i for i, n in enumerate(nodes)}
        matrix = np.zeros((len(nodes), len(nodes)))
        for x, y, ohms in self.wires:
            if self.net(x) != net:
                continue
            conductance = 1.0 / ohms
            for p, q in ((x, y), (y, x)):
                if p in index:
                    matrix[index[p], index[p]] += conductance
                    if q in index:
                        matrix[index[p], index[q]] -= conductance
        current = np.zeros(len(nodes))
        current[index[a]] = 1.0
        return float(np.linalg.solve(matrix, current)[index[a]])


def walk(wiring, resistors, start_net, first, count, kind):
    """Units of a string in order from start_net, beginning with unit first."""
    by_net = {}
    for unit in resistors:
        for pin in unit[1:3]:
            by_net.setdefault(wiring.net(pin), []).append(unit)
    chain = [first]
    net = start_net
    while True:
        unit = chain[-1]
        entry = unit[1] if wiring.net(unit[1]) == net else unit[2]
        exit_pin = unit[2] if entry == unit[1] else unit[1]
        net = wiring.net(exit_pin)
        others = [u for u in by_net[net] if u is not unit]
        if len(chain) == count or not others:
            break
        if len(others) > 1:
            raise ExtractError(f"{kind}: {len(others) + 1} units meet at {exit_pin}")
        chain.append(others[0])
    if len(chain) != count:
        raise ExtractError(f"{kind}: found {len(chain)} units, expected {count}")
    return chain


def pins(chain, wiring, start_net):
    """Entry and exit pin of each unit along the chain."""
    result = []
    net = start_net
    for unit in chain:
        entry, exit_pin = (unit[1], unit[2]) if wiring.net(unit[1]) == net else (unit[2], unit[1])
        result.append((entry, exit_pin))
        net = wiring.net(exit_pin)
    return result


def measure(path, units=UNITS):
    wires, resistors, npns = read_netlist(path)
    wiring = Wiring(wires)
    for port in ("VB", "TAP0", "TAP1"):
        if port not in wiring.wired:
            raise ExtractError(f"{path} has no wired port {port}")
    resistors = [u for u in resistors if wiring.net(u[1]) != wiring.net(u[2])]

    def starting(net):
        return [u for u in resistors if net in (wiring.net(u[1]), wiring.net(u[2]))]

    def bipolar(pin):
        net = wiring.net(pin)
        nodes = [n for pair in npns for n in pair if wiring.net(n) == net]
        if not nodes:
            raise ExtractError(f"no npn13g2 collector or base on the net of {pin}")
        return nodes

    vb, tap0, tap1 = (wiring.net(p) for p in ("VB", "TAP0", "TAP1"))
    if len(starting(vb)) != 1 or len(starting(tap0)) != 2:
        raise ExtractError("VB must meet one unit and TAP0 two")
    steps_first = [u for u in starting(tap0) if tap1 in (wiring.net(u[1]), wiring.net(u[2]))]
    if len(steps_first) != 1:
        raise ExtractError("no single unit between TAP0 and TAP1")
    base_first = next(u for u in starting(tap0) if u is not steps_first[0])

    strings = {}
    for kind, start, first in (("R3", vb, starting(vb)[0]), ("R2B", tap0, base_first), ("S", tap0, steps_first[0])):
        chain = walk(wiring, resistors, start, first, units[kind], kind)
        strings[kind] = (chain, pins(chain, wiring, start))

    result = {}
    for kind, (chain, ends) in strings.items():
        hops = [wiring.between(ends[i][1], [ends[i + 1][0]]) - 2 * HEAD_EXTRACTED for i in range(len(chain) - 1)]
        result[kind] = {"units": len(chain), "hops": hops,
                        "ohms": sum(unit_ohms(u[3]) for u in chain)}
        strings[kind] = ends

    # Ends that carry the string's current into a node that sets VREF. VTOP's
    # wire is left out, as no tap lies above it; TAP0's hop is shared.
    # Magic gives a net that touches an npn13G2 no wire resistance, so NQ2 and
    # NQ3 come out as one node each; those ends are reported as not extracted.
    def to_bipolar(pin):
        if pin not in wiring.wired:
            return None
        return wiring.between(pin, bipolar(pin)) - HEAD_EXTRACTED

    junction = wiring.between(strings["R2B"][0][0], [strings["S"][0][0]]) - 2 * HEAD_EXTRACTED
    result["R3"]["ends"] = {"VB": wiring.between("VB", [strings["R3"][0][0]]) - HEAD_EXTRACTED,
                            "NQ2": to_bipolar(strings["R3"][-1][1])}
    result["R2B"]["ends"] = {"NQ3": to_bipolar(strings["R2B"][-1][1]), "TAP0/2": junction / 2}
    result["S"]["ends"] = {"TAP0/2": junction / 2}

    for figures in result.values():
        figures["metal"] = sum(figures["hops"]) + sum(v for v in figures["ends"].values() if v is not None)
        figures["per_unit"] = figures["metal"] / figures["units"]
        figures["share_pct"] = 100 * figures["metal"] / figures["ohms"]
    return result


def judge(result):
    per_unit = [figures["per_unit"] for figures in result.values()]
    spread = 100 * (max(per_unit) / min(per_unit) - 1)
    worst = max(result, key=lambda kind: result[kind]["share_pct"])
    failures = [f"{kind} metal {figures['share_pct']:.3f} % of the string, limit {SHARE_MAX} %"
                for kind, figures in result.items() if figures["share_pct"] > SHARE_MAX]
    if spread > SPREAD_MAX:
        failures.append(f"metal per unit differs by {spread:.1f} %, limit {SPREAD_MAX} %")
    return spread, worst, failures


NAMES = {"R3": "R3", "R2B": "R2base", "S": "steps"}


def main():
    parser = argparse.ArgumentParser(description="Metal and via resistance along R3, R2base and the steps.")
    parser.add_argument("netlist", help="the core extracted with parasitics = \"rc\"")
    parser.add_argument("--units", default="9,40,32", help="units of R3, R2base and the steps")
    arguments = parser.parse_args()

    try:
        counts = [int(n) for n in arguments.units.split(",")]
        if len(counts) != 3 or min(counts) < 1:
            raise ValueError
    except ValueError:
        print(f"core_rc: --units wants three counts, not {arguments.units}", file=sys.stderr)
        return 2
    try:
        result = measure(arguments.netlist, dict(zip(("R3", "R2B", "S"), counts)))
    except ExtractError as error:
        print(f"core_rc: {error}", file=sys.stderr)
        return 2

    print(f"{'string':8} {'units':>5} {'hops min/mean/max Ohm':>24} {'ends Ohm':>26} "
          f"{'metal Ohm':>9} {'per unit':>8} {'resistor':>9} {'share':>7}")
    for kind, figures in result.items():
        hops = figures["hops"]
        hop_text = f"{min(hops):.2f}/{np.mean(hops):.2f}/{max(hops):.2f}" if hops else "-"
        ends = " ".join(f"{name} {'-' if ohms is None else f'{ohms:.2f}'}" for name, ohms in figures["ends"].items())
        print(f"{NAMES[kind]:8} {figures['units']:5d} {hop_text:>24} {ends:>26} {figures['metal']:9.2f} "
              f"{figures['per_unit']:8.3f} {figures['ohms']:9.1f} {figures['share_pct']:6.3f}%")
    spread, worst, failures = judge(result)
    print(f"core_rc: largest share {result[worst]['share_pct']:.3f} % ({NAMES[worst]}), "
          f"metal per unit within {spread:.1f} %")
    missing = [name for figures in result.values() for name, ohms in figures["ends"].items() if ohms is None]
    if missing:
        print(f"core_rc: not in the extraction, so not counted: {', '.join(missing)}")
    for failure in failures:
        print(f"core_rc: missed: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
