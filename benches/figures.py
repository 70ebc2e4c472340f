#!/usr/bin/env python3
"""Figures of the ninvref benches, from the tables their decks write.

Usage: figures.py trim|tc|line|settle|stress [RUN_FOLDER]

The folder defaults to $SIGNOFF_DIR. Each deck writes whitespace-separated
tables there; this script prints the figures as "name = value" and exits
non-zero, printing no figure, when a table is missing, short or garbled.
The target and the tc deck's trim table are in mV (echo prints six
digits), the records from wrdata in volts and seconds.
"""
import math
import os
import sys

CODES = list(range(-16, 16))


class BenchError(Exception):
    pass


def read_table(path, columns):
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number: {line.strip()}")
            if not all(math.isfinite(value) for value in values):
                raise BenchError(f"{path}:{number}: not finite: {line.strip()}")
            rows.append(values)
    if not rows:
        raise BenchError(f"{path}: empty")
    return rows


def read_value(path):
    rows = read_table(path, 1)
    if len(rows) != 1:
        raise BenchError(f"{path}: {len(rows)} values, expected 1")
    return rows[0][0]


def trim_figures(table, target):
    """One-point trim: the code nearest to target, over codes -16 to 15.

    table maps each code to VREF in volts. Ties go to the code nearer 0.
    """
    if sorted(table) != CODES:
        raise BenchError("the trim table must hold every code from -16 to 15 once")
    best = min(CODES, key=lambda code: (abs(table[code] - target), abs(code)))
    # a step that falls counts by its size, so a swapped select shows as a large step
    steps = [abs(table[code + 1] - table[code]) for code in CODES[:-1]]
    index = best + 16
    return {
        "error_mv": 1e3 * (table[best] - target),
        "untrimmed_mv": 1e3 * (table[0] - target),
        "step_mv": 1e3 * max(steps),
        "margin_codes": min(index, len(CODES) - 1 - index),
        "code": best,
    }


def box_figures(temperatures, vref, target):
    """Box coefficient and the largest distance from target over a sweep."""
    if len(temperatures) < 3:
        raise BenchError("a temperature sweep needs at least three points")
    if min(temperatures) > -40 + 1e-6 or max(temperatures) < 125 - 1e-6:
        raise BenchError("the sweep must reach -40 and 125 C")
    span = max(temperatures) - min(temperatures)
    box = (max(vref) - min(vref)) / (target * span) * 1e6
    error = max(vref, key=lambda value: abs(value - target)) - target
    return {"box_ppm": box, "error_mv": 1e3 * error}


def settle_time(times, values, supply, reference, tolerance, supply_level, hold):
    """Time from the supply crossing supply_level until values stay within
    tolerance (relative) of reference, which must hold for at least hold
    seconds before the record ends.
    """
    if len(times) != len(values) or len(times) != len(supply):
        raise BenchError("time, value and supply records differ in length")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("time does not increase")
    crossing = next((index for index, level in enumerate(supply) if level >= supply_level), None)
    if crossing is None:
        raise BenchError(f"the supply never reaches {supply_level} V")
    if crossing == 0:
        raise BenchError("the supply starts above its crossing level")
    fraction = (supply_level - supply[crossing - 1]) / (supply[crossing] - supply[crossing - 1])
    t_cross = times[crossing - 1] + fraction * (times[crossing] - times[crossing - 1])
    band = tolerance * abs(reference)
    outside = [index for index, value in enumerate(values) if abs(value - reference) > band]
    if outside and outside[-1] == len(values) - 1:
        raise BenchError(f"the record ends {values[-1]:.6g}, outside {tolerance:.1%} of {reference:.6g}")
    t_settled = times[outside[-1] + 1] if outside else times[0]
    if times[-1] - max(t_settled, t_cross) < hold:
        raise BenchError("the record ends before the output has held its band long enough")
    return max(0.0, t_settled - t_cross)


