"""Draw one rule case for tests/test_check_rules.py: draw_rule_cases.py CASE OUT.gds"""
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "nSD.block": (7, 21), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "IND": (27, 0), "Metal3": (30, 0), "NWell": (31, 0), "PWell.block": (46, 21),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0), "PolyRes": (128, 0),
}

# metal layer over a 2 by 9 um body and how far its edge reaches into the body (negative: short of it)
BODIES = {
    "res_clear": ("Metal3", -0.3),
    "res_touch": ("Metal1", 0.0),
    "res_m4": ("Metal4", 0.5),
}

# layer, wide line width, gap, parallel run, neighbour width, side of the wide line
PAIRS = {
    "m1_0.23": ("Metal1", 0.5, 0.23, 2.0, 0.2, "left"),
    "m1_0.21": ("Metal1", 0.5, 0.21, 2.0, 0.2, "left"),
    "m1_0.21_right": ("Metal1", 0.5, 0.21, 2.0, 0.2, "right"),
    "m1_short_0.21": ("Metal1", 0.5, 0.21, 0.9, 0.2, "left"),
    "m1_narrow_0.21": ("Metal1", 0.25, 0.21, 2.0, 0.2, "left"),
    "m1_both_wide_0.21": ("Metal1", 0.5, 0.21, 2.0, 0.5, "left"),
    "m1_10um_0.61": ("Metal1", 11.0, 0.61, 12.0, 0.2, "left"),
    "m1_10um_0.59": ("Metal1", 11.0, 0.59, 12.0, 0.2, "left"),
    "m2_narrow_0.21": ("Metal2", 0.35, 0.21, 2.0, 0.2, "left"),
    "m2_short_0.23": ("Metal2", 0.5, 0.23, 0.9, 0.2, "left"),
    "m3_0.23_right": ("Metal3", 0.5, 0.23, 2.0, 0.2, "right"),
    "m4_10um_0.61": ("Metal4", 11.0, 0.61, 12.0, 0.2, "right"),
    "m4_10um_0.59": ("Metal4", 11.0, 0.59, 12.0, 0.2, "right"),
    "tm2_5.1": ("TopMetal2", 6.0, 5.1, 60.0, 2.0, "left"),
    "tm2_4.9": ("TopMetal2", 6.0, 4.9, 60.0, 2.0, "left"),
    "tm2_4.9_right": ("TopMetal2", 6.0, 4.9, 60.0, 2.0, "right"),
    "tm2_narrow_4.9": ("TopMetal2", 4.0, 4.9, 60.0, 2.0, "left"),
    "tm2_short_4.9": ("TopMetal2", 6.0, 4.9, 40.0, 2.0, "left"),
    "tm2_ind_4.9": ("TopMetal2", 6.0, 4.9, 60.0, 2.0, "left"),
}
WIDE_COVERS = {"tm2_ind_4.9": "IND"}
for level in range(2, 6):
    PAIRS[f"m{level}_0.25"] = (f"Metal{level}", 0.5, 0.25, 2.0, 0.2, "left")
    PAIRS[f"m{level}_0.23"] = (f"Metal{level}", 0.5, 0.23, 2.0, 0.2, "left")

# far edge of the N+ Activ from the tie, N+ width, layer over the N+, contact on the tie
TIES = {
    "tie_19.5": (19.5, 0.5, None, True),
    "tie_20.5": (20.5, 0.5, None, True),
    "tie_long": (25.0, 20.0, None, True),
    "tie_in_nwell": (20.5, 0.5, "NWell", True),
    "tie_nsd_block": (20.5, 0.5, "nSD.block", True),
    "tie_pwell_block": (20.5, 0.5, "PWell.block", True),
    "tie_no_contact": (5.0, 0.5, None, False),
}


def box(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top))


def draw_pair(layout, top, layer, wide, gap, run, neighbour, side, cover=None):
    first, second = (wide, neighbour) if side == "left" else (neighbour, wide)
    box(layout, top, layer, 0, 0, first, run)
    box(layout, top, layer, first + gap, 0, first + gap + second, run)
    if cover:
        box(layout, top, cover, -1, -1, first + gap + second + 1, run + 1)


def draw_ties(layout, top, reach, width, cover, contact):
    # tie in a child cell, so the hierarchy is read too
    tie = layout.create_cell("tie")
    box(layout, tie, "Activ", 0, 0, 1, 1)
    box(layout, tie, "pSD", -0.1, -0.1, 1.1, 1.1)
    if contact:
        box(layout, tie, "Cont", 0.42, 0.42, 0.58, 0.58)
        box(layout, tie, "Metal1", 0.35, 0.35, 0.65, 0.65)
    top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans()))

    box(layout, top, "Activ", 1 + reach - width, 0, 1 + reach, 1)
    if cover:
        box(layout, top, cover, 1 + reach - width - 0.31, -0.31, 1 + reach + 0.31, 1.31)


def draw_body(layout, top, layer, reach):
    box(layout, top, "PolyRes", 0, 0, 2, 9)
    box(layout, top, "PolyRes", 4, 0, 6, 9)
    box(layout, top, layer, -3, 9 - reach, 7, 10 - reach)


def main():
    case, path = sys.argv[1:]
    layout = db.Layout()
    layout.dbu = 0.001

    if case in PAIRS:
        draw_pair(layout, layout.create_cell("top"), *PAIRS[case], WIDE_COVERS.get(case))
    elif case in BODIES:
        draw_body(layout, layout.create_cell("top"), *BODIES[case])
    elif case in TIES:
        draw_ties(layout, layout.create_cell("top"), *TIES[case])
    elif case == "blank":
        layout.create_cell("top")
    elif case == "two_tops":
        box(layout, layout.create_cell("top"), "Metal1", 0, 0, 1, 1)
        box(layout, layout.create_cell("other"), "Metal1", 0, 0, 1, 1)
    elif case != "no_cells":
        sys.exit(f"unknown case {case}")
    layout.write(path)


main()
