"""Fits of the ninvref model's parameters to block simulations, and the model's equation in Python."""
import math

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
CELSIUS_ZERO = 273.15
T0 = 300.15  # 27 C
LN8 = math.log(8.0)
NOMINAL_VDD = 3.3
TAPS = 32


class FitError(Exception):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (np.asarray(celsius, dtype=float) + CELSIUS_ZERO)


def least_squares(columns, values):
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise FitError("the fit is degenerate")
    return solution, float(np.max(np.abs(matrix @ solution - values)))


def fit_vbe(celsius, vbe):
    """VBE(T) = VG0 - (VG0 - VBE0) T/T0 - (XTI - 1) VT ln(T/T0), linear in VG0, VBE0 and XTI - 1."""
    celsius = np.asarray(celsius, dtype=float)
    vbe = np.asarray(vbe, dtype=float)
    if len(celsius) < 4:
        raise FitError("VBE needs at least four temperatures")
    ratio = (celsius + CELSIUS_ZERO) / T0
    (vg0, vbe0, curvature), residual = least_squares(
        [1.0 - ratio, ratio, -thermal_voltage(celsius) * np.log(ratio)], vbe)
    return {"vg0_v": vg0, "vbe0_v": vbe0, "xti": curvature + 1.0}, residual


def fit_emission(celsius, r3_drop):
    """nF(T) = nF (1 + TNF (T - 27 C)) from the drop over R3 against VT ln 8.

    The drop carries the amplifier's systematic offset too, so the fitted nF
    is the one that sets the branch current.
    """
    celsius = np.asarray(celsius, dtype=float)
    if len(celsius) < 3:
        raise FitError("nF needs at least three temperatures")
    emission = np.asarray(r3_drop, dtype=float) / (thermal_voltage(celsius) * LN8)
    (nf, slope), residual = least_squares([np.ones_like(celsius), celsius - 27.0], emission)
    return {"nf": nf, "tnf_per_k": slope / nf}, residual


def fit_taps(taps, vbe3, r3_drop):
    """Tap ratios R2(k)/R3 = R2base/R3 + k Rstep/R3 from (TAPk - VBE3) over the drop over R3."""
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (TAPS,):
        raise FitError(f"expected {TAPS} taps, got {taps.size}")
    if r3_drop <= 0:
        raise FitError("the drop over R3 is not positive")
    ratios = (taps - vbe3) / r3_drop
    index = np.arange(TAPS, dtype=float)
    (base, step), residual = least_squares([np.ones(TAPS), index], ratios)
    if step <= 0:
        raise FitError("the taps do not rise along the string")
    return {"r2base_over_r3": base, "rstep_over_r3": step}, residual


