#!/usr/bin/env python3
"""Figures of the ninvref benches, from the tables their decks write.

Usage: figures.py trim|tc|line|settle|stress|meter|sequence [RUN_FOLDER]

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


# A conducting reference sits in this band at every code that a trim can pick;
# the zero-current state gives VREF near 0 V and flat sweeps.
VREF_BAND = (0.9, 1.2)
# Largest change between adjacent points of a sweep (5 C or 50 mV apart); a
# bigger one is a jump to another solution, not a slope.
MAX_JUMP = 3e-3


def conducting(sweep, vref, unit):
    """Fail unless every point of a sweep lies in the band and no two adjacent
    points differ by more than MAX_JUMP."""
    low, high = VREF_BAND
    for point, value in zip(sweep, vref):
        if not low <= value <= high:
            raise BenchError(f"VREF {value:.4f} V at {point:g} {unit} is outside {low} to {high} V, not conducting")
    for index in range(1, len(vref)):
        if abs(vref[index] - vref[index - 1]) > MAX_JUMP:
            raise BenchError(f"VREF jumps by {1e3 * (vref[index] - vref[index - 1]):.2f} mV between "
                             f"{sweep[index - 1]:g} and {sweep[index]:g} {unit}")


def box_figures(temperatures, vref, target):
    """Box coefficient and the largest distance from target over a sweep.

    error_mv is the distance, signed_error_mv the same point with its sign.
    """
    if len(temperatures) < 3:
        raise BenchError("a temperature sweep needs at least three points")
    if min(temperatures) > -40 + 1e-6 or max(temperatures) < 125 - 1e-6:
        raise BenchError("the sweep must reach -40 and 125 C")
    order = sorted(range(len(temperatures)), key=lambda index: temperatures[index])
    conducting([temperatures[index] for index in order], [vref[index] for index in order], "C")
    span = max(temperatures) - min(temperatures)
    box = (max(vref) - min(vref)) / (target * span) * 1e6
    error = max(vref, key=lambda value: abs(value - target)) - target
    return {"box_ppm": box, "error_mv": 1e3 * abs(error), "signed_error_mv": 1e3 * error}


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


def meter_figures(free, loaded, target):
    """The same walk read without and with a meter on VREF, each a table of VREF
    by code. reading_error_mv is the meter's error on V0, the code 0 reading
    that a tester trims from, and worst_reading_error_mv the largest over every
    code; code_shift is how far the trimmed code moves."""
    free_trim = trim_figures(free, target)
    loaded_trim = trim_figures(loaded, target)
    errors = [abs(loaded[code] - free[code]) for code in CODES]
    return {
        "reading_error_mv": 1e3 * abs(loaded[0] - free[0]),
        "worst_reading_error_mv": 1e3 * max(errors),
        "code_shift": abs(loaded_trim["code"] - free_trim["code"]),
        "free_v0_mv": 1e3 * free[0],
        "loaded_v0_mv": 1e3 * loaded[0],
    }


def run_meter(folder):
    target = 1e-3 * read_value(os.path.join(folder, "target.txt"))
    walk = read_table(os.path.join(folder, "walk.txt"), 2)
    if len(walk) != 1:
        raise BenchError("walk.txt: expected one line of settling time and slot")
    tables = []
    for name in ("meter_free.txt", "meter_loaded.txt"):
        rows = read_table(os.path.join(folder, name), 2)
        tables.append(walk_table([row[0] for row in rows], [row[1] for row in rows], *walk[0]))
    return meter_figures(tables[0], tables[1], target)


def run_tc(folder):
    """The tc deck reads every code from one operating point at 27 C and
    3.3 V, writing code and VREF in mV, then sweeps temperature at the
    trimmed code from 25 C up to 125 C and down to -40 C.
    """
    target = 1e-3 * read_value(os.path.join(folder, "target.txt"))
    table = {}
    for code, vref_mv in read_table(os.path.join(folder, "trim_table.txt"), 2):
        if code != round(code) or round(code) in table:
            raise BenchError(f"trim_table.txt: bad or repeated code {code}")
        table[int(round(code))] = 1e-3 * vref_mv
    chosen = trim_figures(table, target)["code"]
    trimmed = read_value(os.path.join(folder, "trim_code.txt"))
    # The table carries six digits, so two codes equally far from target (to
    # 10 uV) may be told apart only in the deck, which then keeps its own.
    if trimmed != chosen:
        if trimmed not in table or abs(abs(table[trimmed] - target) - abs(table[chosen] - target)) > 2e-5:
            raise BenchError(f"the deck trimmed to code {trimmed:g}, the table says {chosen}")
        chosen = int(trimmed)
    # two sweeps from the 25 C solution, one to each end
    hot = read_table(os.path.join(folder, "tc_hot.txt"), 2)
    cold = read_table(os.path.join(folder, "tc_cold.txt"), 2)
    for name, rows, end in (("tc_hot.txt", hot, 125), ("tc_cold.txt", cold, -40)):
        if abs(rows[0][0] - 25) > 1e-6 or abs(rows[-1][0] - end) > 1e-6:
            raise BenchError(f"{name}: the sweep must run from 25 to {end} C")
    start = read_value(os.path.join(folder, "tc_start.txt"))
    for name, rows in (("tc_hot.txt", hot), ("tc_cold.txt", cold)):
        if abs(rows[0][1] - start) > 0.5e-3:
            raise BenchError(f"{name}: the first point reads {rows[0][1]:.5f} V, the operating point "
                             f"at 25 C {start:.5f} V")
    rows = cold[::-1] + hot[1:]
    result = box_figures([row[0] for row in rows], [row[1] for row in rows], target)
    result["code"] = chosen
    return result


def line_delta(supplies, vref):
    """Largest VREF change over a supply sweep that covers 2.3 to 3.6 V."""
    if min(supplies) > 2.3 + 1e-6 or max(supplies) < 3.6 - 1e-6:
        raise BenchError("the supply sweep must reach 2.3 and 3.6 V")
    conducting(supplies, vref, "V")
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
KEPT_BLOCKS = ("mirror", "amp", "startup", "bias", "core", "trim")
# the trim rail, inside ninvref_trim
VDDT = "v(xdut.xtrim.vddt)"
VOLTAGES = ("vgs", "vds", "vgd", "vgb")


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


def hv_devices(text, paths=False):
    """Every kit HV MOS of the netlist as (block, drain, gate, source, body), with
    nets named as ngspice names them (xdut.xamp.ncc). The block is the first
    instance below the top level's instance (xdut.xamp gives amp). With paths,
    each tuple ends with the device's instance path (xdut.xtrim.xshift0.xmp1).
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
                device = (path[1].lstrip("x"), *resolved)
                devices.append(device + (".".join(path),) if paths else device)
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
    """Largest |VGS|, |VDS|, |VGD| and |VGB| of each block over the record,
    as a dictionary by block and then by voltage."""
    length = len(vectors.get("time", []))

    def voltage(net):
        if net in ("0", "gnd"):
            return [0.0] * length
        try:
            return vectors[f"v({net})"]
        except KeyError:
            raise BenchError(f"net {net} is not in the record")

    def largest(first, second):
        return max(abs(a - b) for a, b in zip(first, second))

    worst = {}
    for block, drain, gate, source, body, *_ in devices:
        d, g, s, b = voltage(drain), voltage(gate), voltage(source), voltage(body)
        found = {"vgs": largest(g, s), "vds": largest(d, s), "vgd": largest(g, d), "vgb": largest(g, b)}
        old = worst.setdefault(block, dict.fromkeys(VOLTAGES, 0.0))
        for kind in VOLTAGES:
            old[kind] = max(old[kind], found[kind])
    return worst


