#!/usr/bin/env python3
"""logic bench: the trim register in Icarus, on its RTL and on its gate-level netlist.

Usage: run.py [--model FILE] [FOLDER]

The self-checking testbench drives the register and the real-number model
(model/ninvref_model.sv unless --model names another) with its committed
parameter file, the reset test the register alone. FOLDER defaults to $SIGNOFF_DIR, else build/logic. Prints
failures and unknown_outputs, each summed over both views, and exits
non-zero, printing no figure, when a tool or file is missing, a simulation
stops, or its output lacks or garbles a line that a figure needs.
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
HERE = os.path.join(ROOT, "benches", "logic")
RTL = os.path.join(ROOT, "rtl", "ninvref_trimreg.sv")
MODEL_FIT = os.path.join(ROOT, "model", "ninvref_model_fit.svh")
STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
KIT_VERILOG = [os.path.join(STDCELL, "sg13g2_stdcell.v"), os.path.join(STDCELL, "sg13g2_udp.v")]
# The testbench makes about 650 checks when it runs to its end; one that stops early makes fewer.
LEAST_CHECKS = 600
# the reset test watches TRIM from just after reset is asserted to its end
RESET_WATCH_NS = 134
SECONDS = 300
# Icarus 12 leaves the delayed signals of the kit's timing checks undriven, so every
# flip-flop of the gate-level netlist stays unknown; 13 makes them copies.
ICARUS_LEAST = 13


class BenchError(Exception):
    pass


def counts(text, names, marker):
    """Integer values printed once each as 'name = N', in output that ends with marker."""
    if not re.search(rf"(?m)^{re.escape(marker)}$", text):
        raise BenchError(f"the simulation never printed '{marker}'")
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} = (\S*)$", text)
        if len(values) != 1:
            raise BenchError(f"'{name} = N' printed {len(values)} times, expected once")
        if not re.fullmatch(r"\d+", values[0]):
            raise BenchError(f"{name} = {values[0]} is not a count")
        found[name] = int(values[0])
    return found


def bench_figures(text):
    found = counts(text, ("checks", "failures"), "trimreg_tb done")
    if found["checks"] < LEAST_CHECKS:
        raise BenchError(f"the testbench made {found['checks']} checks, at least {LEAST_CHECKS} expected")
    if found["failures"] > found["checks"]:
        raise BenchError("more failures than checks")
    return found


def reset_figures(text):
    found = counts(text, ("watched_ns", "changes", "unknown_outputs"), "trimreg_reset_tb done")
    if found["watched_ns"] != RESET_WATCH_NS:
        raise BenchError(f"the reset test watched TRIM for {found['watched_ns']} ns, expected {RESET_WATCH_NS}")
    if found["unknown_outputs"] > 5 * (found["changes"] + 1):
        raise BenchError("more unknown bits than the watched values hold")
    return found


def run(command, log):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {SECONDS} s")
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} stopped with exit code {done.returncode}, see {log}")
    return done.stdout


def simulate(folder, name, sources, extra=(), plusargs=()):
    image = os.path.join(folder, f"{name}.vvp")
    run(["iverilog", "-g2012", *extra, "-o", image, *sources], os.path.join(folder, f"{name}.compile.log"))
    return run(["vvp", "-n", image, *plusargs], os.path.join(folder, f"{name}.log"))


def main(argv):
    arguments = argv[1:]
    model = os.path.join(ROOT, "model", "ninvref_model.sv")
    if arguments[:1] == ["--model"] and len(arguments) >= 2:
        model = os.path.abspath(arguments[1])
        arguments = arguments[2:]
    if len(arguments) > 1 or arguments and arguments[0].startswith("-"):
        print(__doc__, file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp", "yosys"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        version = re.search(r"version (\d+)\.", run(["iverilog", "-V"], os.path.join(folder, "iverilog.log")))
        if not version or int(version[1]) < ICARUS_LEAST:
            raise BenchError(f"Icarus {version[1] if version else '(unknown)'} is too old, {ICARUS_LEAST} or later is needed")
        for path in (RTL, model, MODEL_FIT, *KIT_VERILOG):
            if not os.path.isfile(path):
                raise BenchError(f"{path}: missing")
        gates = os.path.join(folder, "ninvref_trimreg_gates.v")
        run([sys.executable, os.path.join(ROOT, "tools", "synth_trimreg.py"), "verilog", gates],
            os.path.join(folder, "synth.log"))

        # the kit's cell models carry specify blocks that Icarus can't time, so they are left out
        views = {"rtl": ([RTL], ()), "gates": ([gates, *KIT_VERILOG], ("-gno-specify",))}
        figures = {}
        for view, (sources, extra) in views.items():
            includes = ("-I", os.path.dirname(model), "-I", os.path.dirname(MODEL_FIT))
            text = simulate(folder, f"bench_{view}", [os.path.join(HERE, "trimreg_tb.sv"), *sources, model],
                            (*extra, *includes))
            figures[f"failures_{view}"] = bench_figures(text)["failures"]
            text = simulate(folder, f"reset_{view}", [os.path.join(HERE, "trimreg_reset_tb.sv"), *sources], extra)
            figures[f"unknown_outputs_{view}"] = reset_figures(text)["unknown_outputs"]
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {figures['failures_rtl'] + figures['failures_gates']}")
    print(f"unknown_outputs = {figures['unknown_outputs_rtl'] + figures['unknown_outputs_gates']}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
