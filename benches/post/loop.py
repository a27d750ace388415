#!/usr/bin/env python3
"""Phase margin from the Tian injection runs that a loop deck writes to tian.txt."""

import os
import sys

import numpy as np
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, gain_at, phase_margin, read_wrdata, tian_loop_gain  # noqa: E402


def inner(frequency, gain):
    """An inner loop that should stay below unity: its peak, and its margin only if it crosses."""
    peak = int(np.argmax(np.abs(gain)))
    print(f"peak_db = {20 * np.log10(np.abs(gain[peak])):.2f}")
    print(f"peak_khz = {frequency[peak] / 1e3:.4g}")
    if np.abs(gain[peak]) >= 1:
        crossings = np.abs(gain) >= 1
        first = int(np.argmax(crossings))
        margin, _ = phase_margin(frequency[first:], gain[first:]) if first > 0 else phase_margin(frequency, gain)
        print(f"pm_deg = {margin:.2f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        frequency, (vx, vy, iv) = read_wrdata(folder / "tian.txt", ["vx", "vy", "iv"])
        gain = tian_loop_gain(vx, vy, iv)
        if "--inner" in sys.argv[1:]:
            inner(frequency, gain)
            return
        margin, crossover = phase_margin(frequency, gain)
        print(f"pm_deg = {margin:.2f}")
        print(f"crossover_khz = {crossover / 1e3:.4g}")
        print(f"gain_dc_db = {gain_at(frequency, gain, frequency[0]):.2f}")
        if frequency[0] <= 1e3:
            print(f"gain_1k_db = {gain_at(frequency, gain, 1e3):.2f}")
    except MeasureError as error:
        sys.exit(f"loop: {error}")


if __name__ == "__main__":
    main()
