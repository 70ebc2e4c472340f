"""Runs model/ninvref_model.sv in Icarus over a list of points."""
import math
import os
import shutil
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SOURCES = [os.path.join(ROOT, "model", "ninvref_model.sv"),
           os.path.join(ROOT, "benches", "model", "model_points.sv")]

# fitted figure, model parameter, scale into the model's unit
PARAMETERS = [
    ("vg0_v", "VG0", 1.0),
    ("vbe0_v", "VBE0", 1.0),
    ("xti", "XTI", 1.0),
    ("nf", "NF", 1.0),
    ("tnf_per_k", "TNF", 1.0),
    ("r2base_over_r3", "R2BASE_OVER_R3", 1.0),
    ("rstep_over_r3", "RSTEP_OVER_R3", 1.0),
    ("line", "LINE", 1.0),
    ("line_tc_per_k", "LINE_TC", 1.0),
    ("shifter_on_v", "VDDD_ON", 1.0),
    ("startup_threshold_v", "VSTART", 1.0),
    ("startup_delay_s", "DELAY_NS", 1e9),
    ("startup_tau_s", "TAU_NS", 1e9),
]


class ModelError(Exception):
    pass


def write_parameters(folder, parameters, step_ns):
    """model_parameters.svh for model_points: a defparam for every parameter given."""
    lines = ["// written by benches/model/icarus.py for model_points"]
    for figure, name, scale in PARAMETERS:
        if figure in parameters:
            lines.append(f"defparam dut.{name} = {float(parameters[figure]) * scale!r};")
    lines.append(f"defparam dut.STEP_NS = {float(step_ns)!r};")
    with open(os.path.join(folder, "model_parameters.svh"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_points(folder, points):
    """VREF at the end of each (wait_ns, temp, vdd, vddd, code) point, in order.

    model_parameters.svh must already be in folder.
    """
    folder = os.path.abspath(folder)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on PATH")
    if not os.path.isfile(os.path.join(folder, "model_parameters.svh")):
        raise ModelError("model_parameters.svh is missing")
    points_path = os.path.join(folder, "model_points.txt")
    out_path = os.path.join(folder, "model_vref.txt")
    with open(points_path, "w") as handle:
        for wait_ns, temp, vdd, vddd, code in points:
            handle.write(f"{wait_ns:.3f} {temp:.3f} {vdd:.4f} {vddd:.4f} {int(code)}\n")
    if os.path.exists(out_path):
        os.remove(out_path)

    binary = os.path.join(folder, "model_points.vvp")
    with open(os.path.join(folder, "icarus.log"), "w") as log:
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", folder, "-s", "model_points",
                                   "-o", binary, *SOURCES], stdout=log, stderr=subprocess.STDOUT)
        if compiled.returncode != 0:
            raise ModelError(f"iverilog failed, see {log.name}")
        ran = subprocess.run(["vvp", "-n", binary, f"+points={points_path}", f"+out={out_path}"],
                             cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=600)
        if ran.returncode != 0:
            raise ModelError(f"vvp failed, see {log.name}")

    if not os.path.isfile(out_path):
        raise ModelError("the model wrote no output")
    rows = []
    with open(out_path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 6:
                raise ModelError(f"{out_path}:{number}: {len(fields)} fields, expected 6")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ModelError(f"{out_path}:{number}: not a number: {line.strip()}")
    if len(rows) != len(points):
        raise ModelError(f"the model gave {len(rows)} values for {len(points)} points")
    for number, (row, point) in enumerate(zip(rows, points), 1):
        if abs(row[1] - point[1]) > 1e-3 or abs(row[2] - point[2]) > 1e-4 or row[4] != int(point[4]):
            raise ModelError(f"{out_path}:{number}: the model ran another point than was asked")
        if not math.isfinite(row[5]):
            raise ModelError(f"{out_path}:{number}: VREF is not finite")
    return [row[5] for row in rows]
