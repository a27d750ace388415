#!/usr/bin/env python3
"""Undershoot, overshoot, gate swing, derivative-amplifier charge and ringing of a load-step run."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata, window  # noqa: E402

SETTLE_WINDOW = 5e-6
SETTLE_PP = 2e-3
REFERENCE_WINDOW = 2e-6
GUARD = 0.2e-6
CHARGE_BEFORE = 0.2e-6
CHARGE_AFTER = 1e-6


def edges(time, load):
    """Start times of the rising and the falling load edge, from the load current's 10% and 90% points."""
    low, high = np.min(load), np.max(load)
    if high - low <= 0:
        raise MeasureError("the load current never steps")
    first = low + 0.1 * (high - low)
    above = load > first
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"expected one rising and one falling load edge, found {len(rises)} and {len(falls)}")
    if not falls[0] > rises[0]:
        raise MeasureError("the load falls before it rises")
    return time[rises[0]], time[falls[0]]


def settled(time, vout, at, what):
    part = window(time, at - SETTLE_WINDOW, at - GUARD)
    swing = np.ptp(vout[part])
    if swing > SETTLE_PP:
        raise MeasureError(f"VOUT moves {swing * 1e3:.2f} mV in the {SETTLE_WINDOW * 1e6:g} us before {what}, so it has not settled")
    return float(np.mean(vout[window(time, at - REFERENCE_WINDOW, at - GUARD)]))


def ringing(time, vout, final, part):
    """Extrema of the deviation from the final value beyond the first, larger than 10% of the peak or 5 mV."""
    deviation = vout[part] - final
    band = max(5e-3, 0.1 * np.max(np.abs(deviation)))
    signs = np.sign(np.where(np.abs(deviation) > band, deviation, 0))
    signs = signs[signs != 0]
    if len(signs) == 0:
        return 0
    return int(np.count_nonzero(np.diff(signs) != 0))


def charges(time, isource, isink, edge):
    """Charge that the derivative amplifier delivers into and out of the gate around one load edge."""
    part = window(time, edge - CHARGE_BEFORE, edge + CHARGE_AFTER)
    segment = time[part]
    net = isource[part] - isink[part]
    return (float(np.trapezoid(np.clip(net, 0, None), segment)),
            float(np.trapezoid(np.clip(-net, 0, None), segment)))


def excursions(time, vout, gate, isource, isink, start, stop, reference, final):
    part = window(time, start - GUARD, stop)
    charge_in, charge_out = charges(time, isource, isink, start)
    return {
        "dip": reference - float(np.min(vout[part])),
        "peak": float(np.max(vout[part])) - reference,
        "gate_swing": float(np.ptp(gate[part])),
        "charge_in": charge_in,
        "charge_out": charge_out,
        "ringing": ringing(time, vout, final, part),
    }


def measure(time, vout, gate, load, isource, isink):
    up, down = edges(time, load)
    end = time[-1]
    reference_up = settled(time, vout, up, "the rising load edge")
    reference_down = settled(time, vout, down, "the falling load edge")
    final = settled(time, vout, end + GUARD, "the end of the run")
    rising = excursions(time, vout, gate, isource, isink, up, down - GUARD, reference_up, reference_down)
    falling = excursions(time, vout, gate, isource, isink, down, end, reference_down, final)
    return {
        "undershoot_mv": 1e3 * max(rising["dip"], falling["dip"]),
        "overshoot_mv": 1e3 * max(rising["peak"], falling["peak"]),
        "dip_rise_mv": 1e3 * rising["dip"],
        "peak_rise_mv": 1e3 * rising["peak"],
        "dip_fall_mv": 1e3 * falling["dip"],
        "peak_fall_mv": 1e3 * falling["peak"],
        "gate_swing_rise_v": rising["gate_swing"],
        "gate_swing_fall_v": falling["gate_swing"],
        "gate_step_v": abs(float(np.mean(gate[window(time, down - REFERENCE_WINDOW, down - GUARD)]))
                           - float(np.mean(gate[window(time, up - REFERENCE_WINDOW, up - GUARD)]))),
        "da_sink_charge_rise_pc": 1e12 * rising["charge_out"],
        "da_source_charge_fall_pc": 1e12 * falling["charge_in"],
        "ringing_rise": rising["ringing"],
        "ringing_fall": falling["ringing"],
        "ringing_flag": int(rising["ringing"] >= 2 or falling["ringing"] >= 2),
    }


def input_swing(time, node, edge):
    """Largest move of a derivative input node from its settled value, over one edge's charge window."""
    rest = float(np.mean(node[window(time, edge - REFERENCE_WINDOW, edge - GUARD)]))
    return float(np.max(np.abs(node[window(time, edge - CHARGE_BEFORE, edge + CHARGE_AFTER)] - rest)))


def inputs(time, vout, load, in_dn, in_up, bias_dn):
    """Input-node swing of each half at its own edge, and the dn follower's bias where VOUT is lowest."""
    up, down = edges(time, load)
    swing_rise = input_swing(time, in_dn, up)
    swing_fall = input_swing(time, in_up, down)
    part = window(time, up - GUARD, down - GUARD)
    lowest = np.flatnonzero(part)[int(np.argmin(vout[part]))]
    return {
        "input_swing_rise_mv": 1e3 * swing_rise,
        "input_swing_fall_mv": 1e3 * swing_fall,
        "input_swing_mv": 1e3 * max(swing_rise, swing_fall),
        "deriv_bias_at_min_ua": 1e6 * abs(float(bias_dn[lowest])),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, vectors = read_wrdata(folder / "load_step.txt",
                                    ["vout", "gate", "iload", "isource", "isink", "in_dn", "in_up", "bias_dn"])
        vout, gate, load, isource, isink, in_dn, in_up, bias_dn = vectors
        figures = measure(time, vout, gate, load, isource, isink)
        figures.update(inputs(time, vout, load, in_dn, in_up, bias_dn))
    except MeasureError as error:
        sys.exit(f"load_step: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
