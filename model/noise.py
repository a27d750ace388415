import numpy as np
from scipy.integrate import trapezoid

BOLTZMANN = 1.380649e-23


def integrated(frequency, density, low=100.0, high=100e3):
    """RMS of a noise density (V/sqrt(Hz)) from low to high."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if np.any(np.diff(frequency) <= 0) or frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError("the spectrum does not cover the band in rising frequency")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("the spectrum holds a negative or non-finite density")
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return float(np.sqrt(trapezoid(density[band] ** 2, frequency[band])))


def output_density(transfers, reference, amplifier, divider):
    """Output density from uncorrelated sources, each through its own closed-loop transfer to VOUT: ref_buffer's
    output noise on the reference input, error_amp's input-referred noise and the divider's noise at FB."""
    power = sum((np.abs(np.asarray(transfers[name])) * np.asarray(source)) ** 2
                for name, source in (("reference", reference), ("amplifier", amplifier), ("divider", divider)))
    return np.sqrt(power)


def thermal_density(resistance, kelvin):
    return float(np.sqrt(4 * BOLTZMANN * kelvin * resistance))


def error_percent(model, transistors):
    if transistors <= 0:
        raise ValueError("the transistors' noise is not positive")
    return 100 * (model - transistors) / transistors
