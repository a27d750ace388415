#!/usr/bin/env python3
"""Figures of the deriv_amp block bench from its wrdata files."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata  # noqa: E402

RAMP_START = 2e-6
RAMP_STOP = 2.05e-6
RETURN_START = 4e-6
RETURN_STOP = 4.05e-6
BEFORE = 0.2e-6
AFTER = 0.1e-6


def input_swing(time, node, start, stop):
    """Largest excursion of an input node from its value just before a ramp, over the ramp and a little after."""
    before = (time >= start - BEFORE) & (time < start)
    during = (time >= start) & (time <= stop + AFTER)
    if np.count_nonzero(before) < 2 or np.count_nonzero(during) < 2:
        raise MeasureError("the step run does not cover the ramp")
    rest = float(np.mean(node[before]))
    return float(np.max(np.abs(node[during] - rest)))


def transfer(current_in, current_out):
    """Sign reversals of the incremental gain and its largest value over a monotonic input sweep."""
    current_in = np.asarray(current_in, dtype=float)
    current_out = np.asarray(current_out, dtype=float)
    if len(current_in) < 3 or np.any(np.diff(current_in) <= 0):
        raise MeasureError("the transfer sweep must rise through at least three points")
    span = float(np.ptp(current_out))
    if span == 0:
        raise MeasureError("the transfer is flat: no output current moved")
    step_in = np.diff(current_in)
    step_out = np.diff(current_out)
    # moves below 1e-4 of the span are noise of the solver, not a reversal
    moving = np.abs(step_out) > 1e-4 * span
    signs = np.sign(step_out[moving])
    reversals = int(np.count_nonzero(signs != signs[0])) if len(signs) else 0
    return reversals, float(np.max(np.abs(step_out / step_in)))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, (in_dn, in_up) = read_wrdata(folder / "deriv_step.txt", ["v(in_dn)", "v(in_up)"])
        swing_dn = input_swing(time, in_dn, RAMP_START, RAMP_STOP)
        swing_up = input_swing(time, in_up, RETURN_START, RETURN_STOP)
        _, (current_in, current_out) = read_wrdata(folder / "deriv_transfer.txt", ["iin", "isink"])
        reversals, gain = transfer(current_in, current_out)
        _, (gate_current,) = read_wrdata(folder / "deriv_gate.txt", ["igate"])
    except MeasureError as error:
        print(f"deriv_amp: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"input_swing_dn_mv = {swing_dn * 1e3:.3f}")
    print(f"input_swing_up_mv = {swing_up * 1e3:.3f}")
    print(f"input_swing_mv = {max(swing_dn, swing_up) * 1e3:.3f}")
    print(f"transfer_reversals = {reversals}")
    print(f"transfer_max_gain = {gain:.3f}")
    print(f"idle_gate_na = {float(np.max(np.abs(gate_current))) * 1e9:.3f}")


if __name__ == "__main__":
    main()
