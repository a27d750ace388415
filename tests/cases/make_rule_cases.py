#!/usr/bin/env python3
# known-answer layouts for tests/test_rules.py, generated at test time into a temporary folder;
# `python3 tests/cases/make_rule_cases.py FOLDER` writes a set for viewing
import os
import sys

import gdstk

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
         "topmetal2": (134, 0)}


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tie(cell, x0, y0, x1, y1):
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)


def nplus(cell, x0, y0, x1, y1):
    box(cell, ACTIV, x0, y0, x1, y1)


# latch-up: one tie at x from -1 to 0, y from 0 to 1; the N+ area's far edge sets the distance

def lu_straight(cell, far):
    tie(cell, -1, 0, 0, 1)
    nplus(cell, far - 2, 0, far, 1)


def lu_diagonal(cell, far):
    """N+ square up and to the right of the tie's corner, its far corner at far * sqrt(2)"""
    tie(cell, -1, -1, 0, 0)
    nplus(cell, far - 1, far - 1, far, far)


def lu_wells(cell):
    """p+ in an NWell is no tie, N+ in an NWell needs none: only the bare N+ at 30 um counts"""
    tie(cell, -1, 0, 0, 1)
    box(cell, NWELL, 23, -1, 27, 2)
    tie(cell, 24, 0, 26, 1)
    nplus(cell, 29, 0, 30, 1)
    box(cell, NWELL, 39, -1, 42, 2)
    nplus(cell, 40, 0, 41, 1)


def lu_two(cell, reversed_order):
    """two N+ areas, 1 um and 14 um beyond the reach"""
    areas = [(19, 0, 21, 1), (-1, 30, 0, 35)]
    tie(cell, -1, 0, 0, 1)
    for area in (areas[::-1] if reversed_order else areas):
        nplus(cell, *area)


# wide metal: a line of width along x with a second line beside it, both as long as the run;
# a tie far below keeps every file a complete layout

def lines(cell, layer, width, space, run, other_width, y=0.0):
    box(cell, METAL[layer], 0, y, run, y + width)
    box(cell, METAL[layer], 0, y + width + space, run, y + width + space + other_width)


def wide_pair(cell, layer, width, space, run, other_width=0.16):
    tie(cell, -1, -50, 0, -49)
    lines(cell, layer, width, space, run, other_width)


def wide_two(cell, reversed_order):
    """two Metal2 violations 20 um apart, at 0.20 and 0.23 um"""
    tie(cell, -1, -50, 0, -49)
    spaces = [0.20, 0.23]
    for k, space in enumerate(spaces[::-1] if reversed_order else spaces):
        lines(cell, "metal2", 0.4, space, 2.0, 0.2, y=20.0 * k)


def two_layers(cell):
    """one violation on Metal1 and one on Metal4"""
    tie(cell, -1, -50, 0, -49)
    lines(cell, "metal1", 0.31, 0.21, 2.0, 0.16)
    lines(cell, "metal4", 0.4, 0.23, 2.0, 0.2)


def metal_only(cell):
    lines(cell, "metal1", 0.31, 0.23, 2.0, 0.16)


def write(folder, name, draw, *args, **kwargs):
    library = gdstk.Library("make_rule_cases")
    draw(library.new_cell("top"), *args, **kwargs)
    path = os.path.join(folder, f"{name}.gds")
    library.write_gds(path)
    return path


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    write(folder, "lu_19", lu_straight, 19.0)
    write(folder, "lu_21", lu_straight, 21.0)
    write(folder, "lu_diagonal_19", lu_diagonal, 13.4)
    write(folder, "lu_diagonal_21", lu_diagonal, 14.6)
    write(folder, "lu_wells", lu_wells)
    write(folder, "metal1_021", wide_pair, "metal1", 0.31, 0.21, 2.0)
    write(folder, "metal2_023", wide_pair, "metal2", 0.4, 0.23, 2.0)
    write(folder, "metal2_10um_059", wide_pair, "metal2", 10.5, 0.59, 12.0, 10.5)
    write(folder, "topmetal2_49", wide_pair, "topmetal2", 5.5, 4.9, 60.0, 2.0)
    write(folder, "lu_two", lu_two, False)
    write(folder, "wide_two", wide_two, False)
    write(folder, "two_layers", two_layers)
    write(folder, "metal_only", metal_only)


if __name__ == "__main__":
    main()
