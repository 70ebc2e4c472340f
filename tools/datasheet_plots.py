#!/usr/bin/env python3
"""Draw the datasheet's curves from the records that one signoff run leaves.

usage: datasheet_plots.py SPEC_FOLDER OUT_FOLDER RUN_LABEL

SPEC_FOLDER is the run's spec folder (build/signoff/ninvref/spec after
`signoff run signoff/ninvref.toml`). Every curve must be there: a missing
record stops the script, so a plot never shows a partial run.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow", "fast")
STYLE = {"tt": "-", "slow": "--", "fast": ":"}


def columns(path):
    if not os.path.isfile(path):
        sys.exit(f"datasheet_plots: no record {path}")
    rows = []
    with open(path) as handle:
        for line in handle:
            if line.strip():
                rows.append([float(value) for value in line.split()])
    if len(rows) < 2:
        sys.exit(f"datasheet_plots: {path} holds fewer than two points")
    return list(zip(*rows))


def figure(label, height=2.6):
    fig, axis = plt.subplots(figsize=(5.0, height), dpi=100)
    fig.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="grey")
    return fig, axis


def save(fig, out, name):
    fig.tight_layout()
    fig.savefig(os.path.join(out, name))
    plt.close(fig)


def temperature(spec, out, label):
    fig, axis = figure(label)
    for corner in CORNERS:
        for vdd in ("2.3", "3.6"):
            folder = os.path.join(spec, "tc", f"{corner}_vdd_{vdd}")
            cold = columns(os.path.join(folder, "tc_cold.txt"))
            hot = columns(os.path.join(folder, "tc_hot.txt"))
            temps = list(reversed(cold[0])) + list(hot[0][1:])
            volts = list(reversed(cold[1])) + list(hot[1][1:])
            axis.plot(temps, [v * 1e3 for v in volts], STYLE[corner], label=f"{corner}, {vdd} V")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF after trim (mV)")
    axis.legend(fontsize=6, ncol=3)
    axis.grid(alpha=0.3)
    save(fig, out, "vref_temperature.png")


def supply(spec, out, label):
    fig, axis = figure(label)
    for corner in CORNERS:
        for temp in ("-40", "125"):
            sweep = columns(os.path.join(spec, "line", f"{corner}_temp_{temp}", "line_sweep.txt"))
            axis.plot(sweep[0], [v * 1e3 for v in sweep[1]], STYLE[corner], label=f"{corner}, {temp} C")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("VREF at code 0 (mV)")
    axis.legend(fontsize=6, ncol=3)
    axis.grid(alpha=0.3)
    save(fig, out, "vref_supply.png")


def code(spec, out, label):
    fig, axis = figure(label)
    for corner in CORNERS:
        table = columns(os.path.join(spec, "tc", f"{corner}_vdd_3.6", "trim_table.txt"))
        axis.plot(table[0], table[1], STYLE[corner], marker=".", label=corner)
    axis.set_xlabel("trim code")
    axis.set_ylabel("VREF at 27 C, 3.3 V (mV)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(fig, out, "vref_code.png")


def rejection(spec, out, label):
    fig, axis = figure(label)
    for corner in CORNERS:
        curve = columns(os.path.join(spec, "psrr", corner, "psrr_curve.txt"))
        axis.semilogx(curve[0], curve[1], STYLE[corner], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    save(fig, out, "psrr.png")


def loop(spec, out, label):
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(5.0, 3.6), dpi=100, sharex=True)
    fig.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="grey")
    for corner in CORNERS:
        curve = columns(os.path.join(spec, "loop", corner, "loop_gain.txt"))
        gain.semilogx(curve[0], curve[1], STYLE[corner], label=corner)
        phase.semilogx(curve[0], curve[2], STYLE[corner], label=corner)
    gain.set_ylabel("loop gain (dB)")
    gain.set_ylim(-40, 60)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7)
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
    save(fig, out, "loop.png")


def startup(spec, out, label):
    fig, axes = plt.subplots(1, 2, figsize=(5.0, 2.6), dpi=100)
    fig.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="grey")
    for axis, ramp, scale, unit in ((axes[0], "10u", 1e6, "us"), (axes[1], "1m", 1e3, "ms")):
        for vdd in ("2.3", "3.6"):
            record = columns(os.path.join(spec, "startup", f"tt_tramp_{ramp}_vdd_{vdd}", "startup_tran.txt"))
            times = [t * scale for t in record[0]]
            axis.plot(times, record[2], label=f"VREF, {vdd} V")
            axis.plot(times, record[1], color="grey", linewidth=0.6)
        axis.set_xlabel(f"time ({unit})")
        axis.set_title(f"{ramp.replace('u', ' us').replace('m', ' ms')} ramp, tt", fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=6)
    save(fig, out, "startup.png")


def noise(spec, out, label):
    fig, axis = figure(label)
    spectrum = columns(os.path.join(spec, "noise", "tt", "noise_spectrum.txt"))
    axis.loglog(spectrum[0], [v * 1e9 for v in spectrum[1]])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VREF noise (nV/rtHz)")
    axis.grid(alpha=0.3, which="both")
    save(fig, out, "noise.png")


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    spec, out, label = sys.argv[1:]
    os.makedirs(out, exist_ok=True)
    for draw in (temperature, supply, code, rejection, loop, startup, noise):
        draw(spec, out, label)


if __name__ == "__main__":
    main()
