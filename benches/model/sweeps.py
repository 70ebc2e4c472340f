#!/usr/bin/env python3
"""Runs the model over every code, temperature and supply with the parameters that the model bench fitted.

Usage: sweeps.py SIGNOFF_OUT SWEEPS_OUT [CORNER ...]

SIGNOFF_OUT is the --out folder of `signoff sim signoff/ninvref.toml model`, whose
run folder at each corner holds model_parameters.json and model_compare.csv.
"""
import csv
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import icarus  # noqa: E402

CODES = list(range(-16, 16))
# every 5 C from -40 to 125 C, and the trim temperature
TEMPERATURES = sorted([-40 + 5 * step for step in range(34)] + [27])
SUPPLIES = [round(2.3 + 0.1 * step, 1) for step in range(14)]
TRIM_TEMP, TRIM_VDD = 27.0, 3.3


class SweepError(Exception):
    pass


def fitted(signoff_out, corner):
    folder = os.path.join(signoff_out, "spec", "model", corner)
    path = os.path.join(folder, "model_parameters.json")
    if not os.path.isfile(path):
        raise SweepError(f"{path}: missing; the model bench did not finish at {corner}")
    with open(path) as handle:
        record = json.load(handle)
    try:
        target = float(record["vref_target"])
        vddd = float(record["vddd"])
        parameters = record["parameters"]
    except (KeyError, TypeError, ValueError):
        raise SweepError(f"{path}: no target, VDDD or parameters")
    missing = [figure for figure, _, _ in icarus.PARAMETERS if figure not in parameters]
    if missing:
        raise SweepError(f"{path}: lacks {', '.join(missing)}")
    return folder, parameters, target, vddd


def agreement(folder):
    """Largest |model - circuit| of the bench's own comparison, and where."""
    path = os.path.join(folder, "model_compare.csv")
    if not os.path.isfile(path):
        raise SweepError(f"{path}: missing")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SweepError(f"{path}: empty")
    worst = max(rows, key=lambda row: abs(float(row["error_mv"])))
    return abs(float(worst["error_mv"])), worst


def grid(folder, parameters, vddd):
    """VREF at every code, temperature and supply, keyed by (temp, vdd, code)."""
    tau_ns = 1e9 * parameters["startup_tau_s"]
    icarus.write_parameters(folder, parameters, step_ns=tau_ns)
    keys = [(temp, vdd, code) for temp in TEMPERATURES for vdd in SUPPLIES for code in CODES]
    power_up = 1e9 * parameters["startup_delay_s"] + 60 * tau_ns
    points = [(power_up, TRIM_TEMP, TRIM_VDD, vddd, 0)]
    points += [(40 * tau_ns, temp, vdd, vddd, code) for temp, vdd, code in keys]
    values = icarus.run_points(folder, points)[1:]
    return dict(zip(keys, values))


def startup(folder, parameters, vddd, ramp, supply):
    """The model's start-up as the startup bench runs it: VDD and VDDD ramp together
    from 0 V over ramp seconds to supply, code -1. Returns the time from VDD crossing
    2.3 V until VREF stays within 1 % of its final value, in seconds.

    The ramp is a staircase of 400 steps, each at the ramp's value at its middle,
    so times carry an error of a quarter of a percent of the ramp.
    """
    os.makedirs(folder, exist_ok=True)
    icarus.write_parameters(folder, parameters, step_ns=10.0)
    steps = 400
    slot = ramp / steps
    points, ends = [], []
    for step in range(steps):
        share = (step + 0.5) / steps
        points.append((1e9 * slot, TRIM_TEMP, supply * share, vddd * share, -1))
        ends.append((step + 1) * slot)
    for step in range(400):
        points.append((100.0, TRIM_TEMP, supply, vddd, -1))
        ends.append(ramp + (step + 1) * 100e-9)
    values = icarus.run_points(folder, points)
    final = values[-1]
    if final <= 0:
        raise SweepError(f"the model never starts on a {ramp * 1e6:g} us ramp to {supply} V")
    outside = [index for index, value in enumerate(values) if abs(value - final) > 0.01 * final]
    if outside and outside[-1] > len(values) - 100:
        raise SweepError(f"the model has not settled 30 us after a {ramp * 1e6:g} us ramp")
    settled = ends[outside[-1] + 1] if outside else 0.0
    return max(0.0, settled - ramp * 2.3 / supply)