def run_stress(folder, kept_blocks=KEPT_BLOCKS, rail=VDDT):
    text = ""
    for name in ("run.sp", "cells.spice"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise BenchError(f"{path}: missing")
        with open(path) as handle:
            text += handle.read() + "\n"
    vectors = read_raw(os.path.join(folder, "stress.raw"))
    worst = device_stress(hv_devices(text), vectors)
    figures = {f"max_{kind}_v": max(block[kind] for block in worst.values()) for kind in VOLTAGES}
    if rail not in vectors:
        raise BenchError(f"{rail} is not in the record")
    figures["max_vddt_v"] = max(vectors[rail])
    # every block is kept within the kit's 3.3 V rating at VDD = 3.6 V
    kept = [block for block in kept_blocks if block in worst]
    if len(kept) != len(kept_blocks):
        raise BenchError(f"the record lacks the blocks {sorted(set(kept_blocks) - set(kept))}")
    figures["max_kept_v"] = max(max(worst[block].values()) for block in kept)
    for block in sorted(worst):
        for kind in VOLTAGES:
            figures[f"max_{kind}_{block}_v"] = worst[block][kind]
    return figures


# power-up sequences: VDD's level and the delay after it from which VREF is judged,
# and how long VREF must stay settled before the record ends
SEQUENCE_LEVEL = 2.3
SEQUENCE_DELAY = 50e-6
SEQUENCE_TOLERANCE = 0.01
SEQUENCE_HOLD = 20e-6
# lowest VDDT at which a crossing of OK is counted
SEQUENCE_RAIL = 1.0
# sequence 5 drops VDDD with VDD held, so OK falls and VREF returns to code 0
FALLING_SEQUENCES = (5,)


def crossings(times, values, level, rising, counted=None):
    """Every time at which values cross level in one direction, interpolated
    between points, leaving out those that end on a point where counted is false."""
    found = []
    for index in range(1, len(times)):
        if counted is not None and not counted[index]:
            continue
        before, now = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= now) or (not rising and before >= 0 > now):
            fraction = before / (before - now)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def first_release(times, vref, margin, counted):
    """The rise of OK that releases the code. OK can pulse while the core
    starts, and chatter for a microsecond as the shifters pull VDDT down at
    the release, so the release is the first rise after VREF first conducts,
    or the last rise before that if OK is already high then, or the moment
    the rail comes up if OK has been high since."""
    low, high = VREF_BAND
    on = next((index for index, value in enumerate(vref) if low <= value <= high), None)
    if on is None:
        raise BenchError(f"VREF never reaches {low} to {high} V, not conducting")
    rises = crossings(times, margin, 0.0, True, counted)
    # VREF can conduct before the rail counts; OK is judged from the first point that does
    judged = next((index for index in range(on, len(times)) if counted[index]), None)
    if judged is not None and margin[judged] > 0:
        before = [time for time in rises if time <= times[judged]]
        if before:
            return before[-1]
        # OK high since the rail came up (VDDD present before VDD): the
        # release is where the rail first counts in the stretch that ends there
        first = judged
        while first > 0 and counted[first - 1] and margin[first - 1] > 0:
            first -= 1
        return times[first]
    after = [time for time in rises if time > times[on]]
    if not after:
        raise BenchError("OK never rises through half of VDDT")
    return after[0]


