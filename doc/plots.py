#!/usr/bin/env python3
"""Draws the datasheet's plots from the run folders of the last `signoff run` (typical corner).

Writes doc/load_step_tt.png, doc/loop_tt.png, doc/psr_tt.png, doc/startup_tt.png and doc/noise_tt.png,
all generated files. The whole-circuit benches simulate ldo_core extracted from its layout.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/post"))
from load_step import edges  # noqa: E402
from measure import read_wrdata, tian_loop_gain  # noqa: E402

RUNS = ROOT / "build/signoff/reckon_rail/spec"


def load_step(out):
    time, (vout, gate, load, _, _) = read_wrdata(RUNS / "load_step/tt/load_step.txt",
                                                 ["vout", "gate", "iload", "isource", "isink"])
    up, down = edges(time, load)
    figure, axes = plt.subplots(3, 2, figsize=(8, 6), sharex="col")
    for column, (edge, title) in enumerate(((up, "100 uA to 10 mA"), (down, "10 mA to 100 uA"))):
        part = (time > edge - 0.2e-6) & (time < edge + 2e-6)
        shift = (time[part] - edge) * 1e6
        axes[0, column].plot(shift, load[part] * 1e3)
        axes[1, column].plot(shift, vout[part])
        axes[2, column].plot(shift, gate[part])
        axes[0, column].set_title(title)
        axes[2, column].set_xlabel("time from edge (us)")
    for row, label in enumerate(("load (mA)", "VOUT (V)", "GATE (V)")):
        axes[row, 0].set_ylabel(label)
    for axis in axes.flat:
        axis.grid(alpha=0.3)
    figure.suptitle("load step, extracted ldo_core, tt (VIN 2.5 V, 27 C)")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def loop(out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    for load in ("100u", "1m", "10m"):
        frequency, (vx, vy, iv) = read_wrdata(RUNS / f"loop/tt_iload_{load}/tian.txt", ["vx", "vy", "iv"])
        gain = tian_loop_gain(vx, vy, iv)
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"{load}A")
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    magnitude.axhline(0, color="k", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend()
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3)
    figure.suptitle("loop gain at the output, extracted ldo_core, tt (VIN 2.5 V, 27 C)")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def psr(out):
    frequency, (rejection,) = read_wrdata(RUNS / "psr/tt/psr.txt", ["psr_db"])
    figure, axis = plt.subplots(figsize=(8, 3.5))
    axis.semilogx(frequency, rejection)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.grid(alpha=0.3)
    figure.suptitle("supply rejection at 10 mA, extracted ldo_core, tt (VIN 2.5 V, 27 C)")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def startup(out):
    time, (vout, enable) = read_wrdata(RUNS / "startup/tt/startup_resistor.txt", ["v(vout)", "v(en)"])
    figure, axis = plt.subplots(figsize=(8, 3.5))
    axis.plot(time * 1e6, enable, label="EN")
    axis.plot(time * 1e6, vout, label="VOUT")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend()
    axis.grid(alpha=0.3)
    figure.suptitle("start-up from EN into 120 ohm, extracted ldo_core, tt (VIN 2.5 V, 27 C)")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def output_noise(out):
    data = np.loadtxt(RUNS / "model/tt/model_noise_spectrum.txt")
    if data.ndim != 2 or data.shape[1] != 3:
        raise SystemExit("plots.py: model_noise_spectrum.txt does not hold three columns")
    figure, axis = plt.subplots(figsize=(8, 3.5))
    axis.loglog(data[:, 0], data[:, 2] * 1e9, label="transistors (.noise of the closed loop)")
    axis.loglog(data[:, 0], data[:, 1] * 1e9, "--", label="model")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.legend()
    axis.grid(alpha=0.3, which="both")
    figure.suptitle("output noise at 10 mA, model and extracted ldo_core, tt (VIN 2.5 V, 27 C)")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main():
    load_step(ROOT / "doc/load_step_tt.png")
    loop(ROOT / "doc/loop_tt.png")
    psr(ROOT / "doc/psr_tt.png")
    startup(ROOT / "doc/startup_tt.png")
    output_noise(ROOT / "doc/noise_tt.png")


if __name__ == "__main__":
    main()