def walk_table(times, vref, settle, slot):
    """VREF at the end of each slot of the code walk, by code.

    The walk counts up in binary from code 0 one code a slot after the
    settling time, so slot i holds code i for i < 16 and i - 32 above.
    """
    if len(times) != len(vref):
        raise BenchError("time and VREF records differ in length")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("time does not increase")
    if slot <= 0 or settle < 0:
        raise BenchError("the walk needs a positive slot")
    table = {}
    for index in range(len(CODES)):
        moment = settle + (index + 1) * slot - 0.005 * slot
        if moment > times[-1]:
            raise BenchError(f"the record ends before slot {index}")
        after = next(point for point, time in enumerate(times) if time >= moment)
        if after == 0:
            value = vref[0]
        else:
            fraction = (moment - times[after - 1]) / (times[after] - times[after - 1])
            value = vref[after - 1] + fraction * (vref[after] - vref[after - 1])
        table[index if index < 16 else index - 32] = value
    return table


def run_trim(folder):
    target = 1e-3 * read_value(os.path.join(folder, "target.txt"))
    walk = read_table(os.path.join(folder, "walk.txt"), 2)
    if len(walk) != 1:
        raise BenchError("walk.txt: expected one line of settling time and slot")
    rows = read_table(os.path.join(folder, "trim_walk.txt"), 2)
    table = walk_table([row[0] for row in rows], [row[1] for row in rows], *walk[0])
    return trim_figures(table, target)


def run_tc(folder):
    """The tc deck trims with one operating point a code at 27 C and 3.3 V,
    writing code and VREF in mV, then sweeps temperature at the trimmed code.
    """
    target = 1e-3 * read_value(os.path.join(folder, "target.txt"))
    table = {}
    for code, vref_mv in read_table(os.path.join(folder, "trim_table.txt"), 2):
        if code != round(code) or round(code) in table:
            raise BenchError(f"trim_table.txt: bad or repeated code {code}")
        table[int(round(code))] = 1e-3 * vref_mv
    chosen = trim_figures(table, target)["code"]
    if read_value(os.path.join(folder, "trim_code.txt")) != chosen:
        raise BenchError(f"the deck trimmed to code {read_value(os.path.join(folder, 'trim_code.txt')):g}, "
                         f"the table says {chosen}")
    rows = read_table(os.path.join(folder, "tc_sweep.txt"), 2)
    result = box_figures([row[0] for row in rows], [row[1] for row in rows], target)
    result["code"] = chosen
    return result


def line_delta(supplies, vref):
    """Largest VREF change over a supply sweep that covers 2.3 to 3.6 V."""
    if min(supplies) > 2.3 + 1e-6 or max(supplies) < 3.6 - 1e-6:
        raise BenchError("the supply sweep must reach 2.3 and 3.6 V")
    return max(vref) - min(vref)


def run_line(folder):
    rows = read_table(os.path.join(folder, "line_sweep.txt"), 2)
    return {"delta_mv": 1e3 * line_delta([row[0] for row in rows], [row[1] for row in rows])}


def run_settle(folder):
    reference = read_value(os.path.join(folder, "vref_dc.txt"))
    rows = read_table(os.path.join(folder, "startup_tran.txt"), 3)
    times = [row[0] for row in rows]
    values = [row[2] for row in rows]
    seconds = settle_time(times, values, [row[1] for row in rows], reference, 0.01, 2.3, 20e-6)
    return {"settle_us": seconds * 1e6,
            "final_dev_pct": 100 * abs(values[-1] - reference) / abs(reference)}


