#!/usr/bin/env python3
"""Peak, settled output and time above the start-up limit of a VIN-ramp run."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata  # noqa: E402

LIMIT = 1.32
FINAL_WINDOW = 10e-6
SETTLE_PP = 2e-3
NOMINAL = 1.2
REGULATION = 0.05


def time_above(time, value, level):
    """Time that a piecewise-linear waveform spends above a level."""
    start, stop = value[:-1] - level, value[1:] - level
    span = np.diff(time)
    fraction = np.where((start > 0) & (stop > 0), 1.0, 0.0)
    crossing = (start > 0) != (stop > 0)
    high = np.maximum(start, stop)
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.where(crossing, high / np.abs(stop - start), 0.0)
    fraction = np.where(crossing, share, fraction)
    return float(np.sum(fraction * span))


def measure(time, vout):
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not rising")
    end = time[-1]
    last = time >= end - FINAL_WINDOW
    if np.count_nonzero(last) < 3 or time[0] > end - FINAL_WINDOW:
        raise MeasureError(f"the run is shorter than the final {FINAL_WINDOW * 1e6:g} us window")
    swing = float(np.ptp(vout[last]))
    if swing > SETTLE_PP:
        raise MeasureError(f"VOUT moves {swing * 1e3:.2f} mV over the last {FINAL_WINDOW * 1e6:g} us, so it has not settled")
    final = float(np.mean(vout[last]))
    if abs(final - NOMINAL) > REGULATION * NOMINAL:
        raise MeasureError(f"VOUT settles at {final:.4f} V, outside {NOMINAL} V plus or minus {REGULATION:.0%}, so it does not regulate")
    peak = int(np.argmax(vout))
    return {
        "vout_peak_v": float(vout[peak]),
        "t_peak_us": 1e6 * float(time[peak]),
        "vout_final_v": final,
        "t_above_1v32_us": 1e6 * time_above(time, vout, LIMIT),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, (vout,) = read_wrdata(folder / "vin_ramp.txt", ["vout"])
        figures = measure(time, vout)
    except MeasureError as error:
        sys.exit(f"vin_ramp: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
