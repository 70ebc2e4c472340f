#!/usr/bin/env python3
"""Model bench: fits the ninvref model to block simulations at the corner, then holds it against the whole circuit."""
import json
import math
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import icarus  # noqa: E402
import model_fit  # noqa: E402
from figures import VREF_BAND, BenchError, conducting, read_table  # noqa: E402

SUPPLIES = (2.3, 3.3, 3.6)
SWEEP_CODES = (-16, 0, 15)
HOT = [25 + 5 * step for step in range(21)]
COLD = [25 - 5 * step for step in range(14)]
# held-out points, every one off the grid above
HELD_SUPPLIES = (2.5, 2.9, 3.45)
HELD_CODES = (-9, -1, 7, 12)
HELD_HOT = [26.5 + 5 * step for step in range(20)]
HELD_COLD = [26.5 - 5 * step for step in range(14)]
# the dip deck's record: start-up, then VDD down to 1.5 V and to 0.8 V
DIP_END = 140e-6
# an ngspice line that voids a run
FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no convergence",
                    re.IGNORECASE | re.MULTILINE)


# the VDDD records start and end below the detector's lowest threshold (0.85 V)
VDDD_LOW = 0.81

class ModelBenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelBenchError(f"not set: {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise ModelBenchError(f"{name} names no file: {os.environ[name]}")
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelBenchError(f"{tool} is not on PATH")
    try:
        vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise ModelBenchError("SIGNOFF_VDD, SIGNOFF_VDDD or SIGNOFF_TEMP is not a number")
    return os.environ["SIGNOFF_DIR"], vdd, vddd, temp


def simulate(folder, deck):
    """Run benches/model/DECK in folder with the corner's header and cells."""
    with open(os.path.join(HERE, deck)) as handle:
        text = handle.read()
    text = (text.replace("$SIGNOFF_HEADER", os.environ["SIGNOFF_HEADER"])
                .replace("$SIGNOFF_NETLIST", os.environ["SIGNOFF_NETLIST"])
                .replace("$ROOT", ROOT))
    path = os.path.join(folder, deck)
    with open(path, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, deck[:-3] + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=900)
    with open(log_path) as handle:
        output = handle.read()
    if result.returncode != 0:
        raise ModelBenchError(f"{deck} stopped with code {result.returncode}, see {log_path}")
    failed = FAILED.search(output)
    if failed:
        raise ModelBenchError(f"{deck}: '{failed.group(0).strip()}', see {log_path}")


def table(folder, name, columns, rows=None):
    found = read_table(os.path.join(folder, name), columns)
    if rows is not None and len(found) != rows:
        raise ModelBenchError(f"{name}: {len(found)} rows, expected {rows}")
    return found


def sweep(folder, name, columns, starts, temperatures, column):
    """Split a file of appended temperature sweeps into runs, one for each of
    starts, each checked against its 25 C operating point."""
    rows = table(folder, name, columns, len(temperatures) * len(starts))
    runs = []
    for run, start in enumerate(starts):
        part = rows[run * len(temperatures):(run + 1) * len(temperatures)]
        for row, expected in zip(part, temperatures):
            if abs(row[0] - expected) > 1e-6:
                raise ModelBenchError(f"{name}: run {run} reads {row[0]:g} C where {expected} C was swept")
        if abs(part[0][column] - start) > 0.5e-3:
            raise ModelBenchError(f"{name}: run {run} starts at {part[0][column]:.5f} V, "
                                  f"its 25 C operating point is {start:.5f} V")
        runs.append(part)
    return runs


def join(cold, hot):
    """One sweep from -40 to 125 C out of the two that leave 25 C."""
    return cold[::-1] + hot[1:]


def block_fit(folder):
    """Parameters from the block deck: Q3, the drop over R3, the tap ratios and the supply term."""
    simulate(folder, "block.sp")
    table(folder, "block_corner.txt", 5, 1)
    # op records start with a scale column, the sweeps with the temperature
    starts = [row[4] for row in table(folder, "block_start.txt", 5, len(SUPPLIES))]
    hot = sweep(folder, "block_hot.txt", 5, starts, HOT, 4)
    cold = sweep(folder, "block_cold.txt", 5, starts, COLD, 4)
    runs = [join(cold[run], hot[run]) for run in range(len(SUPPLIES))]
    celsius = [row[0] for row in runs[0]]
    for rows in runs:
        conducting(celsius, [row[4] for row in rows], "C")
    nominal = runs[SUPPLIES.index(3.3)]
    vbe3 = [row[1] for row in nominal]
    r3_drop = [row[2] - row[3] for row in nominal]

    parameters = {}
    fitted, vbe_residual = model_fit.fit_vbe(celsius, vbe3)
    parameters.update(fitted)
    fitted, nf_residual = model_fit.fit_emission(celsius, r3_drop)
    parameters.update(fitted)

    taps = table(folder, "block_taps.txt", 4 + model_fit.TAPS, 1)[0]
    fitted, tap_residual = model_fit.fit_taps(taps[4:], taps[1], taps[2] - taps[3])
    parameters.update(fitted)

    fitted, line_residual = model_fit.fit_line(celsius, SUPPLIES, [[row[4] for row in rows] for rows in runs])
    parameters.update(fitted)

    # the fits' own residuals, for the log
    print(f"model: VBE3 fit within {1e3 * vbe_residual:.3f} mV, nF within {1e6 * nf_residual:.1f} ppm, "
          f"tap ratios within {tap_residual:.2e}, supply slope within {1e6 * line_residual:.1f} uV/V",
          file=sys.stderr)
    return parameters


def supply_fit(folder, vdd, vddd):
    """Stop threshold from VDD falling, and the VDDD-good thresholds from VDDD rising and falling."""
    simulate(folder, "supply.sp")
    _, supply, level, start = table(folder, "supply_dc.txt", 4, 1)[0]
    if abs(supply - vdd) > 1e-6 or abs(level - vddd) > 1e-6:
        raise ModelBenchError(f"supply_dc.txt: the deck ran at {supply:g} and {level:g} V, not the corner's")
    conducting([supply], [start], "V")

    fall = table(folder, "supply_fall.txt", 2)
    if abs(fall[0][0] - vdd) > 1e-6 or abs(fall[0][1] - start) > 0.5e-3 or fall[-1][0] > 0.1:
        raise ModelBenchError("supply_fall.txt: the sweep does not run from the conducting state down to 0 V")
    parameters = model_fit.fit_stop([row[0] for row in fall], [row[1] for row in fall])

    rise = table(folder, "vddd_rise.txt", 2)
    drop = table(folder, "vddd_fall.txt", 2)
    # the falling record opens on VDDD held at its level; its last such point starts the fall
    while len(drop) > 1 and drop[1][0] >= drop[0][0]:
        drop.pop(0)
    if rise[0][0] > VDDD_LOW or abs(rise[-1][0] - vddd) > 1e-6:
        raise ModelBenchError(f"vddd_rise.txt: the sweep does not run from {VDDD_LOW:g} V or less to {vddd:g} V")
    if abs(drop[0][0] - vddd) > 1e-6 or drop[-1][0] > VDDD_LOW:
        raise ModelBenchError(f"vddd_fall.txt: the sweep does not run from {vddd:g} V to {VDDD_LOW:g} V or less")
    # the code switching is a jump, so only the band is checked here
    low, high = VREF_BAND
    for name, rows in (("vddd_rise.txt", rise), ("vddd_fall.txt", drop)):
        if not all(low <= row[1] <= high for row in rows):
            raise ModelBenchError(f"{name}: VREF leaves {low} to {high} V, not conducting")
    parameters.update(model_fit.fit_vddd([row[0] for row in rise], [row[1] for row in rise],
                                         [row[0] for row in drop], [row[1] for row in drop]))
    return parameters


def startup_records(folder, vdd):
    """The DC solution at code 0, and (ramp, times, vdd, vref) of both ramps."""
    simulate(folder, "startup.sp")
    final = table(folder, "startup_dc.txt", 2, 1)[0][1]
    if not 0.9 < final < 1.2:
        raise ModelBenchError(f"the conducting state reads {final:.4f} V")
    runs = []
    for name, ramp in (("startup_fast.txt", 1e-6), ("startup_slow.txt", 10e-6)):
        rows = table(folder, name, 3)
        times = [row[0] for row in rows]
        if abs(rows[-1][1] - vdd) > 1e-6 or times[-1] < ramp + 20e-6:
            raise ModelBenchError(f"{name}: the record does not reach {vdd} V and hold it for 20 us")
        if abs(rows[-1][2] - final) > 1e-3 * final:
            raise ModelBenchError(f"{name}: VREF ends at {rows[-1][2]:.5f} V, its DC solution is {final:.5f} V")
        runs.append((ramp, times, [row[1] for row in rows], [row[2] for row in rows]))
    return final, runs


def ramp_fit(final, runs, vdd):
    fast, slow = [(ramp, times, vref) for ramp, times, _, vref in runs]
    return model_fit.fit_startup(fast, slow, final, vdd)


def startup_fit(folder, vdd):
    return ramp_fit(*startup_records(folder, vdd), vdd)


def dip_record(folder, vdd):
    """The DC solution at code 0, and times, VDD and VREF through the two dips."""
    simulate(folder, "dip.sp")
    final = table(folder, "dip_dc.txt", 2, 1)[0][1]
    conducting([vdd], [final], "V")
    rows = table(folder, "dip.txt", 3)
    if rows[-1][0] < DIP_END - 1e-9 or abs(rows[-1][1] - vdd) > 1e-6:
        raise ModelBenchError(f"dip.txt: the record does not run to {1e6 * DIP_END:g} us at {vdd} V")
    if min(row[1] for row in rows) > 0.81:
        raise ModelBenchError("dip.txt: VDD never dips to 0.8 V")
    if abs(rows[-1][2] - final) > 1e-3 * final:
        raise ModelBenchError(f"dip.txt: VREF ends at {rows[-1][2]:.5f} V, its DC solution is {final:.5f} V")
    return final, [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]


def whole_circuit(folder):
    """(temp, vdd, code, VREF) of the whole circuit at every point of the row."""
    simulate(folder, "whole.sp")
    table(folder, "whole_corner.txt", 2, 1)
    points = []
    codes = table(folder, "whole_codes.txt", 2, 32)
    for code, row in zip(range(-16, 16), codes):
        points.append((27.0, 3.3, code, row[1]))
    low, high = VREF_BAND
    for code, row in zip(range(-16, 16), codes):
        if not low <= row[1] <= high:
            raise ModelBenchError(f"VREF {row[1]:.4f} V at code {code} is outside {low} to {high} V, not conducting")

    runs = len(SUPPLIES) * len(SWEEP_CODES)
    starts = [row[1] for row in table(folder, "whole_start.txt", 2, runs)]
    hot = sweep(folder, "whole_hot.txt", 2, starts, HOT, 1)
    cold = sweep(folder, "whole_cold.txt", 2, starts, COLD, 1)
    for run in range(runs):
        supply = SUPPLIES[run // len(SWEEP_CODES)]
        code = SWEEP_CODES[run % len(SWEEP_CODES)]
        rows = join(cold[run], hot[run])
        conducting([row[0] for row in rows], [row[1] for row in rows], "C")
        points += [(row[0], supply, code, row[1]) for row in rows]
    return points


def heldout(folder):
    """(temp, vdd, code, VREF) of the whole circuit at the held-out points."""
    simulate(folder, "heldout.sp")
    runs = len(HELD_SUPPLIES) * len(HELD_CODES)
    start = table(folder, "heldout_start.txt", 3, runs)
    for run, row in enumerate(start):
        if abs(row[1] - HELD_SUPPLIES[run // len(HELD_CODES)]) > 1e-6:
            raise ModelBenchError(f"heldout_start.txt: run {run} is at {row[1]:g} V")
    starts = [row[2] for row in start]
    hot = sweep(folder, "heldout_hot.txt", 2, starts, HELD_HOT, 1)
    cold = sweep(folder, "heldout_cold.txt", 2, starts, HELD_COLD, 1)
    points = []
    for run in range(runs):
        supply = HELD_SUPPLIES[run // len(HELD_CODES)]
        code = HELD_CODES[run % len(HELD_CODES)]
        rows = join(cold[run], hot[run])
        conducting([row[0] for row in rows], [row[1] for row in rows], "C")
        points += [(row[0], supply, code, row[1]) for row in rows]
    return points


def model_points(folder, parameters, circuit, vddd, fit_folder):
    """The model at the circuit's points, after a power-up at 3.3 V. Parameters
    left out of parameters come from the parameter file in fit_folder."""
    tau_ns = 1e9 * parameters["startup_tau_s"]
    # The model's first-order step is exact for a held target, so a coarse step
    # over 40 time constants settles each point to far below a microvolt.
    icarus.write_parameters(folder, parameters, step_ns=tau_ns / 4)
    power_up = 1e9 * parameters["startup_delay_s"] + 60 * tau_ns
    points = [(power_up, 27.0, 3.3, vddd, 0)]
    points += [(40 * tau_ns, temp, vdd, vddd, code) for temp, vdd, code, _ in circuit]
    values = icarus.run_points(folder, points, fit_folder)
    return values[1:]


def model_trace(folder, times, supply, core, temp, fit_folder):
    """The model with the parameter file in fit_folder, at code 0, driven by a
    record's VDD and VDDD (each interval at its mean) and read at the record's
    times."""
    icarus.write_parameters(folder, {}, step_ns=10.0)
    points = []
    for index in range(1, len(times)):
        level = 0.5 * (supply[index - 1] + supply[index])
        core_level = 0.5 * (core[index - 1] + core[index])
        points.append((1e9 * (times[index] - times[index - 1]), temp, level, core_level, 0))
    return [0.0] + icarus.run_points(folder, points, fit_folder)


def compared(circuit, model):
    return [(temp, supply, code, vref, value) for (temp, supply, code, vref), value in zip(circuit, model)]


def write_compare(path, points):
    with open(path, "w") as handle:
        handle.write("temp_c,vdd_v,code,circuit_v,model_v,error_mv\n")
        for temp, supply, code, vref, value in points:
            handle.write(f"{temp:g},{supply:g},{code},{vref:.7f},{value:.7f},{1e3 * (value - vref):.4f}\n")


def source_line():
    """Where the parameters came from: the bench's command and the tree's commit."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        commit = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, timeout=30).stdout.strip()
        changed = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, timeout=30).stdout.strip()
    except (OSError, subprocess.TimeoutExpired):
        commit, changed = "", ""
    tree = f"commit {commit}" + (" with local changes" if changed else "") if commit else "a tree outside git"
    return f"Fitted by signoff sim signoff/ninvref.toml model --corner {corner} on {tree}."


def figure(name, value):
    if not math.isfinite(value):
        raise ModelBenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main():
    folder, vdd, vddd, temp = environment()
    parameters = block_fit(folder)
    final, ramps = startup_records(folder, vdd)
    parameters.update(ramp_fit(final, ramps, vdd))
    parameters.update(supply_fit(folder, vdd, vddd))

    # the parameter file that make model-params commits
    generated = os.path.join(folder, "generated")
    os.makedirs(generated, exist_ok=True)
    with open(os.path.join(generated, icarus.FIT_NAME), "w") as handle:
        handle.write(icarus.parameter_file(parameters, source_line()))
    with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER", ""), "vddd": vddd,
                   "vref_target": os.environ.get("SIGNOFF_VREF_TARGET", ""),
                   "parameters": {name: float(value) for name, value in parameters.items()}}, handle, indent=1)

    # the fresh fit at the row's points, and at the held-out ones
    circuit = whole_circuit(folder)
    held = heldout(folder)
    fit_folder = os.path.dirname(icarus.COMMITTED)
    fitted = compared(circuit, model_points(folder, parameters, circuit, vddd, fit_folder))
    error, worst = model_fit.worst_error(fitted)
    held_error, _ = model_fit.worst_error(compared(held, model_points(folder, parameters, held, vddd, fit_folder)))
    write_compare(os.path.join(folder, "model_compare.csv"), fitted)

    # the committed parameter file at both sets of points, and through the ramps and dips
    committed = icarus.committed_figures(icarus.COMMITTED)
    points = circuit + held
    shipped = compared(points, model_points(folder, {"startup_tau_s": committed["startup_tau_s"],
                                                      "startup_delay_s": committed["startup_delay_s"]},
                                            points, vddd, fit_folder))
    shipped_error, shipped_worst = model_fit.worst_error(shipped)
    write_compare(os.path.join(folder, "model_shipped.csv"), shipped)
    ramp_disagree = 0.0
    for _, times, supply, vref in ramps:
        # VDDD ramps alongside VDD in the startup deck
        model = model_trace(folder, times, supply, [vddd * level / vdd for level in supply], temp, fit_folder)
        ramp_disagree = max(ramp_disagree, model_fit.band_disagreement(times, vref, model, final)[0])
    final, times, supply, vref = dip_record(folder, vdd)
    model = model_trace(folder, times, supply, [vddd] * len(times), temp, fit_folder)
    dip_disagree, dip_at = model_fit.band_disagreement(times, vref, model, final)
    with open(os.path.join(folder, "model_dip.csv"), "w") as handle:
        handle.write("time_us,vdd_v,circuit_v,model_v\n")
        for moment, level, value, modelled in zip(times, supply, vref, model):
            handle.write(f"{1e6 * moment:.4f},{level:.4f},{value:.6f},{modelled:.6f}\n")

    figure("vg0_v", parameters["vg0_v"])
    figure("vbe0_v", parameters["vbe0_v"])
    figure("xti", parameters["xti"])
    figure("nf", parameters["nf"])
    figure("tnf_ppm_per_k", 1e6 * parameters["tnf_per_k"])
    figure("r2base_over_r3", parameters["r2base_over_r3"])
    figure("rstep_over_r3", parameters["rstep_over_r3"])
    figure("line_mv_per_v", 1e3 * parameters["line"])
    figure("line_tc_uv_per_v_k", 1e6 * parameters["line_tc_per_k"])
    figure("vddd_on_v", parameters["vddd_on_v"])
    figure("vddd_off_v", parameters["vddd_off_v"])
    figure("startup_threshold_v", parameters["startup_threshold_v"])
    figure("stop_threshold_v", parameters["stop_threshold_v"])
    figure("startup_delay_us", 1e6 * parameters["startup_delay_s"])
    figure("startup_tau_us", 1e6 * parameters["startup_tau_s"])
    figure("error_mv", 1e3 * error)
    figure("worst_temp_c", worst[0])
    figure("worst_vdd_v", worst[1])
    figure("worst_code", worst[2])
    figure("heldout_error_mv", 1e3 * held_error)
    figure("shipped_error_mv", 1e3 * shipped_error)
    figure("shipped_worst_temp_c", shipped_worst[0])
    figure("shipped_worst_vdd_v", shipped_worst[1])
    figure("shipped_worst_code", shipped_worst[2])
    figure("ramp_disagree_us", 1e6 * ramp_disagree)
    figure("dip_disagree_us", 1e6 * dip_disagree)
    figure("dip_disagree_at_us", 1e6 * dip_at)


if __name__ == "__main__":
    try:
        main()
    except (ModelBenchError, BenchError, model_fit.FitError, icarus.ModelError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
