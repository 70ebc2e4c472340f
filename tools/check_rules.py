#!/usr/bin/env python3
"""Measure the SG13G2 rules LU.b and the wide-line spacing rules on a GDS, and count
resistor bodies under metal."""
import argparse
import math
import os
import sys

# A Python without klayout would stop with exit code 1, which reads as violations.
try:
    import klayout.db as db
except ImportError as error:
    sys.exit(f"check_rules: {sys.executable} cannot import klayout: {error}")

# SG13G2 Layout Rules, section 2 (Layer Table)
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
    "PolyRes": (128, 0),
}

# Metal over a resistor's body couples into it and, for rppd, heats it
# unevenly, so the count of covered bodies must be 0.
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# LU.b, section 7.2.2 (Additional Rules for Substrate and NWell Ties)
TIE_REACH = 20.0
CIRCLE_POINTS = 256

# rule, layer, line wider than, parallel run above, minimum space (sections 5.16, 5.17, 5.25)
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for level in range(2, 6):
    WIDE_RULES += [(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
                   (f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class CheckError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"{path} has no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise CheckError(f"{path} has no top cell")
        if len(tops) > 1:
            names = " ".join(cell.name for cell in tops)
            raise CheckError(f"{path} has {len(tops)} top cells, name one of: {names}")
        top = tops[0]

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    if all(region.is_empty() for region in regions.values()):
        raise CheckError(f"{top.name} in {path} has no shapes on the checked layers")
    return layout.dbu, regions


def check_ties(regions, dbu):
    not_pwell = (regions["NWell"] + regions["PWell.block"]) - regions["PWell"]
    nplus = regions["Activ"] - regions["pSD"] - regions["nSD.block"] - not_pwell
    pplus = (regions["Activ"] & regions["pSD"]) - not_pwell
    ties = pplus.interacting(regions["Cont"] & regions["Metal1"] & pplus)

    # The circle's points lie on the 20 um radius and its flats fall short by under
    # 2 nm, so N+ that close to the limit is reported rather than passed.
    radius = TIE_REACH / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
                         for step in range(CIRCLE_POINTS)])
    far = nplus - ties.minkowski_sum(circle)

    tie_edges = list(ties.edges().each())
    found = []
    for piece in far.each():
        if not tie_edges:
            center = piece.bbox().center()
            found.append(("LU.b", "Activ", center.x * dbu, center.y * dbu,
                          "N+ Activ with no substrate tie in the layout"))
            continue
        distance, point = max((min(edge.euclidian_distance(point) for edge in tie_edges), point)
                              for point in piece.each_point_hull())
        found.append(("LU.b", "Activ", point.x * dbu, point.y * dbu,
                      f"{distance * dbu:.3f} um from a substrate tie, maximum {TIE_REACH:.3f} um"))
    return found


def check_wide(rule, layer, width, run, space, regions, dbu):
    metal = regions[layer]
    source = metal - regions["IND"] if rule == "TM2.bR" else metal
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half) & metal

    # Two wide lines facing each other, or a notch inside a wide line, are caught
    # by the space check of the wide part only. A separation check of the layer
    # against its own wide part reports nothing there, as the shapes overlap.
    options = (round(space / dbu), False, db.Metrics.Euclidian, None, round(run / dbu) + 1, None)
    pairs = wide.space_check(*options) + wide.separation_check(metal - wide, *options)

    found = []
    for pair in pairs.each():
        center = pair.bbox().center()
        found.append((rule, layer, center.x * dbu, center.y * dbu,
                      f"space {pair.distance() * dbu:.3f} um, minimum {space:.3f} um"))
    return found


def check_bodies(regions, dbu):
    found = []
    for body in regions["PolyRes"].each():
        piece = db.Region(body)
        over = [name for name in METALS if not (regions[name] & piece).is_empty()]
        if over:
            center = body.bbox().center()
            found.append(("Res.metal", "PolyRes", center.x * dbu, center.y * dbu,
                          "body under " + ", ".join(over)))
    return found


def main():
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-line spacing rules, and count resistor bodies under metal.",
        epilog="Exits 0 when clean, 1 on violations and 2 when the layout cannot be checked.")
    parser.add_argument("gds")
    parser.add_argument("topcell", nargs="?")
    arguments = parser.parse_args()

    try:
        dbu, regions = load(arguments.gds, arguments.topcell)
        bodies = check_bodies(regions, dbu)
        found = check_ties(regions, dbu) + bodies
        for rule in WIDE_RULES:
            found += check_wide(*rule, regions, dbu)
    except CheckError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"check_rules: failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    found.sort(key=lambda item: (item[0], round(item[3], 3), round(item[2], 3)))
    for rule, layer, x, y, measured in found:
        print(f"{rule} {layer} at ({x:.3f}, {y:.3f}) {measured}")
    print(f"check_rules: {len(bodies)} resistor bodies under metal")
    print(f"check_rules: {len(found)} violations")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
