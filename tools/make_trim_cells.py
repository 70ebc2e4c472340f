#!/usr/bin/env python3
"""Type out cells/ninvref_shift.sch and cells/ninvref_mux2.sch.

Usage: make_trim_cells.py PROJECT_ROOT
Each device gets a lab_pin on every terminal. The schematics are generated:
change the sizes or notes here, then run it again.
"""
import sys

OFF = {"nmos": {"G": (-20, 0), "D": (20, -30), "B": (20, 0), "S": (20, 30)},
       "pmos": {"G": (-20, 0), "S": (20, -30), "B": (20, 0), "D": (20, 30)}}
P = "pmos"
N = "nmos"
NOTE = "T {typed out by tools/make_trim_cells.py} -500 -700 0 0 0.3 0.3 {}"
counter = [0]


def dev(kind, name, x, y, params, nets, text):
    out = [f"C {{sg13g2_pr/sg13_hv_{kind}.sym}} {x} {y} 0 0 {{name={name} {params} ng=1 m=1 model=sg13_hv_{kind} spiceprefix=X}}"]
    for term in ("G", "D", "B", "S"):
        dx, dy = OFF[kind][term]
        counter[0] += 1
        flip = "0 0" if term == "G" else "0 1"
        out.append(f"C {{lab_pin.sym}} {x+dx} {y+dy} {flip} {{name=l{counter[0]} lab={nets[term]}}}")
    if text:
        out.append(f"T {{{text}}} {x+60} {y-80} 0 0 0.2 0.2 {{}}")
    return "\n".join(out)


def shifter():
    counter[0] = 0
    head = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -570 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -500 -540 0 0 {name=p3 lab=VSS}
C {ipin.sym} -500 -500 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -500 0 0 {name=p5 lab=OUT}
C {opin.sym} -400 -470 0 0 {name=p6 lab=OUTB}"""
    parts = [head]
    parts.append(dev(P, "MPI", 0, -300, "l=0.45u w=1u", dict(G="IN", S="VDDD", B="VDDD", D="INB"),
                     "input inverter on VDDD, own well"))
    parts.append(dev(N, "MNI", 0, 0, "l=0.45u w=0.5u", dict(G="IN", D="INB", B="VSS", S="VSS"), None))
    parts.append(dev(P, "MP1", 500, -300, "l=3u w=0.3u", dict(G="LATCH", S="VDD", B="VDD", D="LATCHB"),
                     "weak, so MN1 wins at ss, -40 C, VDD 3.6 V, VDDD 1.08 V"))
    parts.append(dev(N, "MN1", 500, 0, "l=0.45u w=2u", dict(G="IN", D="LATCHB", B="VSS", S="VSS"),
                     "flips against up to seven MP1 in parallel there"))
    parts.append(dev(P, "MP2", 1000, -300, "l=3u w=0.3u", dict(G="LATCHB", S="VDD", B="VDD", D="LATCH"),
                     "matches MP1"))
    parts.append(dev(N, "MN2", 1000, 0, "l=0.45u w=2u", dict(G="INB", D="LATCH", B="VSS", S="VSS"),
                     "matches MN1"))
    parts.append(dev(P, "MPO1", 1500, -300, "l=0.45u w=2u", dict(G="LATCHB", S="VDD", B="VDD", D="OUT"),
                     "OUT and OUTB each drive up to 16 muxes"))
    parts.append(dev(N, "MNO1", 1500, 0, "l=0.45u w=1u", dict(G="LATCHB", D="OUT", B="VSS", S="VSS"), None))
    parts.append(dev(P, "MPO2", 2000, -300, "l=0.45u w=2u", dict(G="OUT", S="VDD", B="VDD", D="OUTB"), None))
    parts.append(dev(N, "MNO2", 2000, 0, "l=0.45u w=1u", dict(G="OUT", D="OUTB", B="VSS", S="VSS"), None))
    chain = [("VDD", "PULL1"), ("PULL1", "PULL2"), ("PULL2", "PULL3"), ("PULL3", "LATCHB")]
    for k, (source, drain) in enumerate(chain):
        text = None
        if k == 0:
            text = ("100 um pull-up gated by VDDD. Without VDDD it takes LATCHB high, so OUT is low. "
                    "About 0.1 uA while OUT is high")
        parts.append(dev(P, f"MPW{k+1}", 500 * k, 400, "l=25u w=0.3u",
                         dict(G="VDDD", S=source, B="VDD", D=drain), text))
    return "\n".join(parts[:1] + [NOTE] + parts[1:]) + "\n"


def mux():
    counter[0] = 0
    head = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -430 0 0 {name=p3 lab=A}
C {ipin.sym} -400 -400 0 0 {name=p4 lab=B}
C {ipin.sym} -400 -370 0 0 {name=p5 lab=S}
C {ipin.sym} -400 -340 0 0 {name=p6 lab=SB}
C {opin.sym} -300 -430 0 0 {name=p7 lab=Y}"""
    parts = [head]
    parts.append(dev(N, "MNA", 0, 0, "l=0.45u w=1u", dict(G="SB", D="A", B="VSS", S="Y"),
                     "NMOS carries the low taps"))
    parts.append(dev(P, "MPA", 0, -300, "l=0.45u w=2u", dict(G="S", S="A", B="VDD", D="Y"),
                     "twice as wide, for taps near 1.4 V at VDD 2.3 V"))
    parts.append(dev(N, "MNB", 500, 0, "l=0.45u w=1u", dict(G="S", D="B", B="VSS", S="Y"), None))
    parts.append(dev(P, "MPB", 500, -300, "l=0.45u w=2u", dict(G="SB", S="B", B="VDD", D="Y"), None))
    return "\n".join(parts[:1] + [NOTE] + parts[1:]) + "\n"


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    for name, build in (("ninvref_shift", shifter), ("ninvref_mux2", mux)):
        with open(f"{sys.argv[1]}/cells/{name}.sch", "w") as handle:
            handle.write(build())


if __name__ == "__main__":
    main()
