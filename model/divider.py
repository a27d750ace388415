import re

import numpy as np

from model.dc import ModelError

# s(dR/R) = k / sqrt(A) for a pair of rhigh resistors of area A each, with k = 48 nm (MATRHIGH):
# SG13G2 Process Specification, Rev. 1.2, section 2.9 Rhigh, measured as in its appendix A.ac
# (Resistor Matching Coefficient). The kit's mismatch sections draw rhigh too, about 1.7 times wider
# (pair of 1 um by 26 um: 1.58% in 80 seeds against 0.94% here), so the divider's own run carries the
# drawn ratio, and this figure gives the sigma that the specification implies beside it.
RHIGH_PAIR_MATCHING_UM = 0.048

SCALE = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[kmunpf])?", text.lower())
    if not found:
        raise ModelError(f"'{text}' is not a number")
    return float(found[1]) * SCALE.get(found[2], 1.0)


def units(netlist, cell="divider"):
    """(node, node, squares, area in um2) of every rhigh in the divider's subcircuit, and its VOUT, VSS and FB pins."""
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", netlist, re.I | re.M | re.S)
    if not found:
        raise ModelError(f"the netlist holds no subcircuit {cell}")
    pins = found[1].lower().split()
    if len(pins) < 5:
        raise ModelError(f"{cell} has {len(pins)} pins, not VOUT VSS UV FB OV")
    resistors = []
    for line in found[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or "rhigh" not in [word.lower() for word in words]:
            continue
        if len(words) < 5 or words[4].lower() != "rhigh":
            raise ModelError(f"the rhigh card '{line.strip()}' is not 'name node node bulk rhigh ...'")
        parameters = dict(word.lower().split("=", 1) for word in words[5:] if "=" in word)
        if number(parameters.get("m", "1")) != 1 or "w" not in parameters or "l" not in parameters:
            raise ModelError(f"the rhigh card '{line.strip()}' lacks w or l, or has a multiplier")
        width, length = number(parameters["w"]) * 1e6, number(parameters["l"]) * 1e6
        resistors.append((words[1].lower(), words[2].lower(), length / width, width * length))
    if len(resistors) < 2:
        raise ModelError(f"{cell} holds {len(resistors)} rhigh resistors")
    return resistors, (pins[0], pins[1], pins[3])


def tap_ratio(resistors, pins, resistances):
    """FB over VOUT of the resistor network with VOUT at 1 and VSS at 0."""
    vout, vss, fb = pins
    nodes = sorted({node for a, b, *_ in resistors for node in (a, b)} - {vout, vss})
    if fb not in nodes:
        raise ModelError("no resistor of the divider reaches FB")
    index = {node: k for k, node in enumerate(nodes)}
    matrix, right = np.zeros((len(nodes), len(nodes))), np.zeros(len(nodes))
    for (a, b, *_), resistance in zip(resistors, resistances):
        g = 1 / resistance
        for here, there in ((a, b), (b, a)):
            if here in index:
                matrix[index[here], index[here]] += g
                if there in index:
                    matrix[index[here], index[there]] -= g
                elif there == vout:
                    right[index[here]] += g
    return float(np.linalg.solve(matrix, right)[index[fb]])


def unit_sigmas(resistors):
    """One resistor's sigma of dR/R, the pair's over the square root of two."""
    return np.array([RHIGH_PAIR_MATCHING_UM / np.sqrt(2 * area) for *_, area in resistors])


def ratio_sigma(resistors, pins, step=1e-6):
    """Relative sigma of the tap ratio from independent unit resistors, by each unit's sensitivity."""
    nominal = np.array([squares for _, _, squares, _ in resistors])
    ratio = tap_ratio(resistors, pins, nominal)
    sensitivities = []
    for k in range(len(resistors)):
        moved = nominal.copy()
        moved[k] *= 1 + step
        sensitivities.append((tap_ratio(resistors, pins, moved) / ratio - 1) / step)
    return float(np.sqrt(np.sum((np.array(sensitivities) * unit_sigmas(resistors)) ** 2)))
