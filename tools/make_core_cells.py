#!/usr/bin/env python3
"""Type out cells/ninvref_core.sch and ninvref_mirror.sch from a size table.

Usage: make_core_cells.py PROJECT_ROOT [key=value ...]
Every device is placed on its own grid slot with a lab_pin on each terminal.
The schematics are generated: change the table or the notes here, then run it again.
"""
import sys

from schematic import Sheet

SIZES = {
    # core
    "runit_l": "9u",
    "step_l": "8.35u",
    "r3_units": 9,
    "r2base_units": 39,
    "r2base_trim_l": "6.5u",    # extra partial unit in R2base, empty for none
    "pair_fingers": 8,
    "pair_w": "30u",
    "pair_l": "5u",
    "pair_ng": "3",
    # mirror
    "mir_w": "10u",
    "mir_l": "5u",
    "mir_branch_units": 5,
    "mir_master_units": 4,
}
NOTE = "typed out by tools/make_core_cells.py from its size table"


class Grid:
    """Hands out slots row by row, 400 wide and 300 high."""

    def __init__(self, columns, top=0):
        self.columns = columns
        self.index = 0
        self.top = top

    def next(self):
        column = self.index % self.columns
        row = self.index // self.columns
        self.index += 1
        return column * 400, self.top + row * 300

    def new_row(self):
        if self.index % self.columns:
            self.index += self.columns - self.index % self.columns


def core(s):
    sheet = Sheet(NOTE, -600, -500)
    ports = [("iopin", "VSS"), ("iopin", "VA"), ("iopin", "VB"), ("iopin", "VTOP"), ("iopin", "TAIL"),
             ("opin", "OUTA"), ("opin", "OUTB")] + [("opin", f"TAP{k}") for k in range(32)]
    for index, (kind, net) in enumerate(ports):
        sheet.pin(kind, net, -600, -400 + 30 * index)
    grid = Grid(8)

    # Q1, two units
    for unit in range(2):
        x, y = grid.next()
        sheet.device("npn", f"Q1_{unit + 1}", x, y, {"C": "VA", "B": "VA", "E": "VSS", "S": "VSS"},
                     note="Q1: 2 units, which halves the dVBE mismatch of a single unit" if unit == 0 else None)
    grid.new_row()

    # Q2, sixteen units
    for unit in range(16):
        x, y = grid.next()
        sheet.device("npn", f"Q2_{unit + 1}", x, y, {"C": "NQ2", "B": "NQ2", "E": "VSS", "S": "VSS"},
                     note="Q2: 16 units, N = 8 against Q1" if unit == 0 else None)
    grid.new_row()

    # Q3
    x, y = grid.next()
    sheet.device("npn", "Q3", x, y, {"C": "NQ3", "B": "NQ3", "E": "VSS", "S": "VSS"},
                 note="Q3: one unit at the full 5 uA branch current")
    grid.new_row()

    unit = {"l": s["runit_l"]}
    # R3 string from VB down to NQ2
    count = s["r3_units"]
    for k in range(count):
        top = "VB" if k == 0 else f"NR3_{k}"
        bottom = "NQ2" if k == count - 1 else f"NR3_{k + 1}"
        x, y = grid.next()
        sheet.device("rppd", f"R3_{k + 1}", x, y, {"P": top, "M": bottom}, unit,
                     note=f"R3: {count} units of 1.2 kOhm, dVBE / 5 uA" if k == 0 else None)
    grid.new_row()

    # R2base from NQ3 up to TAP0
    count = s["r2base_units"]
    chain = [f"NR2_{k}" for k in range(1, count + (1 if s["r2base_trim_l"] else 0))]
    nodes = ["NQ3"] + chain + ["TAP0"]
    for k in range(len(nodes) - 1):
        size = unit if k < count else {"l": s["r2base_trim_l"]}
        x, y = grid.next()
        sheet.device("rppd", f"R2B_{k + 1}", x, y, {"P": nodes[k + 1], "M": nodes[k]}, size,
                     note=f"R2base: {count} units and a {s['r2base_trim_l']} piece put the zero-TC point on TAP16" if k == 0 else None)
    grid.new_row()

    # trim steps, one unit between adjacent taps, one more up to VTOP
    step = {"l": s["step_l"]}
    for k in range(32):
        top = "VTOP" if k == 31 else f"TAP{k + 1}"
        x, y = grid.next()
        sheet.device("rppd", f"RS_{k + 1}", x, y, {"P": top, "M": f"TAP{k}"}, step,
                     note="trim step: 1.11 kOhm, 5.7 mV at 27 C, so under 8 mV at 125 C too" if k == 0 else None)
    grid.new_row()

    # input pair fingers, interleaved A and B for the cross-quad
    pair = {"w": s["pair_w"], "l": s["pair_l"], "ng": s["pair_ng"]}
    for finger in range(s["pair_fingers"]):
        for side, gate, drain in (("A", "VA", "OUTA"), ("B", "VB", "OUTB")):
            x, y = grid.next()
            sheet.device("pmos", f"M{side}_{finger + 1}", x, y, {"S": "TAIL", "G": gate, "D": drain, "B": "TAIL"},
                         pair, note="pair: 8 devices a side of 3 fingers 10 um wide (the model range), 1200 um2, so the offset slope left after trim stays near 7 ppm/C at 3 sigma" if finger == 0 and side == "A" else None)
    return sheet.text()


def mirror(s):
    sheet = Sheet(NOTE, -600, -500)
    for index, (kind, net) in enumerate([("iopin", "VDD"), ("ipin", "VG"), ("opin", "VA"), ("opin", "VB"),
                                         ("opin", "VTOP")]):
        sheet.pin(kind, net, -600, -400 + 30 * index)
    grid = Grid(5)
    size = {"w": s["mir_w"], "l": s["mir_l"]}
    for k in range(s["mir_master_units"]):
        x, y = grid.next()
        sheet.device("pmos", f"MM_{k + 1}", x, y, {"S": "VDD", "G": "VG", "D": "VG", "B": "VDD"}, size,
                     note="master: 4 units, 4 uA of second-stage current" if k == 0 else None)
    grid.new_row()
    for branch in ("VA", "VB", "VTOP"):
        for k in range(s["mir_branch_units"]):
            x, y = grid.next()
            sheet.device("pmos", f"M{branch}_{k + 1}", x, y, {"S": "VDD", "G": "VG", "D": branch, "B": "VDD"}, size,
                         note=f"{branch} branch: 5 units, 250 um2 for matching, W/L 2 for gm on VG" if k == 0 else None)
        grid.new_row()
    return sheet.text()


def main():
    root = sys.argv[1]
    for item in sys.argv[2:]:
        key, value = item.split("=", 1)
        SIZES[key] = type(SIZES[key])(value) if not isinstance(SIZES[key], str) else value
    for name, build in (("ninvref_core", core), ("ninvref_mirror", mirror)):
        with open(f"{root}/cells/{name}.sch", "w") as handle:
            handle.write(build(SIZES))


if __name__ == "__main__":
    main()