def fit_line(celsius, supplies, vref):
    """Supply term (LINE + LINE_TC (T - 27 C)) (VDD - 3.3 V).

    vref[s][t] is the output at supplies[s] and celsius[t]. At each temperature a
    straight line through the supplies gives the slope, and a straight line
    through the slopes gives LINE and LINE_TC.
    """
    supplies = np.asarray(supplies, dtype=float)
    celsius = np.asarray(celsius, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if len(supplies) < 2 or np.ptp(supplies) <= 0:
        raise FitError("the supply term needs two supplies or more")
    if vref.shape != (len(supplies), len(celsius)) or len(celsius) < 2:
        raise FitError("the supply term needs every supply at two temperatures or more")
    slopes = []
    for column in vref.T:
        (_, slope), _ = least_squares([np.ones_like(supplies), supplies - NOMINAL_VDD], column)
        slopes.append(slope)
    (line, line_tc), residual = least_squares([np.ones_like(celsius), celsius - 27.0], np.array(slopes))
    return {"line": line, "line_tc_per_k": line_tc}, residual


def settled_after(times, values, final, tolerance):
    """First time from which values stay within tolerance (relative) of final to the end."""
    outside = np.nonzero(np.abs(np.asarray(values) - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return times[0]
    if outside[-1] == len(values) - 1:
        raise FitError(f"the record ends outside {tolerance:.0%} of its final value")
    return times[outside[-1] + 1]


def first_order_start(times, vref, final):
    """Start time t0 and time constant of a first-order approach from 0 V, from the
    times at which VREF comes within 10 % and 1 % of its final value."""
    times = np.asarray(times, dtype=float)
    if np.any(np.diff(times) < 0):
        raise FitError("time does not increase")
    near = settled_after(times, vref, final, 0.10)
    close = settled_after(times, vref, final, 0.01)
    tau = (close - near) / math.log(10.0)
    if tau <= 0:
        raise FitError("the approach has no positive time constant")
    return near - tau * math.log(10.0), tau


def fit_startup(fast, slow, final, supply):
    """Threshold, delay and time constant from two ramps of VDD from 0 to supply.

    fast and slow are (ramp time, times, vref). The model holds VREF at 0 until VDD
    passes the threshold, waits the delay and then approaches its value with the
    time constant. On a ramp of length R the threshold is passed at R Vth/supply,
    so the two start times give the threshold and the delay.
    """
    (ramp_fast, times_fast, vref_fast), (ramp_slow, times_slow, vref_slow) = fast, slow
    if ramp_slow <= ramp_fast:
        raise FitError("the second ramp must be the slower one")
    start_fast, tau_fast = first_order_start(times_fast, vref_fast, final)
    start_slow, tau_slow = first_order_start(times_slow, vref_slow, final)
    threshold = supply * (start_slow - start_fast) / (ramp_slow - ramp_fast)
    delay = start_fast - ramp_fast * threshold / supply
    if not 0 < threshold < supply:
        raise FitError(f"the start-up threshold {threshold:.3f} V lies outside 0 to {supply} V")
    if delay < 0:
        raise FitError(f"the start-up delay {delay * 1e6:.3f} us is negative")
    return {"startup_threshold_v": threshold, "startup_delay_s": delay,
            "startup_tau_s": 0.5 * (tau_fast + tau_slow)}


def crossing(levels, values, reference, tolerance, name):
    """Sweep level at which values, read from the start of the sweep, first
    lie more than tolerance (absolute) from reference, interpolated between
    that point and the one before it where the distance equals tolerance."""
    levels = np.asarray(levels, dtype=float)
    distance = np.abs(np.asarray(values, dtype=float) - reference)
    if len(levels) < 2 or len(levels) != len(distance):
        raise FitError(f"{name}: the sweep needs two points or more, with a value each")
    outside = np.nonzero(distance > tolerance)[0]
    if outside.size == 0:
        raise FitError(f"{name}: the sweep never leaves its band")
    index = outside[0]
    if index == 0:
        raise FitError(f"{name}: the sweep starts outside its band")
    fraction = (tolerance - distance[index - 1]) / (distance[index] - distance[index - 1])
    return levels[index - 1] + fraction * (levels[index] - levels[index - 1])


def fit_stop(supplies, vref, tolerance=0.01):
    """Stop threshold from VDD swept down from a running state: the supply at
    which VREF first leaves tolerance (relative) of its value at the sweep's start."""
    supplies = np.asarray(supplies, dtype=float)
    if np.any(np.diff(supplies) >= 0):
        raise FitError("the stop sweep must fall")
    reference = float(vref[0])
    return {"stop_threshold_v": crossing(supplies, vref, reference, tolerance * abs(reference), "stop sweep")}


def fit_vddd(rise_levels, rise_vref, fall_levels, fall_vref):
    """VDDD-good thresholds from VDDD swept up from 0 V and down again with a
    nonzero code on the pins. VREF starts at code 0 and ends at the code; each
    threshold is where VREF passes half way between the two for the last time
    on the way up and for the first time on the way down."""
    rise_levels = np.asarray(rise_levels, dtype=float)
    fall_levels = np.asarray(fall_levels, dtype=float)
    if np.any(np.diff(rise_levels) <= 0) or np.any(np.diff(fall_levels) >= 0):
        raise FitError("the VDDD sweeps must rise and then fall")
    zero, coded = float(rise_vref[0]), float(rise_vref[-1])
    half = 0.5 * abs(coded - zero)
    if half < 1e-3:
        raise FitError("the code on the pins does not move VREF")
    if abs(float(fall_vref[0]) - coded) > 0.2 * half or abs(float(fall_vref[-1]) - zero) > 0.2 * half:
        raise FitError("the falling sweep does not run from the code back to code 0")
    # the rising threshold read backwards from the top of the rise
    rising = crossing(rise_levels[::-1], np.asarray(rise_vref, dtype=float)[::-1], coded, half, "VDDD rise")
    falling = crossing(fall_levels, fall_vref, coded, half, "VDDD fall")
    if falling > rising:
        raise FitError(f"VDDD releases the code at {falling:.3f} V, above where it takes it ({rising:.3f} V)")
    return {"vddd_on_v": rising, "vddd_off_v": falling}


def band_disagreement(times, circuit, model, reference, tolerance=0.01):
    """Longest stretch of a record over which exactly one of circuit and model
    lies within tolerance (relative) of reference, and the time it starts.
    A stretch runs from its first sample to the first sample after it, or to
    the end of the record."""
    times = np.asarray(times, dtype=float)
    if len(times) < 2 or len(times) != len(circuit) or len(times) != len(model):
        raise FitError("the records differ in length or are too short to compare")
    if np.any(np.diff(times) < 0):
        raise FitError("time does not increase")
    band = tolerance * abs(reference)
    inside_circuit = np.abs(np.asarray(circuit, dtype=float) - reference) <= band
    inside_model = np.abs(np.asarray(model, dtype=float) - reference) <= band
    differ = inside_circuit != inside_model
    longest, start = 0.0, float(times[0])
    index = 0
    while index < len(times):
        if not differ[index]:
            index += 1
            continue
        first = index
        while index < len(times) and differ[index]:
            index += 1
        end = times[index] if index < len(times) else times[-1]
        if end - times[first] > longest:
            longest, start = float(end - times[first]), float(times[first])
    return longest, start


def model_vref(parameters, celsius, vdd, code):
    """The model's settled VREF, as model/ninvref_model.sv computes it (TAP code + 16)."""
    kelvin = celsius + CELSIUS_ZERO
    vt = BOLTZMANN_OVER_Q * kelvin
    vbe3 = (parameters["vg0_v"] - (parameters["vg0_v"] - parameters["vbe0_v"]) * kelvin / T0
            - (parameters["xti"] - 1.0) * vt * math.log(kelvin / T0))
    emission = parameters["nf"] * (1.0 + parameters["tnf_per_k"] * (celsius - 27.0))
    ratio = parameters["r2base_over_r3"] + (code + 16) * parameters["rstep_over_r3"]
    line = parameters["line"] + parameters["line_tc_per_k"] * (celsius - 27.0)
    return vbe3 + ratio * emission * vt * LN8 + line * (vdd - NOMINAL_VDD)


def worst_error(points):
    """Largest |model - circuit| over (temp, vdd, code, circuit, model) points, and its point."""
    if not points:
        raise FitError("no points to compare")
    worst = max(points, key=lambda point: abs(point[4] - point[3]))
    return abs(worst[4] - worst[3]), worst