def summarise(vref, target):
    """One-point trim at 27 C and 3.3 V, then the box and the distance from target at every supply."""
    trim_vref = {code: vref[(TRIM_TEMP, TRIM_VDD, code)] for code in CODES}
    code = min(CODES, key=lambda each: (abs(trim_vref[each] - target), abs(each)))
    steps = [trim_vref[each + 1] - trim_vref[each] for each in CODES[:-1]]
    boxes = []
    for vdd in SUPPLIES:
        sweep = [vref[(temp, vdd, code)] for temp in TEMPERATURES]
        box = (max(sweep) - min(sweep)) / (target * (TEMPERATURES[-1] - TEMPERATURES[0])) * 1e6
        error = max(abs(value - target) for value in sweep)
        boxes.append((vdd, box, 1e3 * error))
    lines = []
    for temp in TEMPERATURES:
        across = [vref[(temp, vdd, code)] for vdd in SUPPLIES]
        lines.append((temp, 1e3 * (max(across) - min(across))))
    return code, trim_vref, steps, boxes, lines


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    signoff_out, out = argv[1], argv[2]
    corners = argv[3:] or ["tt", "slow", "fast"]
    os.makedirs(out, exist_ok=True)

    tables = {name: [] for name in ("model_grid", "tc_box", "vref_code", "line", "startup", "agreement")}
    for corner in corners:
        folder, parameters, target, vddd = fitted(signoff_out, corner)
        work = os.path.join(out, corner)
        os.makedirs(work, exist_ok=True)
        vref = grid(work, parameters, vddd)
        code, trim_vref, steps, boxes, lines = summarise(vref, target)
        error, worst = agreement(folder)
        settling = []
        for ramp in (10e-6, 1e-3):
            for supply in (2.3, 3.6):
                case = os.path.join(work, f"startup_{ramp * 1e6:g}us_{supply}v")
                settling.append((ramp, supply, startup(case, parameters, vddd, ramp, supply)))

        for (temp, vdd, each), value in sorted(vref.items()):
            tables["model_grid"].append((corner, temp, vdd, each, f"{value:.7f}"))
        for vdd, box, distance in boxes:
            tables["tc_box"].append((corner, vdd, code, f"{box:.2f}", f"{distance:.3f}"))
        for each in CODES:
            tables["vref_code"].append((corner, each, f"{trim_vref[each]:.7f}"))
        for temp, delta in lines:
            tables["line"].append((corner, temp, code, f"{delta:.4f}"))
        for ramp, supply, seconds in settling:
            tables["startup"].append((corner, f"{ramp * 1e6:g}", supply, f"{seconds * 1e6:.3f}"))
        tables["agreement"].append((corner, f"{error:.4f}", worst["temp_c"], worst["vdd_v"], worst["code"]))

        worst_box = max(boxes, key=lambda entry: entry[1])
        worst_distance = max(boxes, key=lambda entry: entry[2])
        print(f"{corner}: trimmed code {code}, box {worst_box[1]:.2f} ppm/C at {worst_box[0]} V, "
              f"{worst_distance[2]:.2f} mV from target at {worst_distance[0]} V, "
              f"steps {1e3 * min(steps):.2f} to {1e3 * max(steps):.2f} mV, "
              f"line at most {max(delta for _, delta in lines):.3f} mV, "
              f"start-up within {1e6 * max(seconds for _, _, seconds in settling):.2f} us, "
              f"model against circuit {error:.3f} mV at {worst['temp_c']} C, {worst['vdd_v']} V, "
              f"code {worst['code']}")

    headers = {
        "model_grid": ("corner", "temp_c", "vdd_v", "code", "vref_v"),
        "tc_box": ("corner", "vdd_v", "code", "box_ppm", "error_mv"),
        "vref_code": ("corner", "code", "vref_v"),
        "line": ("corner", "temp_c", "code", "delta_mv"),
        "startup": ("corner", "ramp_us", "vdd_v", "settle_us"),
        "agreement": ("corner", "error_mv", "temp_c", "vdd_v", "code"),
    }
    for name, rows in tables.items():
        with open(os.path.join(out, f"{name}.csv"), "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(headers[name])
            writer.writerows(rows)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (SweepError, icarus.ModelError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        sys.exit(1)