def sequence_figures(times, vdd, vref, ok, vddt, held, target, falling):
    """VREF through one power-up sequence, judged in two parts around the
    release, where OK crosses half of VDDT (rising, or falling when falling
    is set). Before the release VREF holds `held`; after it VREF stays
    between held and target and settles within 1 % of target. A release
    earlier than 50 us after VDD passes 2.3 V is judged from then.
    """
    length = len(times)
    if length < 10:
        raise BenchError(f"the record holds {length} points")
    if any(len(record) != length for record in (vdd, vref, ok, vddt)):
        raise BenchError("the records differ in length")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("time does not increase")
    if vdd[0] >= SEQUENCE_LEVEL:
        raise BenchError(f"VDD starts above {SEQUENCE_LEVEL} V")
    supply = crossings(times, vdd, SEQUENCE_LEVEL, True)
    if not supply:
        raise BenchError(f"VDD never passes {SEQUENCE_LEVEL} V")
    start = supply[0] + SEQUENCE_DELAY

    # OK follows VDDT by leakage while the rail is low, so those crossings do not count
    margin = [good - rail / 2 for good, rail in zip(ok, vddt)]
    counted = [rail >= SEQUENCE_RAIL for rail in vddt]
    if falling:
        # the drop comes after the start, where VREF is judged at the final code
        releases = [time for time in crossings(times, margin, 0.0, False, counted) if time >= start]
        if not releases:
            raise BenchError("OK never falls through half of VDDT")
        release = releases[0]
    else:
        release = first_release(times, vref, margin, counted)

    judged = max(release, start)
    if times[-1] <= judged:
        raise BenchError("the record ends before VREF can be judged")
    hold = [abs(value - held) for time, value in zip(times, vref) if start <= time < release]
    low, high = min(held, target), max(held, target)
    after = [index for index, time in enumerate(times) if time >= judged]
    outside = max(max(low - vref[index], vref[index] - high, 0.0) for index in after)

    band = SEQUENCE_TOLERANCE * abs(target)
    away = [index for index in after if abs(vref[index] - target) > band]
    if away and away[-1] == length - 1:
        raise BenchError(f"the record ends at {vref[-1]:.6g} V, outside {SEQUENCE_TOLERANCE:.0%} of {target:.6g} V")
    settled = times[away[-1] + 1] if away else judged
    if times[-1] - settled < SEQUENCE_HOLD:
        raise BenchError("the record ends before VREF has held its band long enough")
    return {
        "hold_pct": 100 * max(hold, default=0.0) / abs(held),
        "band_pct": 100 * outside / abs(target),
        "settle_us": 1e6 * (settled - judged),
        "release_us": 1e6 * release,
    }


def run_sequence(folder):
    """The sequence deck writes the sequence, the code and VREF at code 0 and
    at the row's code from operating points, then the transient record."""
    rows = read_table(os.path.join(folder, "sequence_dc.txt"), 4)
    if len(rows) != 1:
        raise BenchError("sequence_dc.txt: expected one line")
    sequence, code, vref_code0, vref_final = rows[0]
    if sequence != round(sequence) or not 1 <= sequence <= 5:
        raise BenchError(f"sequence_dc.txt: no sequence {sequence:g}")
    if code != round(code) or round(code) not in CODES:
        raise BenchError(f"sequence_dc.txt: no code {code:g}")
    low, high = VREF_BAND
    for name, value in (("code 0", vref_code0), (f"code {code:g}", vref_final)):
        if not low <= value <= high:
            raise BenchError(f"VREF {value:.4f} V at {name} is outside {low} to {high} V, not conducting")
    records = list(zip(*read_table(os.path.join(folder, "sequence_tran.txt"), 6)))
    times, vdd, _, vref, ok, vddt = records
    falling = round(sequence) in FALLING_SEQUENCES
    held, target = (vref_final, vref_code0) if falling else (vref_code0, vref_final)
    return sequence_figures(times, vdd, vref, ok, vddt, held, target, falling)


COMMANDS = {"trim": run_trim, "tc": run_tc, "line": run_line, "settle": run_settle, "stress": run_stress,
            "meter": run_meter, "sequence": run_sequence}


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
