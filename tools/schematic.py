"""Writes xschem schematics of kit devices, each terminal on a labelled pin."""

# terminal offsets, unrotated
TERMS = {
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "npn": {"C": (20, -30), "B": (-20, 0), "S": (20, 0), "E": (20, 30)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
}
SYMBOL = {
    "pmos": "sg13g2_pr/sg13_hv_pmos.sym",
    "npn": "sg13g2_pr/npn13G2.sym",
    "rppd": "sg13g2_pr/rppd.sym",
}


def attributes(kind, name, size):
    if kind == "pmos":
        return f"name={name} l={size['l']} w={size['w']} ng={size.get('ng', 1)} m=1 model=sg13_hv_pmos spiceprefix=X"
    if kind == "npn":
        return f"name={name} model=npn13G2 spiceprefix=X Nx=1"
    if kind == "rppd":
        return f"name={name} w=2e-6 l={size['l']} model=rppd body=VSS spiceprefix=X b=0 m=1"
    raise ValueError(kind)


class Sheet:
    def __init__(self, note, x, y):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      f"T {{{note}}} {x} {y} 0 0 0.3 0.3 {{}}"]
        self.labels = 0
        self.pins = 0

    def pin(self, kind, net, x, y):
        self.pins += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.pins} lab={net}}}")

    def device(self, kind, name, x, y, nets, size=None, note=None):
        self.lines.append(f"C {{{SYMBOL[kind]}}} {x} {y} 0 0 {{{attributes(kind, name, size or {})}}}")
        for terminal, (dx, dy) in TERMS[kind].items():
            self.labels += 1
            flip = 0 if dx < 0 else 1
            self.lines.append(
                f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{self.labels} lab={nets[terminal]}}}")
        if note:
            self.lines.append(f"T {{{note}}} {x + 60} {y - 80} 0 0 0.2 0.2 {{}}")

    def text(self):
        return "\n".join(self.lines) + "\n"
