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
