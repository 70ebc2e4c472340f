#!/usr/bin/env python3
"""List the HV MOS devices above the kit's 3.3 V rating in stress runs, as an RST table.

usage: stress_table.py RUN_FOLDER...   (stress bench run folders, VDD = 3.6 V)
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import figures  # noqa: E402

RATING_V = 3.3
VOLTAGES = ("vgs", "vds", "vgd", "vgb")


def device_voltages(folder):
    text = ""
    for name in ("run.sp", "cells.spice"):
        with open(os.path.join(folder, name)) as handle:
            text += handle.read() + "\n"
    vectors = figures.read_raw(os.path.join(folder, "stress.raw"))
    length = len(vectors["time"])

    def voltage(net):
        return [0.0] * length if net in ("0", "gnd") else vectors[f"v({net})"]

    found = {}
    for _, drain, gate, source, body, path in figures.hv_devices(text, paths=True):
        d, g, s, b = voltage(drain), voltage(gate), voltage(source), voltage(body)
        pairs = {"vgs": (g, s), "vds": (d, s), "vgd": (g, d), "vgb": (g, b)}
        found[path] = {kind: max(abs(x - y) for x, y in zip(*pairs[kind])) for kind in VOLTAGES}
    return found


def cell_device(path):
    """xdut.xtrim.xshift3.xmp1 gives (ninvref_shift, MP1)."""
    parts = path.split(".")
    instance = parts[-2]
    for prefix, cell in (("xshift", "ninvref_shift"), ("xmux", "ninvref_mux2")):
        if instance.startswith(prefix):
            return cell, parts[-1].lstrip("x").upper()
    return instance, parts[-1].lstrip("x").upper()


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    worst = {}
    for folder in sys.argv[1:]:
        for path, volts in device_voltages(folder).items():
            if max(volts.values()) <= RATING_V:
                continue
            key = cell_device(path)
            entry = worst.setdefault(key, {"count": set(), **dict.fromkeys(VOLTAGES, 0.0)})
            entry["count"].add(path)
            for kind in VOLTAGES:
                entry[kind] = max(entry[kind], volts[kind])
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - cell\n     - device\n     - instances\n" + "".join(f"     - {kind.upper()} (V)\n" for kind in VOLTAGES), end="")
    for (cell, device), entry in sorted(worst.items()):
        print(f"   * - {cell}\n     - {device}\n     - {len(entry['count'])}")
        for kind in VOLTAGES:
            print(f"     - {entry[kind]:.2f}")


if __name__ == "__main__":
    main()