def read_raw(path):
    """Vectors of an ngspice ASCII raw file, by name."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: no variable or point count")
    names = [line.split()[1] for line in lines[index + 1:index + 1 + count]]
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index] != "Values:":
        raise BenchError(f"{path}: garbled variable list")
    numbers = " ".join(lines[index + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise BenchError(f"{path}: {len(numbers)} numbers, expected {points * (count + 1)}")
    try:
        values = [float(number) for number in numbers]
    except ValueError:
        raise BenchError(f"{path}: a value is not a number")
    vectors = {name: [] for name in names}
    for point in range(points):
        row = values[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != point:
            raise BenchError(f"{path}: point {point} is numbered {row[0]:g}")
        for name, value in zip(names, row[1:]):
            vectors[name].append(value)
    return vectors


KIT_MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
KEPT_BLOCKS = ("mirror", "amp", "startup")


def logical_lines(text):
    """Netlist lines with continuations joined, comments and control blocks dropped."""
    lines = []
    control = False
    for raw in text.splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            control = True
            continue
        if lowered.startswith(".endc"):
            control = False
            continue
        if control or not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def hv_devices(text):
    """Every kit HV MOS of the netlist as (block, drain, gate, source), with
    nets named as ngspice names them (xdut.xamp.ncc). The block is the first
    instance below the top level's instance (xdut.xamp gives amp).
    """
    definitions = {}
    top = []
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            definitions[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            definitions[current][1].append(line)
        else:
            top.append(line)

    devices = []

    def expand(lines, prefix, nets, depth):
        if depth > 20:
            raise BenchError("subcircuits nest too deep")
        for line in lines:
            words = [word for word in line.split() if "=" not in word]
            if words[0][0].lower() != "x":
                continue
            name, nodes, model = words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()
            path = prefix + [name]
            resolved = [nets.get(node, ".".join(prefix + [node]) if prefix else node) for node in nodes]
            if model in KIT_MOS:
                if len(resolved) != 4 or len(path) < 3:
                    raise BenchError(f"{'.'.join(path)}: not a four-terminal device inside a block")
                devices.append((path[1].lstrip("x"), resolved[0], resolved[1], resolved[2]))
            elif model in definitions:
                ports, body = definitions[model]
                if len(ports) != len(resolved):
                    raise BenchError(f"{'.'.join(path)}: {len(resolved)} nodes for {len(ports)} ports of {model}")
                expand(body, path, dict(zip(ports, resolved)), depth + 1)

    expand(top, [], {}, 0)
    if not devices:
        raise BenchError("no HV MOS device found in the netlist")
    return devices


def device_stress(devices, vectors):
    """Largest |VGS| and |VDS| of each block over the record."""
    length = len(vectors.get("time", []))

    def voltage(net):
        if net in ("0", "gnd"):
            return [0.0] * length
        try:
            return vectors[f"v({net})"]
        except KeyError:
            raise BenchError(f"net {net} is not in the record")

    worst = {}
    for block, drain, gate, source in devices:
        d, g, s = voltage(drain), voltage(gate), voltage(source)
        vgs = max(abs(a - b) for a, b in zip(g, s))
        vds = max(abs(a - b) for a, b in zip(d, s))
        old = worst.get(block, (0.0, 0.0))
        worst[block] = (max(old[0], vgs), max(old[1], vds))
    return worst


def run_stress(folder, kept_blocks=KEPT_BLOCKS):
    text = ""
    for name in ("run.sp", "cells.spice"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise BenchError(f"{path}: missing")
        with open(path) as handle:
            text += handle.read() + "\n"
    worst = device_stress(hv_devices(text), read_raw(os.path.join(folder, "stress.raw")))
    figures = {
        "max_vgs_v": max(vgs for vgs, _ in worst.values()),
        "max_vds_v": max(vds for _, vds in worst.values()),
    }
    # the blocks that the plan keeps within the kit's 3.3 V rating at VDD = 3.6 V
    kept = [block for block in kept_blocks if block in worst]
    if len(kept) != len(kept_blocks):
        raise BenchError(f"the record lacks the blocks {sorted(set(kept_blocks) - set(kept))}")
    figures["max_kept_v"] = max(max(worst[block]) for block in kept)
    for block in sorted(worst):
        figures[f"max_vgs_{block}_v"] = worst[block][0]
        figures[f"max_vds_{block}_v"] = worst[block][1]
    return figures


COMMANDS = {"trim": run_trim, "tc": run_tc, "line": run_line, "settle": run_settle, "stress": run_stress}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in COMMANDS:
        print(__doc__, file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("figures.py: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = COMMANDS[argv[1]](folder)
    except BenchError as error:
        print(f"figures.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
