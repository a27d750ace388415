#!/usr/bin/env python3
"""Drift of VOUT over the last 50 us of a reg run, from the waveform that the deck writes to vout.txt."""

import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata  # noqa: E402

SPAN = 50e-6
POINTS = 4001

# the unloaded peak is read from 60 us on, 30 us after the deck's load edge, and so is the drift
START = 60e-6


def _running_means(cumulative, step, period):
    """Means over one period ending at each grid point from the period on, from the running integral."""
    lag = period / step
    ends = np.arange(int(np.ceil(lag)), len(cumulative))
    starts = np.interp(ends - lag, np.arange(len(cumulative)), cumulative)
    return ends, (cumulative[ends] - starts) / period


def _roughness(cumulative, step, period):
    ends, means = _running_means(cumulative, step, period)
    centred = ends - ends.mean()
    return float(np.mean((means - np.polyval(np.polyfit(centred, means, 1), centred)) ** 2))


def ringing_period(value, step, shortest, longest):
    """Period of the ringing on a uniform grid: the window length whose running mean is most nearly a line.

    A mean over a whole period cancels a ringing and every harmonic of it, so at the true period the
    running mean keeps only the trend. Where the signal does not ring, the period is only a window
    length, and means over it still follow the trend.
    """
    cumulative = np.concatenate([[0.0], np.cumsum((value[1:] + value[:-1]) / 2) * step])
    trials = np.geomspace(shortest, longest, 300)
    roughness = [_roughness(cumulative, step, period) for period in trials]

    def refine(k):
        bracket = (trials[max(k - 1, 0)], trials[min(k + 1, len(trials) - 1)])
        found = minimize_scalar(lambda period: _roughness(cumulative, step, period), bounds=bracket, method="bounded",
                                options={"xatol": step * 1e-3})
        return (found.fun, found.x) if found.fun <= roughness[k] else (roughness[k], trials[k])

    dips = [refine(k) for k in range(len(trials))
            if (k == 0 or roughness[k] <= roughness[k - 1]) and (k == len(trials) - 1 or roughness[k] <= roughness[k + 1])]

    # every multiple of the period cancels the ringing too, so the shortest window that comes near the
    # best (within a millionth of the signal's own variance) is taken
    index = np.arange(len(value)) - (len(value) - 1) / 2
    variance = np.var(value - np.polyval(np.polyfit(index, value, 1), index))
    floor = 4 * min(dip[0] for dip in dips) + 1e-6 * variance
    return float(min(dip[1] for dip in dips if dip[0] <= floor))


class TooShort(MeasureError):
    """The run ends before the drift's span and two of the shortest periods fit after the start."""


def drift(time, vout, span=SPAN, start=None):
    """Signed drift of VOUT over the last span, and half its peak-to-peak over the last ringing period (volts).

    The unloaded output rings at tens of kilohertz with an amplitude far above the drift that matters.
    A mean over one whole ringing period cancels the ringing and its harmonics but for a rest from the
    ringing's decay, which a second such mean takes out. The drift is that twice-averaged VOUT at the
    end less its value one span earlier. Nothing before start (the run's first sample if None) is used.
    """
    time, vout = np.asarray(time, dtype=float), np.asarray(vout, dtype=float)
    if time.ndim != 1 or time.shape != vout.shape or len(time) < 2:
        raise MeasureError("time and VOUT must be two columns of equal length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise monotonically")
    end = time[-1]
    first = time[0] if start is None else max(start, time[0])
    longest = min(span, (end - first - span) / 2)
    shortest = span / 50
    if longest < 2 * shortest:
        raise TooShort(f"the run ends at {end * 1e6:.4g} us, too early for the drift over {span * 1e6:.4g} us "
                       f"after {first * 1e6:.4g} us")
    if np.count_nonzero(time >= end - span - 2 * longest) < 40:
        raise MeasureError(f"fewer than 40 samples in the last {(span + 2 * longest) * 1e6:.4g} us")

    # uniform grid, so that every part weighs the same
    grid = np.linspace(end - span - 2 * longest, end, POINTS)
    step = grid[1] - grid[0]
    value = np.interp(grid, time, vout)
    period = ringing_period(value, step, shortest, 0.98 * longest)

    cumulative = np.concatenate([[0.0], np.cumsum((value[1:] + value[:-1]) / 2) * step])
    ends, once = _running_means(cumulative, step, period)
    twice_cumulative = np.concatenate([[0.0], np.cumsum((once[1:] + once[:-1]) / 2) * step])
    twice_ends, twice = _running_means(twice_cumulative, step, period)
    smoothed = np.interp(grid, grid[ends[twice_ends]], twice, left=np.nan)
    change = float(smoothed[-1] - np.interp(end - span, grid, smoothed))
    if not np.isfinite(change):
        raise MeasureError("the run is too short for two ringing periods before the drift")

    fine = np.linspace(end - period, end, POINTS)
    last = np.interp(fine, time, vout) - change * (fine - end) / span
    return change, float((last.max() - last.min()) / 2)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, (vout,) = read_wrdata(folder / "vout.txt", ["v(vout)"])
        change, ringing = drift(time, vout, start=START)
    except TooShort as error:
        # the loaded runs stop at 80 us; no drift figure is printed, so a row that needs one fails
        print(f"reg: no drift figure: {error}")
        return
    except MeasureError as error:
        sys.exit(f"reg: {error}")
    print(f"vout_drift_mv = {change * 1e3:.4f}")
    print(f"vout_ringing_mv = {ringing * 1e3:.4f}")


if __name__ == "__main__":
    main()
