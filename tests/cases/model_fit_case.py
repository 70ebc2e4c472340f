"""Writes the records of the model bench's decks for a circuit that follows the model's equation exactly."""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches", "model"))
import model_fit  # noqa: E402

KNOWN = {
    "vg0_v": 1.00, "vbe0_v": 0.708, "xti": 3.7, "nf": 1.021, "tnf_per_k": 1.55e-4,
    "r2base_over_r3": 4.42, "rstep_over_r3": 0.1035, "line": 1.5e-4, "line_tc_per_k": 8e-7,
    "shifter_on_v": 0.61, "startup_threshold_v": 1.55, "startup_delay_s": 2.2e-6, "startup_tau_s": 1.4e-6,
}
HOT = [25 + 5 * step for step in range(21)]
COLD = [25 - 5 * step for step in range(14)]
SUPPLIES = (2.3, 3.3, 3.6)
SWEEP_CODES = (-16, 0, 15)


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

    add("shifter_on.txt", f"{parameters['shifter_on_v']}\n")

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

    add("whole_corner.txt", row(0.0, final))
    for code in range(-16, 16):
        add("whole_codes.txt", row(0.0, circuit(parameters, 27.0, 3.3, code, swapped)))
    for supply in SUPPLIES:
        for code in SWEEP_CODES:
            add("whole_start.txt", row(1.2, circuit(parameters, 25.0, supply, code, swapped)))
            for name, temperatures in (("whole_hot.txt", HOT), ("whole_cold.txt", COLD)):
                for celsius in temperatures:
                    add(name, row(celsius, circuit(parameters, celsius, supply, code, swapped)))

    for name, text in files.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
