#!/usr/bin/env python3
"""Output deviation over a VIN step up and back down, each from the value settled before it."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata, window  # noqa: E402

SETTLE_WINDOW = 5e-6
SETTLE_PP = 2e-3
RECOVERY = 30e-6
END_WINDOW = 10e-6
MIN_STEP = 0.1


def crossing(time, value, level, rising):
    """Interpolated time of the one crossing of a level in the given direction."""
    above = value > level
    found = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    if len(found) != 1:
        direction = "upward" if rising else "downward"
        raise MeasureError(f"VIN crosses {level:.3f} V {direction} {len(found)} times, expected once")
    index = found[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def steps(time, vin):
    """Start and end of the rising and the falling VIN step, extrapolated from its 10% and 90% points."""
    low, high = float(vin[-1]), float(np.max(vin))
    if high - low < MIN_STEP:
        raise MeasureError("VIN never steps above the level at which it ends")
    tenth, ninetieth = low + 0.1 * (high - low), low + 0.9 * (high - low)
    rise = crossing(time, vin, tenth, True), crossing(time, vin, ninetieth, True)
    fall = crossing(time, vin, ninetieth, False), crossing(time, vin, tenth, False)
    if not rise[1] < fall[0]:
        raise MeasureError("VIN falls before it rises")
    spans = []
    for first, second in (rise, fall):
        eighth = (second - first) / 8
        spans.append((first - eighth, second + eighth))
    return spans


def settled(time, vout, at, what):
    part = window(time, at - SETTLE_WINDOW, at)
    swing = float(np.ptp(vout[part]))
    if swing > SETTLE_PP:
        raise MeasureError(f"VOUT moves {swing * 1e3:.2f} mV in the {SETTLE_WINDOW * 1e6:g} us before {what}, so it has not settled")
    return float(np.mean(vout[part]))


def measure(time, vout, vin):
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not rising")
    (up_start, up_end), (down_start, down_end) = steps(time, vin)
    if up_end + RECOVERY > down_start - SETTLE_WINDOW:
        raise MeasureError("VIN holds its high level too briefly for the recovery and settling windows")
    if down_end + RECOVERY > time[-1]:
        raise MeasureError(f"the run ends less than {RECOVERY * 1e6:g} us after the falling step")
    deviations = []
    for start, end, what in ((up_start, up_end, "the rising step"), (down_start, down_end, "the falling step")):
        reference = settled(time, vout, start, what)
        deviation = vout[window(time, start, end + RECOVERY)] - reference
        deviations.append((reference, float(np.max(deviation)), float(np.min(deviation))))
    (low, up_high, up_low), (high, down_high, down_low) = deviations
    up = max(up_high, -up_low)
    down = max(down_high, -down_low)
    return {
        "line_step_mv": 1e3 * max(up, down),
        "line_step_up_mv": 1e3 * up,
        "line_step_down_mv": 1e3 * down,
        "vout_before_up_v": low,
        "vout_before_down_v": high,
        "vout_pp_end_mv": 1e3 * float(np.ptp(vout[window(time, time[-1] - END_WINDOW, time[-1])])),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, (vout, vin) = read_wrdata(folder / "line_step.txt", ["vout", "vin"])
        figures = measure(time, vout, vin)
    except MeasureError as error:
        sys.exit(f"line_step: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
