"""Figures computed from ngspice wrdata files."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, vectors):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and one array per vector name, complex where the file
    holds two columns for it.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) < 2:
        raise MeasureError(f"{path} has no header of vector names")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number: {error}") from None
    if data.ndim != 2 or len(data) < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} does not hold one column for each of {header}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")
    names = [name.lower() for name in header[1:]]
    columns = {}
    index = 1
    for position, name in enumerate(names):
        if name in columns:
            continue
        if position + 1 < len(names) and names[position + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    missing = [name for name in vectors if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return data[:, 0], [columns[name.lower()] for name in vectors]


def window(time, start, stop):
    part = (time >= start) & (time <= stop)
    if np.count_nonzero(part) < 3:
        raise MeasureError(f"no samples between {start:.4g} s and {stop:.4g} s")
    return part


def tian_loop_gain(vx, vy, iv, injected=1.0):
    """Return ratio at a break between a driver node x and a load node y.

    vx, vy: node voltages of the voltage-injection run (source vinj y x).
    iv: ngspice's current through vinj in the current-injection run, where
    `injected` amperes enter node x.
    """
    vx, vy, iv = (np.asarray(value, dtype=complex) for value in (vx, vy, iv))
    if np.any(vy == 0) or np.any(iv == 0):
        raise MeasureError("an injection run gave no signal")
    voltage_ratio = -vx / vy
    into_load = -iv
    into_driver = injected - into_load
    current_ratio = into_driver / into_load
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("the two injection runs are inconsistent")
    return (voltage_ratio * current_ratio - 1) / denominator


def phase_margin(frequency, gain):
    """Worst phase margin in degrees over every unity crossing of a return ratio.

    Returns (margin, crossover frequency). The return ratio must be above one at
    the lowest frequency and below one at the highest.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or len(frequency) != len(gain) or len(frequency) < 3:
        raise MeasureError("frequency and loop gain must be equal-length vectors")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not rising")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so the loop never crosses unity from above")
    if magnitude[-1] >= 1:
        raise MeasureError(f"loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz")
    if np.real(gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency, so the feedback is not negative")
    phase = np.unwrap(np.angle(gain))
    log_magnitude = np.log10(magnitude)
    margins = []
    for index in np.nonzero((log_magnitude[:-1] > 0) != (log_magnitude[1:] > 0))[0]:
        share = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        crossing = 10 ** (np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index]))
        margins.append((180 + np.degrees(crossing_phase), crossing))
    return min(margins)


def gain_at(frequency, gain, at):
    """Magnitude in dB of a complex response at one frequency (log interpolation)."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    decibels = 20 * np.log10(np.abs(np.asarray(gain)))
    return float(np.interp(np.log10(at), np.log10(frequency), decibels))
