#!/usr/bin/env python3
"""Save cards and a device table for every kit MOSFET under a deck's top-level instances."""

import argparse
import csv
import re
import sys
from pathlib import Path

MOS_TYPES = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES = ("rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim")
GROUND = ("0", "gnd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def cards(path):
    """Lines of one file with continuations joined, comments and control blocks dropped, in lower case."""
    joined = []
    control = False
    for raw in Path(path).read_text(errors="replace").split("\n"):
        line = re.sub(r"\s(\$|;).*", "", raw).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        if control:
            control = not line.startswith(".endc")
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in joined]


def split_instance(card):
    """(name, nodes, cell, parameters) of an x or m card."""
    words = card.split()
    plain = [word for word in words[1:] if "=" not in word and word != "params:"]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(plain) < 2:
        raise NetlistError(f"'{card}' names no nodes and cell")
    return words[0], plain[:-1], plain[-1], parameters


def read_netlists(paths):
    """Subcircuit definitions and top-level instances of the files, in their order.

    ngspice keeps the first definition of a subcircuit, and so does this.
    """
    subcircuits, top = {}, []
    for path in paths:
        inside = None
        for card in cards(path):
            words = card.split()
            if words[0] == ".subckt":
                if inside is not None:
                    raise NetlistError(f"{path}: nested .subckt {words[1]}")
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                inside = (words[1], ports, [])
            elif words[0] == ".ends":
                if inside is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                subcircuits.setdefault(inside[0], (inside[1], inside[2]))
                inside = None
            elif words[0][0] in "xm":
                (inside[2] if inside else top).append(split_instance(card))
        if inside is not None:
            raise NetlistError(f"{path}: .subckt {inside[0]} has no .ends")
    return subcircuits, top


def devices(subcircuits, top):
    """One row per kit MOSFET: hierarchical name, type, L in um, and d g s b as global node names."""
    found = []

    def walk(instances, prefix, nodes_of):
        for name, nodes, cell, parameters in instances:
            nodes = [nodes_of(node) for node in nodes]
            if cell in MOS_TYPES:
                if len(nodes) != 4:
                    raise NetlistError(f"{prefix}{name} has {len(nodes)} nodes, a {cell} has four")
                if "l" not in parameters:
                    raise NetlistError(f"{prefix}{name} has no l")
                found.append((prefix + name, cell, number(parameters["l"]) * 1e6, *nodes))
            elif cell in subcircuits:
                ports, inner = subcircuits[cell]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{prefix}{name} gives {len(nodes)} nodes to {cell}, which has {len(ports)} ports")
                mapping = dict(zip(ports, nodes))
                here = prefix + name + "."
                walk(inner, here, lambda node, mapping=mapping, here=here: node if node in GROUND else mapping.get(node, here + node))
            elif cell not in PASSIVES:
                raise NetlistError(f"{prefix}{name} is an instance of {cell}, which no file defines")

    walk(top, "", lambda node: node)
    if not found:
        raise NetlistError("no kit MOSFET under the top-level instances")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path, help="deck and netlists in the order that ngspice reads them")
    parser.add_argument("--out", type=Path, required=True, help="folder for ratings_probes.inc and ratings_devices.csv")
    arguments = parser.parse_args()
    try:
        table = devices(*read_netlists(arguments.netlists))
    except (NetlistError, OSError) as error:
        sys.exit(f"ratings_probes: {error}")

    nodes = sorted({node for row in table for node in row[3:] if node not in GROUND})
    sources = " ".join(str(path) for path in arguments.netlists)
    saves = [f"* generated by benches/ratings_probes.py from {sources}"] + [f".save v({node})" for node in nodes]
    (arguments.out / "ratings_probes.inc").write_text("\n".join(saves) + "\n")
    with open(arguments.out / "ratings_devices.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "type", "l_um", "d", "g", "s", "b"])
        writer.writerows([name, kind, f"{length:.4g}", *nodes] for name, kind, length, *nodes in table)
    print(f"ratings_probes: {len(table)} devices on {len(nodes)} nodes")


if __name__ == "__main__":
    main()
