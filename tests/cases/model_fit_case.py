"""Writes the records of the model bench's decks for a circuit that follows the model's equation exactly."""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches", "model"))
import model_fit  # noqa: E402

KNOWN = {
    "vg0_v": 1.00, "vbe0_v": 0.708, "xti": 3.7, "nf": 1.021, "tnf_per_k": 1.55e-4,
    "r2base_over_r3": 4.42, "rstep_over_r3": 0.1035, "line": 1.5e-4, "line_tc_per_k": 8e-7,
    "vddd_on_v": 0.6075, "vddd_off_v": 0.5375, "startup_threshold_v": 1.55, "stop_threshold_v": 1.265,
    "startup_delay_s": 2.2e-6, "startup_tau_s": 1.4e-6,
}
HOT = [25 + 5 * step for step in range(21)]
COLD = [25 - 5 * step for step in range(14)]
SUPPLIES = (2.3, 3.3, 3.6)
SWEEP_CODES = (-16, 0, 15)
HELD_SUPPLIES = (2.5, 2.9, 3.45)
HELD_CODES = (-9, -1, 7, 12)
HELD_HOT = [26.5 + 5 * step for step in range(20)]
HELD_COLD = [26.5 - 5 * step for step in range(14)]
# the dip deck's VDD: start-up, then 1.5 V and 0.8 V, each held 10 us
DIP_VDD = [(0, 0), (10e-6, 3.3), (40e-6, 3.3), (40.1e-6, 1.5), (50e-6, 1.5), (51e-6, 3.3), (90e-6, 3.3),
           (90.1e-6, 0.8), (100e-6, 0.8), (101e-6, 3.3), (140e-6, 3.3)]


def row(*values):
    return " ".join(f"{value:.10e}" for value in values) + "\n"


def block_nodes(parameters, celsius):
    """VBE3, VB and the node above Q2 at one temperature."""
    vt = model_fit.thermal_voltage(celsius)
    kelvin = celsius + model_fit.CELSIUS_ZERO
    vbe3 = (parameters["vg0_v"] - (parameters["vg0_v"] - parameters["vbe0_v"]) * kelvin / model_fit.T0
            - (parameters["xti"] - 1) * vt * math.log(kelvin / model_fit.T0))
    drop = parameters["nf"] * (1 + parameters["tnf_per_k"] * (celsius - 27)) * vt * model_fit.LN8
    nq2 = vbe3 - 0.075
    return vbe3, nq2 + drop, nq2


def piecewise(points, time):
    for (start, low), (end, high) in zip(points, points[1:]):
        if time <= end:
            return low + (high - low) * (time - start) / (end - start)
    return points[-1][1]


def dynamics(parameters, times, supply_at, step=10e-9):
    """VREF at code 0 and 27 C at each of times, as the model computes it every
    step from VDD = supply_at(time)."""
    values = []
    level, running, up_since = 0.0, False, 0.0
    decay = 1 - math.exp(-step / parameters["startup_tau_s"])
    moment = 0.0
    for time in times:
        while moment + step <= time + 1e-15:
            moment += step
            vdd = supply_at(moment)
            if not running and vdd >= parameters["startup_threshold_v"]:
                running, up_since = True, moment
            elif running and vdd < parameters["stop_threshold_v"]:
                running = False
            target = level
            if not running:
                target = 0.0
            elif moment - up_since >= parameters["startup_delay_s"]:
                target = model_fit.model_vref(parameters, 27.0, vdd, 0)
            level += (target - level) * decay
        values.append(level)
    return values


def circuit(parameters, celsius, vdd, code, swapped):
    if swapped and code in swapped:
        code = swapped[code]
    return model_fit.model_vref(parameters, celsius, vdd, code)


