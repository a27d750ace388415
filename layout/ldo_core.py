#!/usr/bin/env python3
import datetime
import math
import os
import re
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "ldo_core.gds")
GRID = 0.005

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "tgo": (44, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
TEXT = {"m4": (50, 25)}

# kit layers that only carry markers and text for the kit's own tools
MARKERS = {40, 51, 52, 63}

TRACK = 0.7
SPINE = 0.7
BUS = 1.2
UNIT_GAP = 0.6
TAP = 0.5
SIDE_GAP = 1.0
REGION_GAP = 3.0

# top-level nets, in bus order from the blocks up to the capacitors
# CF runs between DN and UP: side by side they coupled the two inputs of the derivative amplifier
BUS_NETS = ["D1", "VSS", "VIN", "EN_VIN", "EN_N", "IB_EA", "IB_DA", "VREF_BUF", "FB", "VOUT",
            "GATE", "CZ", "DN", "CF", "UP"]

# mim units per capacitor (rows, columns); the unit side follows from the schematic's area
MIM_UNITS = (2, 2)
MIM_GAP = 3.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=datatype))


def via(cell, cut, x, y, bottom, top, size=0.19, enclosure=0.05):
    half = size / 2
    rect(cell, cut, x - half, y - half, x + half, y + half)
    for layer in (bottom, top):
        rect(cell, layer, x - half - enclosure, y - half - enclosure, x + half + enclosure, y + half + enclosure)


# schematic

