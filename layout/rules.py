#!/usr/bin/env python3
import argparse
import math
import sys
from collections import namedtuple

import klayout.db as db

# drawing layers, as in the kit's layer map
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

# latch-up: every part of an N+ area in the substrate lies within this reach of a substrate tie
# (LU.b, SG13G2 layout rules section 7.2, as quoted by the kit's KLayout DRC deck)
TIE_REACH = 20.0

# space beside a line wider than width, over a parallel run above run
# (M1.e and M1.f in section 5.16, Mn.e and Mn.f in 5.17, TM2.bR in 5.25 of the same rules)
WideRule = namedtuple("WideRule", "name width run space")
M1_E = WideRule("M1.e", 0.3, 1.0, 0.22)
M1_F = WideRule("M1.f", 10.0, 10.0, 0.6)
MN_E = WideRule("Mn.e", 0.39, 1.0, 0.24)
MN_F = WideRule("Mn.f", 10.0, 10.0, 0.6)
TM2_BR = WideRule("TM2.bR", 5.0, 50.0, 5.0)

METALS = [
    ("metal1", (8, 0), (M1_E, M1_F)),
    ("metal2", (10, 0), (MN_E, MN_F)),
    ("metal3", (30, 0), (MN_E, MN_F)),
    ("metal4", (50, 0), (MN_E, MN_F)),
    ("metal5", (67, 0), (MN_E, MN_F)),
    ("topmetal2", (134, 0), (TM2_BR,)),
]

# the tie's reach is drawn with a polygon around the circle, so it errs outward by at most
# 20 um * (1 / cos(pi / 256) - 1) = 1.5 nm, well under the 5 nm grid
CIRCLE_POINTS = 256


def fail(message):
    print(f"rules.py: {message}", file=sys.stderr)
    sys.exit(2)


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {error}")
    top = layout.cell(top_name)
    if top is None:
        fail(f"{path} has no cell {top_name}")

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    return layout, region


def disc(radius, dbu):
    outer = radius / math.cos(math.pi / CIRCLE_POINTS) / dbu
    return db.Polygon([db.Point(round(outer * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(outer * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])


def latch_up(region, dbu):
    activ = region(ACTIV)
    if activ.is_empty():
        fail("no Activ under the top cell, so there is nothing to tie")
    psd, nwell = region(PSD), region(NWELL)

    nplus = (activ - psd - nwell).merged()
    ties = (activ & psd) - nwell
    reach = ties.minkowski_sum(disc(TIE_REACH, dbu)).merged()
    beyond = nplus - reach
    for piece in beyond.each():
        box = piece.bbox().to_dtype(dbu)
        print(f"  LU.b: N+ beyond {TIE_REACH} um of a tie in {box}")
    return nplus.interacting(beyond).count()


def wide_spaces(metal, rules, dbu):
    """merged markers of every wide-line space violation, with the smallest space found"""
    markers = db.Region()
    smallest = None
    found = set()
    for rule in rules:
        half = round(rule.width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        # a line exactly as wide as the limit vanishes in the opening, and the run must exceed its limit;
        # shielding stays off because a wide neighbour's own edge would otherwise hide it
        pairs = metal.separation_check(wide, round(rule.space / dbu), False, db.Metrics.Projection, None,
                                       round(rule.run / dbu) + 1, None, False)
        for pair in pairs.each():
            space = pair.distance() * dbu
            smallest = space if smallest is None else min(smallest, space)
            found.add(f"  {rule.name}: {space:.3f} um < {rule.space} um at {pair.bbox().to_dtype(dbu).center()}")
        markers += pairs.polygons()
    # a gap between two wide lines is found from both sides, so places and markers are merged
    for line in sorted(found):
        print(line)
    return markers.merged().count(), smallest


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a drawn layout")
    parser.add_argument("gds")
    parser.add_argument("top")
    args = parser.parse_args()

    layout, region = load(args.gds, args.top)
    dbu = layout.dbu

    lu_b = latch_up(region, dbu)
    print(f"lu_b_violations = {lu_b}")

    total = 0
    for name, layer, rules in METALS:
        count, smallest = wide_spaces(region(layer), rules, dbu)
        print(f"{name}_wide_space_violations = {count}")
        if count:
            print(f"{name}_smallest_wide_space_um = {smallest:.3f}")
        total += count
    print(f"wide_metal_violations = {total}")

    sys.exit(1 if lu_b or total else 0)


if __name__ == "__main__":
    main()