def write(folder, parameters=KNOWN, swapped=None):
    """Every record that run.py reads. swapped maps a code to the code that the
    circuit gives instead, as a crossed mux would."""
    files = {}

    def add(name, text):
        files[name] = files.get(name, "") + text

    vbe3, vb, nq2 = block_nodes(parameters, 27.0)
    tap16 = model_fit.model_vref(parameters, 27.0, 3.3, 0)
    add("block_corner.txt", row(3.3, vbe3, vb, nq2, tap16))
    taps = [model_fit.model_vref(parameters, 27.0, 3.3, tap - 16) for tap in range(32)]
    add("block_taps.txt", row(3.3, vbe3, vb, nq2, *taps))
    for supply in SUPPLIES:
        start = block_nodes(parameters, 25.0)
        add("block_start.txt", row(supply, *start, model_fit.model_vref(parameters, 25.0, supply, 0)))
        for name, temperatures in (("block_hot.txt", HOT), ("block_cold.txt", COLD)):
            for celsius in temperatures:
                add(name, row(celsius, *block_nodes(parameters, celsius),
                              model_fit.model_vref(parameters, celsius, supply, 0)))

    final = model_fit.model_vref(parameters, 27.0, 3.3, 0)
    add("startup_dc.txt", row(0.0, final))
    for name, ramp in (("startup_fast.txt", 1e-6), ("startup_slow.txt", 10e-6)):
        start_time = ramp * parameters["startup_threshold_v"] / 3.3 + parameters["startup_delay_s"]
        for step in range(int((ramp + 30e-6) / 5e-9) + 1):
            time = step * 5e-9
            vdd = 3.3 * min(time / ramp, 1.0)
            vref = 0.0
            if time > start_time:
                vref = final * (1 - math.exp(-(time - start_time) / parameters["startup_tau_s"]))
            add(name, row(time, vdd, vref))

    # VDD falling, and VDDD rising and falling at code -1
    add("supply_dc.txt", row(3.3, 3.3, 1.2, model_fit.model_vref(parameters, 27.0, 3.3, -1)))
    for step in range(331):
        vdd = round(3.3 - 0.01 * step, 6)
        vref = model_fit.model_vref(parameters, 27.0, vdd, -1)
        add("supply_fall.txt", row(vdd, vref if vdd >= parameters["stop_threshold_v"] else 0.5 * vref))
    coded = model_fit.model_vref(parameters, 27.0, 3.3, -1)
    for step in range(241):
        vddd = round(0.005 * step, 6)
        add("vddd_rise.txt", row(vddd, coded if vddd >= parameters["vddd_on_v"] else final))
    for step in range(241):
        vddd = round(1.2 - 0.005 * step, 6)
        add("vddd_fall.txt", row(vddd, coded if vddd >= parameters["vddd_off_v"] else final))

    # start-up and the two dips
    add("dip_dc.txt", row(0.0, final))
    times = [step * 20e-9 for step in range(7001)]
    for time, vref in zip(times, dynamics(parameters, times, lambda moment: piecewise(DIP_VDD, moment))):
        add("dip.txt", row(time, piecewise(DIP_VDD, time), vref))

    add("whole_corner.txt", row(0.0, final))
    for code in range(-16, 16):
        add("whole_codes.txt", row(0.0, circuit(parameters, 27.0, 3.3, code, swapped)))
    for supply in SUPPLIES:
        for code in SWEEP_CODES:
            add("whole_start.txt", row(1.2, circuit(parameters, 25.0, supply, code, swapped)))
            for name, temperatures in (("whole_hot.txt", HOT), ("whole_cold.txt", COLD)):
                for celsius in temperatures:
                    add(name, row(celsius, circuit(parameters, celsius, supply, code, swapped)))

    for supply in HELD_SUPPLIES:
        for code in HELD_CODES:
            add("heldout_start.txt", row(1.2, supply, circuit(parameters, 26.5, supply, code, swapped)))
            for name, temperatures in (("heldout_hot.txt", HELD_HOT), ("heldout_cold.txt", HELD_COLD)):
                for celsius in temperatures:
                    add(name, row(celsius, circuit(parameters, celsius, supply, code, swapped)))

    for name, text in files.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