def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+?)([fpnumk]?)", text.lower())
    if not match:
        raise SystemExit(f"ldo_core.py: unreadable value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_subckt(name):
    path = os.path.join(ROOT, "cells", f"{name}.spice")
    pins, devices, inside = None, {}, False
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            pins, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            device = {"nets": plain[:-1], "model": plain[-1]}
            device.update({k: parse_value(v) for k, v in params.items()})
            devices[words[0]] = device
    if pins is None:
        raise SystemExit(f"ldo_core.py: no subcircuit {name} in {path}")
    return pins, devices


# kit cells, drawn by the kit's own PCells one at a time

class Kit:
    def __init__(self, library):
        base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
        sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api", "source", "python")]
        import pya
        import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
        self.kit = pya.Library.library_by_name("SG13_dev")
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.library = library
        self.cells = {}

    def cell(self, pcell, **params):
        key = (pcell,) + tuple(sorted(params.items()))
        if key not in self.cells:
            declaration = self.kit.layout().pcell_declaration(pcell)
            variant = self.layout.cell(self.layout.add_pcell_variant(self.kit, declaration.id(), params))
            name = pcell + "".join(f"_{k}{v}" for k, v in sorted(params.items()))
            cell = gdstk.Cell(re.sub(r"[^A-Za-z0-9_]", "", name.replace(".", "p")))
            for index in self.layout.layer_indexes():
                info = self.layout.get_info(index)
                if info.layer in MARKERS or info.datatype != 0:
                    continue
                shapes = variant.begin_shapes_rec(index)
                while not shapes.at_end():
                    shape = shapes.shape()
                    if not shape.is_text():
                        polygon = shape.polygon.transformed(shapes.trans())
                        points = [(p.x / 1000, p.y / 1000) for p in polygon.each_point_hull()]
                        cell.add(gdstk.Polygon(points, layer=info.layer, datatype=0))
                    shapes.next()
            self.library.add(cell)
            self.cells[key] = cell
        return self.cells[key]


def boxes(cell, layer):
    found = set()
    for polygon in cell.get_polygons(layer=LAYER[layer][0], datatype=LAYER[layer][1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.add((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(found)


# a unit is one kit cell in a row: its diffusion strips or resistor heads reach down to the
# row's lower tracks, its gate reaches up to the upper tracks

class Unit:
    def __init__(self, kit, kind, w, l, ng, nets, dummy=False):
        self.kind, self.dummy = kind, dummy
        if kind in ("nmos", "pmos"):
            self.cell = kit.cell(kind + "HV", w=f"{w:.3f}u", l=f"{l:.3f}u", ng=ng)
            activ = max(boxes(self.cell, "activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            self.width, self.height = activ[2], activ[3]
            self.gates = [(b[0], b[2]) for b in boxes(self.cell, "poly")]
            self.strips = [(b[0], b[2]) for b in boxes(self.cell, "m1") if b[3] - b[1] >= activ[3] - 0.01]
            drain, gate, source = nets
            self.terminals = [((a + b) / 2, source if i % 2 == 0 else drain) for i, (a, b) in enumerate(self.strips)]
            self.gate = None if dummy else gate
            self.rotated = False
        else:
            self.cell = kit.cell(kind, w=f"{w:.3f}u", l=f"{l:.3f}u", b=0)
            (_, by0), (_, by1) = self.cell.bounding_box()
            heads = sorted(boxes(self.cell, "m1"), key=lambda b: b[1])
            # laid along x: the kit's y becomes -x, so the far head ends on the left
            self.shift = by1
            self.width, self.height = by1 - by0, w
            self.terminals = [(by1 - (h[1] + h[3]) / 2, net) for h, net in zip(heads, (nets[1], nets[0]))]
            self.gate = None
            self.rotated = True
        self.x = self.y = 0.0

    def place(self, cell, x, y):
        self.x, self.y = x, y
        if self.rotated:
            cell.add(gdstk.Reference(self.cell, (snap(x + self.shift), y), rotation=math.pi / 2))
        else:
            cell.add(gdstk.Reference(self.cell, (snap(x), y)))

    def draw_gate(self, cell, track_y):
        """poly bar over the fingers, contacts, and a metal1 stub up to the gate's track"""
        x, y, h = self.x, self.y, self.height
        g0, g1 = x + self.gates[0][0], x + self.gates[-1][1]
        for a, b in self.gates:
            rect(cell, "poly", x + a, y + h, x + b, y + h + 0.59)
        rect(cell, "poly", g0, y + h + 0.23, g1, y + h + 0.59)
        count = max(1, int((g1 - g0 - 0.14 + 0.18) / 0.34))
        start = (g0 + g1) / 2 - (count * 0.34 - 0.18) / 2
        for k in range(count):
            rect(cell, "cont", start + k * 0.34, y + h + 0.33, start + k * 0.34 + 0.16, y + h + 0.49)
        if self.dummy:
            # a dummy's gate is tied to its own strips, which go down to the supply track
            m0, m1 = x + self.strips[0][0], x + self.strips[-1][1]
            rect(cell, "m1", min(g0, m0), y + h + 0.28, max(g1, m1), y + h + 0.54)
            for a, b in self.strips:
                rect(cell, "m1", x + a, y + h - 0.1, x + b, y + h + 0.3)
            return
        rect(cell, "m1", g0, y + h + 0.28, g1, y + h + 0.54)
        centre = snap((g0 + g1) / 2)
        rect(cell, "m1", centre - 0.145, y + h + 0.28, centre + 0.145, track_y)
        via(cell, "via1", centre, track_y, "m1", "m2")
        return centre


def terminal_stub(cell, unit, x, track_y):
    """metal1 from a strip or head down to its track"""
    if unit.rotated:
        rect(cell, "m1", x - 0.145, unit.y + 0.02, x + 0.145, track_y)
    else:
        rect(cell, "m1", x - 0.08, unit.y, x + 0.08, track_y)
    via(cell, "via1", x, track_y, "m1", "m2")


# a block: regions of rows inside tap ladders, with its nets' spines in a channel on the right

class Block:
    def __init__(self, cell, regions, supply, external, spine_order=None, track_order=None):
        """regions: (kind, rows) from the bottom up, kind n (ptap, thick oxide), p (ntap in NWell)
        or r (ptap, resistors); rows: lists of units from left to right; spine_order: the nets'
        spines from left to right, by default internal nets first, each group by name;
        track_order: {(kind, row): (lower, upper)}, a row's tracks from the rung up to the devices
        below them and from the devices up above them, where the region's supply may be added as a shield"""
        self.cell, self.external, self.spine_order = cell, external, spine_order
        self.track_order = track_order or {}
        self.tracks = {}
        y = 0.0
        tgo = []
        for kind, rows in regions:
            width = max(sum(u.width for u in row) + UNIT_GAP * (len(row) - 1) for row in rows)
            left, right = 0.0, width + 2 * SIDE_GAP + 2 * TAP
            rungs = [y]
            for index, row in enumerate(rows):
                y = self.draw_row(row, rungs[-1] + TAP, TAP + SIDE_GAP, kind,
                                  self.track_order.get((kind, index)), supply[kind])
                rungs.append(y)
            self.draw_ladder(left, right, rungs, kind)
            # the ladder meets its supply's spine along the bottom rung and wherever a supply track crosses it
            net = supply[kind]
            for track in self.tracks.get(net, []):
                if rungs[0] < track[0] < rungs[-1]:
                    via(cell, "via1", right - TAP / 2, track[0], "m1", "m2")
            via(cell, "via1", right - TAP / 2, rungs[0] + TAP / 2, "m1", "m2")
            self.tracks.setdefault(net, []).append([snap(rungs[0] + TAP / 2), right - TAP / 2])
            if kind == "p":
                rect(cell, "nwell", left - 1.0, rungs[0] - 1.0, right + 1.0, rungs[-1] + TAP + 1.0)
            if kind in "np":
                tgo.append((left - 0.7, rungs[0] - 0.7, right + 0.7, rungs[-1] + TAP + 0.7))
            self.right = max(getattr(self, "right", 0.0), right)
            y = rungs[-1] + TAP + REGION_GAP
        if tgo:
            rect(cell, "tgo", min(b[0] for b in tgo), min(b[1] for b in tgo), max(b[2] for b in tgo),
                 max(b[3] for b in tgo))
        self.top = y - REGION_GAP
        self.draw_spines()

    def draw_row(self, units, rung_top, x, kind, order, shield):
        lower = list(dict.fromkeys(n for u in units for _, n in u.terminals))
        upper = list(dict.fromkeys(u.gate for u in units if u.gate))
        if order is not None:
            for wanted, given in zip((lower, upper), order):
                if len(set(given)) != len(given) or not set(wanted) <= set(given) \
                        or set(given) - set(wanted) - {shield}:
                    raise SystemExit(f"ldo_core.py: track order {' '.join(given)} does not name the row's "
                                     f"nets {' '.join(wanted)} and at most its supply {shield}")
            lower, upper = list(order[0]), list(order[1])
        left = x
        y0 = snap(rung_top + 0.6 + TRACK * len(lower))
        lower_y = {net: snap(y0 - TRACK * (k + 1)) for k, net in enumerate(reversed(lower))}
        height = max(u.height for u in units)
        upper_y = {net: snap(y0 + height + 1.1 + TRACK * k) for k, net in enumerate(upper)}
        for unit in units:
            unit.place(self.cell, x, y0)
            for offset, net in unit.terminals:
                terminal_stub(self.cell, unit, snap(x + offset), lower_y[net])
                self.note(net, lower_y[net], x + offset)
            if unit.kind in ("nmos", "pmos"):
                centre = unit.draw_gate(self.cell, upper_y.get(unit.gate, 0.0))
                if unit.gate:
                    self.note(unit.gate, upper_y[unit.gate], centre)
            x = snap(x + unit.width + UNIT_GAP)
        # a shield track with no terminal runs from the row's left end to its spine
        for net, y in list(lower_y.items()) + list(upper_y.items()):
            if not any(track[0] == y for track in self.tracks.get(net, [])):
                self.note(net, y, left)
        if kind == "p":
            mos = [u for u in units if u.kind == "pmos"]
            rect(self.cell, "psd", mos[0].x - 0.18, y0 - 0.4, mos[-1].x + mos[-1].width + 0.18, y0 + height + 0.8)
        top = max(upper_y.values()) + 0.6 if upper_y else y0 + height + 0.9
        return snap(top)

    def note(self, net, y, x):
        for track in self.tracks.setdefault(net, []):
            if track[0] == y:
                track[1] = min(track[1], x)
                return
        self.tracks[net].append([y, x])

    def draw_ladder(self, left, right, rungs, kind):
        top = rungs[-1] + TAP
        for x in (left, right - TAP):
            self.tap(x, rungs[0], x + TAP, top, kind, vertical=True)
        for y in rungs:
            self.tap(left + TAP, y, right - TAP, y + TAP, kind, vertical=False)

    def tap(self, x0, y0, x1, y1, kind, vertical):
        rect(self.cell, "activ", x0, y0, x1, y1)
        rect(self.cell, "m1", x0, y0, x1, y1)
        if kind != "p":
            rect(self.cell, "psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        length = (y1 - y0) if vertical else (x1 - x0)
        start = 0.17 if vertical else 0.25
        count = int((length - 2 * start - 0.16) / 0.5) + 1
        for k in range(count):
            a = start + k * 0.5
            if vertical:
                rect(self.cell, "cont", x0 + 0.17, y0 + a, x0 + 0.33, y0 + a + 0.16)
            else:
                rect(self.cell, "cont", x0 + a, y0 + 0.17, x0 + a + 0.16, y0 + 0.33)

    def draw_spines(self):
        nets = sorted(self.tracks, key=lambda n: (n in self.external, n))
        if self.spine_order is not None:
            if sorted(self.spine_order) != sorted(nets):
                raise SystemExit(f"ldo_core.py: spine order {' '.join(self.spine_order)} does not name "
                                 f"the block's nets {' '.join(nets)}")
            nets = list(self.spine_order)
        x0 = self.right + 1.5
        self.spines = {}
        for k, net in enumerate(nets):
            x = snap(x0 + SPINE * k)
            ys = [t[0] for t in self.tracks[net]]
            for y, start in self.tracks[net]:
                rect(self.cell, "m2", start - 0.15, y - 0.15, x + 0.15, y + 0.15)
                via(self.cell, "via2", x, y, "m2", "m3")
            top = self.top + 2.0 if net in self.external else max(ys) + 0.15
            rect(self.cell, "m3", x - 0.15, min(ys) - 0.15, x + 0.15, top)
            self.spines[net] = x
        self.width = x0 + SPINE * len(nets) + 1.0


# error_amp: every device split into equal fingers, each letter one finger of the device in its legend;
# d is a dummy the size of its neighbour in the same group

ERROR_AMP = [
    ("r", [
        [("R", {"R": "XRZ"})],
    ]),
    ("n", [
        [("dCCCCCCd", {"C": "XM6C"}), ("G", {"G": "XMBD"}), ("dABBAd", {"A": "XM15", "B": "XM16"}),
         ("dEFFEd", {"E": "XM17", "F": "XM18"}), ("H", {"H": "XMRD1"})],
        [("dECABDDBACEd", {"A": "XM3", "B": "XM4", "C": "XM11", "D": "XM10", "E": "XM12"})],
        [("dABBAABBAABBAd", {"A": "XM5", "B": "XM6"})],
    ]),
    ("p", [
        [("dABBAABBAABBAd", {"A": "XM1", "B": "XM2"}), ("PQRST", {"P": "XMP1", "Q": "XMP2", "R": "XMP3",
                                                                 "S": "XMP4", "T": "XMP5"})],
        [("dTBTCTd", {"T": "XMT", "B": "XMB", "C": "XMBC"}), ("dABBAd", {"A": "XM19", "B": "XM20"})],
        [("dABBCAABd", {"A": "XM7", "B": "XM8", "C": "XM9"}), ("dABBAd", {"A": "XM13", "B": "XM14"})],
    ]),
]


# EN_N falls at the enable edge, so its spine and the D1 reset's gate track sit beside VSS: beside
# D1 and the class-AB node DB they pulled both down and slowed the start-up at slow by 50 ns
ERROR_AMP_SPINES = ["CS", "D2", "D5", "DA", "DB", "DP", "DT", "TAIL", "VBC", "CZ", "D1", "EN_VIN", "GATE", "IB",
                    "INN", "INP", "VIN", "VOUT", "VSS", "EN_N"]
ERROR_AMP_TRACKS = {("n", 0): (["D1", "VSS", "CS", "GATE", "VBC", "DA", "DB", "DT"], ["VBC", "DA", "DB", "VSS", "EN_N"])}


KINDS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "rppd": "rppd", "rhigh": "rhigh"}


def kind_of(device):
    if device["model"] not in KINDS:
        raise SystemExit(f"ldo_core.py: no unit is drawn for {device['model']}")
    return KINDS[device["model"]]


def unit_nets(name, device):
    """drain, gate and source, or both resistor ends; every body is the NWell (VIN) or the substrate (VSS)"""
    kind = kind_of(device)
    body = device["nets"][-1]
    if body != ("VIN" if kind == "pmos" else "VSS"):
        raise SystemExit(f"ldo_core.py: {name} has its body on {body}, which no well here carries")
    return tuple(device["nets"][:3]) if kind in ("nmos", "pmos") else tuple(device["nets"][:2])


def error_amp_units(kit, devices):
    used = set()
    regions = []
    for region, rows in ERROR_AMP:
        built = []
        for row in rows:
            units = []
            for pattern, legend in row:
                group = []
                for letter in pattern:
                    if letter == "d":
                        group.append(None)
                        continue
                    name = legend[letter]
                    device = devices[name]
                    used.add(name)
                    kind = kind_of(device)
                    share = pattern.count(letter) if kind in ("nmos", "pmos") else 1
                    group.append(Unit(kit, kind, device["w"] * 1e6 / share, device["l"] * 1e6, 1,
                                      unit_nets(name, device)))
                for k, unit in enumerate(group):
                    if unit is None:
                        neighbour = group[k + 1] if k + 1 < len(group) and group[k + 1] else group[k - 1]
                        l = neighbour.gates[0][1] - neighbour.gates[0][0]
                        rail = "VIN" if neighbour.kind == "pmos" else "VSS"
                        group[k] = Unit(kit, neighbour.kind, neighbour.height, l, 1, (rail, rail, rail), dummy=True)
                units += group
            built.append(units)
        regions.append((region, built))
    missing = sorted(set(d for d in devices if devices[d]["model"] != "cap_cmim") - used)
    if missing:
        raise SystemExit(f"ldo_core.py: error_amp devices not placed: {' '.join(missing)}")
    return regions


# deriv_amp: one kit cell a device, placed by (row, column) inside its region (n, p or r by kind);
# its nets come from the schematic, and the table's sizes are checked against it

DERIV_AMP = [
    # device, kind, w um, l um, ng, (row, column)
    ("XRN", "rhigh", 1, 70, 1, (0, 0)),
    ("XRP", "rhigh", 1, 70, 1, (1, 0)),
    ("XMNB", "nmos", 2, 4, 1, (0, 0)),
    ("XMNS1", "nmos", 4, 4, 1, (0, 1)),
    ("XMNS2", "nmos", 20, 4, 5, (0, 2)),
    ("XMN2", "nmos", 1, 0.6, 1, (0, 3)),
    ("XMND3", "nmos", 2, 0.5, 1, (1, 0)),
    ("XMNO", "nmos", 6, 0.5, 1, (1, 1)),
    ("XMND2", "nmos", 4, 1, 1, (1, 2)),
    ("XMNM2", "nmos", 8, 1, 2, (1, 3)),
    ("XMRUP", "nmos", 2, 0.6, 1, (1, 4)),
    ("XMB", "pmos", 2, 4, 1, (0, 0)),
    ("XMS1", "pmos", 4, 4, 1, (0, 1)),
    ("XMS3", "pmos", 2, 4, 1, (0, 2)),
    ("XMS2", "pmos", 20, 4, 5, (0, 3)),
    ("XMP1", "pmos", 1, 0.5, 1, (0, 4)),
    ("XMP2", "pmos", 1, 0.5, 1, (0, 5)),
    ("XMPD1", "pmos", 4, 0.5, 1, (1, 0)),
    ("XMPM1", "pmos", 8, 0.5, 2, (1, 1)),
    ("XMPD3", "pmos", 4, 0.5, 1, (1, 2)),
    ("XMPO", "pmos", 12, 0.5, 2, (1, 3)),
]


# spines from left to right: the inputs at the two ends, each beside a supply, and each output
# mirror's diode node (N3, P3) away from both inputs; side by side at 0.4 um, the inputs and the
# diode nodes closed a loop through the wiring that made the derivative loop oscillate (design notes)
DERIV_AMP_SPINES = ["IN_DN", "VSS", "N3", "SN", "NB", "EN_N", "GATE", "EN_VIN", "IB", "SP", "P3", "VIN", "IN_UP"]


# each row's tracks (from the rung up below the devices, from the devices up above them): an input
# (IN_DN, IN_UP) runs outermost with its region's supply or the static EN_N beside it, away from the
# diode nodes N3 and P3
DERIV_AMP_TRACKS = {
    ("n", 0): (["IN_DN", "VSS", "NB", "N3"], ["NB", "EN_N"]),
    ("n", 1): (["IN_UP", "VSS", "SN", "N3", "GATE", "P3"], ["N3", "VSS", "EN_N", "IN_UP"]),
    ("p", 0): (["IN_UP", "VIN", "IB", "NB", "P3"], ["IB", "EN_VIN"]),
    ("p", 1): (["IN_DN", "VIN", "N3", "SP", "P3", "GATE"], ["P3", "VIN", "IN_DN"]),
}


def deriv_amp(kit, cell, external):
    _, devices = read_subckt("deriv_amp")
    wrong = []
    for name, kind, w, l, ng, _ in DERIV_AMP:
        device = devices.get(name)
        if device is None or kind_of(device) != kind or abs(device["w"] * 1e6 - w) > 0.005 * w \
                or abs(device["l"] * 1e6 - l) > 0.005 * l or int(device.get("ng", 1)) != ng:
            wrong.append(name)
    wrong += sorted(set(devices) - {entry[0] for entry in DERIV_AMP})
    if wrong:
        raise SystemExit(f"ldo_core.py: deriv_amp table disagrees with the schematic on {' '.join(wrong)}")

    regions = {}
    for name, kind, w, l, ng, (row, column) in DERIV_AMP:
        nets = unit_nets(name, devices[name])
        region = {"nmos": "n", "pmos": "p"}.get(kind, "r")
        regions.setdefault(region, {}).setdefault(row, []).append((column, Unit(kit, kind, w, l, ng, nets)))
    ordered = [(k, [[u for _, u in sorted(regions[k][r], key=lambda e: e[0])] for r in sorted(regions[k])])
               for k in "rnp" if k in regions]
    return Block(cell, ordered, {"n": "VSS", "r": "VSS", "p": "VIN"}, external, DERIV_AMP_SPINES,
                 DERIV_AMP_TRACKS)


# capacitors: equal square units, bottom plates on Metal5 and top plates on TopMetal1, each
# capacitor with one lead per plate down to the bus

def capacitor(kit, library, top, name, x, y, area, leads):
    rows, columns = MIM_UNITS
    side = snap(math.sqrt(area / (rows * columns)))
    unit = kit.cell("cmim", w=f"{side:.3f}u", l=f"{side:.3f}u")
    pitch = side + 1.2 + MIM_GAP
    cell = library.new_cell(name)
    for i in range(rows):
        for j in range(columns):
            cell.add(gdstk.Reference(unit, (snap(j * pitch), snap(i * pitch))))
    for i in range(rows):
        for j in range(columns - 1):
            a = j * pitch + side
            rect(cell, "m5", a, i * pitch + 2, a + pitch - side, i * pitch + 4)
            rect(cell, "tm1", a - 1, i * pitch + side / 2 - 1, a + pitch - side + 1, i * pitch + side / 2 + 1)
    for j in range(columns):
        for i in range(rows - 1):
            b = i * pitch + side
            rect(cell, "m5", j * pitch + 2, b, j * pitch + 4, b + pitch - side)
            rect(cell, "tm1", j * pitch + side / 2 - 1, b - 1, j * pitch + side / 2 + 1, b + pitch - side + 1)
    top.add(gdstk.Reference(cell, (x, y)))

    # leads down to the bus: the bottom plate on Metal5, the top plate on TopMetal1
    right = x + (columns - 1) * pitch + side
    (bottom_net, bottom_y), (top_net, top_y) = leads
    rect(top, "m5", x + 1, bottom_y - 0.3, x + 2.5, y)
    via(top, "via4", x + 1.75, bottom_y, "m4", "m5")
    lead = snap(right - 3)
    rect(top, "tm1", lead - 1, top_y - 1, lead + 1, y + 2)
    rect(top, "m5", lead - 0.5, top_y - 0.5, lead + 0.5, top_y + 0.5)
    rect(top, "topvia1", lead - 0.21, top_y - 0.21, lead + 0.21, top_y + 0.21)
    via(top, "via4", lead, top_y, "m4", "m5")
    return right + 0.6, (x + 1.75, lead)


def main():
    library = gdstk.Library("ldo_core", unit=1e-6, precision=1e-9)
    kit = Kit(library)
    top = gdstk.Cell("ldo_core")
    library.add(top)

    core_pins, core = read_subckt("ldo_core")
    ea_pins, ea_devices = read_subckt("error_amp")
    da_pins, _ = read_subckt("deriv_amp")
    ea_map = dict(zip(ea_pins, core["XEA"]["nets"]))
    da_map = dict(zip(da_pins, core["XDA"]["nets"]))
    ea_map["CZ"] = "CZ"
    ea_map["D1"] = "D1"

    # blocks side by side
    ea = Block(library.new_cell("error_amp"), error_amp_units(kit, ea_devices),
               {"n": "VSS", "r": "VSS", "p": "VIN"}, set(ea_map), ERROR_AMP_SPINES, ERROR_AMP_TRACKS)
    da = deriv_amp(kit, library.new_cell("deriv_amp"), set(da_map))
    offset = snap(ea.width + 4.0)
    top.add(gdstk.Reference(ea.cell, (0, 0)), gdstk.Reference(da.cell, (offset, 0)))

    # bus over both blocks
    base = max(ea.top, da.top) + 2.0
    bus_y = {net: snap(base + BUS * k) for k, net in enumerate(BUS_NETS)}
    reach = {net: [] for net in BUS_NETS}
    for block, shift, names in ((ea, 0.0, ea_map), (da, offset, da_map)):
        for local, x in block.spines.items():
            if local in names:
                net = names[local]
                y = bus_y[net]
                rect(top, "m3", x + shift - 0.15, block.top + 2.0, x + shift + 0.15, y + 0.15)
                via(top, "via3", x + shift, y, "m3", "m4")
                reach[net].append(x + shift)

    # capacitors over the bus
    caps = [("XCFF", ea_devices["XCFF"], ea_map), ("XCC", ea_devices["XCC"], ea_map), ("XCF1", core["XCF1"], {}),
            ("XCF2", core["XCF2"], {})]
    x = 2.0
    y = bus_y[BUS_NETS[-1]] + 4.0
    for name, device, names in caps:
        top_net, bottom_net = [names.get(n, n) for n in device["nets"]]
        area = device["w"] * device["l"] * 1e12
        leads = ((bottom_net, bus_y[bottom_net]), (top_net, bus_y[top_net]))
        right, (bottom_x, top_x) = capacitor(kit, library, top, name[1:].lower(), x, y, area, leads)
        reach[bottom_net].append(bottom_x)
        reach[top_net].append(top_x)
        x = right + MIM_GAP

    # bus lines, every port labelled at the left edge
    left = -3.0
    for net in BUS_NETS:
        if not reach[net]:
            raise SystemExit(f"ldo_core.py: nothing reaches the bus line {net}")
        start = left if net in core_pins else min(reach[net]) - 0.3
        rect(top, "m4", start, bus_y[net] - 0.25, max(reach[net]) + 0.3, bus_y[net] + 0.25)
        if net in core_pins:
            top.add(gdstk.Label(net, (left + 0.3, bus_y[net]), layer=TEXT["m4"][0], texttype=TEXT["m4"][1]))
    missing = [p for p in core_pins if p not in BUS_NETS]
    if missing:
        raise SystemExit(f"ldo_core.py: ports without a bus line: {' '.join(missing)}")

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    # a fixed time stamp keeps the file identical from one build to the next
    library.write_gds(OUT, timestamp=datetime.datetime(2026, 1, 1))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {os.path.relpath(OUT, ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    print(f"error_amp {ea.width:.1f} x {ea.top:.1f} um, deriv_amp {da.width:.1f} x {da.top:.1f} um, "
          f"capacitors {x - MIM_GAP - 2.0:.1f} x {y1 - y:.1f} um")


if __name__ == "__main__":
    main()
