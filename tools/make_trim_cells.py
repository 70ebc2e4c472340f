#!/usr/bin/env python3
"""Type out cells/ninvref_shift.sch and cells/ninvref_mux2.sch.

Usage: make_trim_cells.py PROJECT_ROOT
The schematics are generated: change the sizes or notes here, then run it again.
"""
import sys

from schematic import Sheet

NOTE = "typed out by tools/make_trim_cells.py"


def shifter():
    sheet = Sheet(NOTE, -500, -700)
    for kind, net, x, y in (("iopin", "VDD", -500, -600), ("iopin", "VDDD", -500, -570),
                            ("iopin", "VSS", -500, -540), ("ipin", "IN", -500, -500),
                            ("opin", "OUT", -400, -500), ("opin", "OUTB", -400, -470)):
        sheet.pin(kind, net, x, y)
    devices = [
        ("pmos", "MPI", 0, -300, "0.45u", "1u", dict(G="IN", S="VDDD", B="VDDD", D="INB"),
         "input inverter on VDDD, own well"),
        ("nmos", "MNI", 0, 0, "0.45u", "0.5u", dict(G="IN", D="INB", B="VSS", S="VSS"),
         "half of MPI, for a threshold near VDDD/2"),
        ("pmos", "MP1", 500, -300, "3u", "0.3u", dict(G="LATCH", S="VDD", B="VDD", D="LATCHB"),
         "weak, so MN1 wins at ss, -40 C, VDD 3.6 V, VDDD 1.08 V"),
        ("nmos", "MN1", 500, 0, "0.45u", "2u", dict(G="IN", D="LATCHB", B="VSS", S="VSS"),
         "flips against up to seven MP1 in parallel there"),
        ("pmos", "MP2", 1000, -300, "3u", "0.3u", dict(G="LATCHB", S="VDD", B="VDD", D="LATCH"),
         "matches MP1"),
        ("nmos", "MN2", 1000, 0, "0.45u", "2u", dict(G="INB", D="LATCH", B="VSS", S="VSS"),
         "matches MN1"),
        ("pmos", "MPO1", 1500, -300, "0.45u", "2u", dict(G="LATCHB", S="VDD", B="VDD", D="OUT"),
         "OUT and OUTB each drive up to 16 muxes"),
        ("nmos", "MNO1", 1500, 0, "0.45u", "1u", dict(G="LATCHB", D="OUT", B="VSS", S="VSS"),
         "half of MPO1 for equal edges"),
        ("pmos", "MPO2", 2000, -300, "0.45u", "2u", dict(G="OUT", S="VDD", B="VDD", D="OUTB"),
         "as MPO1"),
        ("nmos", "MNO2", 2000, 0, "0.45u", "1u", dict(G="OUT", D="OUTB", B="VSS", S="VSS"),
         "as MNO1"),
    ]
    for kind, name, x, y, length, width, nets, note in devices:
        sheet.device(kind, name, x, y, nets, {"l": length, "w": width}, note)

    # pull-up without VDDD, four long devices in series
    chain = [("VDD", "PULL1"), ("PULL1", "PULL2"), ("PULL2", "PULL3"), ("PULL3", "LATCHB")]
    for k, (source, drain) in enumerate(chain):
        note = None
        if k == 0:
            note = ("100 um pull-up gated by VDDD. Without VDDD it takes LATCHB high, so OUT is low. "
                    "About 0.1 uA while OUT is high")
        sheet.device("pmos", f"MPW{k + 1}", 500 * k, 400, dict(G="VDDD", S=source, B="VDD", D=drain),
                     {"l": "25u", "w": "0.3u"}, note)
    return sheet.text()


def mux():
    sheet = Sheet(NOTE, -500, -700)
    for kind, net, x, y in (("iopin", "VDD", -400, -500), ("iopin", "VSS", -400, -470),
                            ("ipin", "A", -400, -430), ("ipin", "B", -400, -400),
                            ("ipin", "S", -400, -370), ("ipin", "SB", -400, -340),
                            ("opin", "Y", -300, -430)):
        sheet.pin(kind, net, x, y)
    devices = [
        ("nmos", "MNA", 0, 0, "0.45u", "1u", dict(G="SB", D="A", B="VSS", S="Y"),
         "NMOS carries the low taps"),
        ("pmos", "MPA", 0, -300, "0.45u", "2u", dict(G="S", S="A", B="VDD", D="Y"),
         "twice as wide, for taps near 1.4 V at VDD 2.3 V"),
        ("nmos", "MNB", 500, 0, "0.45u", "1u", dict(G="S", D="B", B="VSS", S="Y"),
         "as MNA"),
        ("pmos", "MPB", 500, -300, "0.45u", "2u", dict(G="SB", S="B", B="VDD", D="Y"),
         "as MPA"),
    ]
    for kind, name, x, y, length, width, nets, note in devices:
        sheet.device(kind, name, x, y, nets, {"l": length, "w": width}, note)
    return sheet.text()


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    for name, build in (("ninvref_shift", shifter), ("ninvref_mux2", mux)):
        with open(f"{sys.argv[1]}/cells/{name}.sch", "w") as handle:
            handle.write(build())


if __name__ == "__main__":
    main()
