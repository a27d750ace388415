import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/post"))
from measure import MeasureError  # noqa: E402
from vin_ramp import measure, time_above  # noqa: E402

END = 200e-6


def trace(corners, final=1.2, step=0.5e-6):
    """VOUT through the given (time, volts) corners, then settling to final at 80 us."""
    time = np.arange(0, END + step / 2, step)
    points = [(0.0, 0.0), *corners, (80e-6, final), (END, final)]
    return time, np.interp(time, *zip(*points))


def test_known_plateau():
    time, vout = trace([(5e-6, 1.5), (55e-6, 1.5), (60e-6, 1.2)])
    figures = measure(time, vout)
    assert figures["vout_peak_v"] == pytest.approx(1.5, abs=1e-9)
    assert figures["t_peak_us"] == pytest.approx(5, abs=0.5)
    assert figures["vout_final_v"] == pytest.approx(1.2, abs=1e-9)
    # 1.32 V is crossed at 4.4 us going up and at 58 us coming down
    assert figures["t_above_1v32_us"] == pytest.approx(53.6, abs=1e-6)


def test_time_above_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert time_above(time, np.array([0.0, 2.0, 2.0, 0.0]), 1.5) == pytest.approx(1.5)
    assert time_above(time, np.array([2.0, 0.0, 0.0, 2.0]), 1.5) == pytest.approx(0.5)
    assert time_above(time, np.array([0.0, 1.0, 1.0, 0.0]), 1.5) == 0


@pytest.mark.parametrize("first, second", [(1.4, 1.45), (1.45, 1.4)])
def test_peak_is_the_higher_of_two_bumps(first, second):
    time, vout = trace([(5e-6, 1.2), (8e-6, 1.2), (10e-6, first), (12e-6, 1.2), (30e-6, 1.2), (32e-6, second), (34e-6, 1.2)])
    figures = measure(time, vout)
    assert figures["vout_peak_v"] == pytest.approx(1.45, abs=1e-9)
    assert figures["t_peak_us"] == pytest.approx(10 if first > second else 32, abs=1e-6)
    above_first = 2 * 2 * (first - 1.32) / (first - 1.2)
    above_second = 2 * 2 * (second - 1.32) / (second - 1.2)
    assert figures["t_above_1v32_us"] == pytest.approx(above_first + above_second, abs=1e-6)


def test_clean_start_spends_no_time_above():
    time, vout = trace([(20e-6, 1.25)])
    figures = measure(time, vout)
    assert figures["vout_peak_v"] == pytest.approx(1.25, abs=1e-9)
    assert figures["t_above_1v32_us"] == 0


def test_unsettled_output_fails():
    time, vout = trace([(5e-6, 1.5), (55e-6, 1.5), (60e-6, 1.2)])
    ringing = vout + np.where(time > 195e-6, 3e-3 * np.cos(2 * np.pi * 1e6 * time), 0)
    with pytest.raises(MeasureError, match="settled"):
        measure(time, ringing)
    drifting = vout + np.where(time > 150e-6, (time - 150e-6) * 300, 0)
    with pytest.raises(MeasureError, match="settled"):
        measure(time, drifting)


@pytest.mark.parametrize("final", [0.0, 1.1, 1.3])
def test_output_off_target_fails(final):
    time, vout = trace([(20e-6, 1.0)], final=final)
    with pytest.raises(MeasureError, match="regulate"):
        measure(time, vout)


def test_run_shorter_than_the_final_window_fails():
    time, vout = trace([(5e-6, 1.25)])
    with pytest.raises(MeasureError):
        measure(time[-5:], vout[-5:])


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/post/vin_ramp.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def test_script_prints_the_figures(tmp_path):
    time, vout = trace([(5e-6, 1.5), (55e-6, 1.5), (60e-6, 1.2)])
    rows = ["time vout"] + [f"{t:.9e} {v:.9e}" for t, v in zip(time, vout)]
    (tmp_path / "vin_ramp.txt").write_text("\n".join(rows) + "\n")
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(figures["vout_peak_v"]) == pytest.approx(1.5, abs=1e-6)
    assert float(figures["t_above_1v32_us"]) == pytest.approx(53.6, abs=1e-3)


def test_script_fails_without_its_file(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "vin_ramp.txt" in done.stderr


def test_script_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "vin_ramp.txt").write_text((ROOT / "tests/cases/vin_ramp_garbled.txt").read_text())
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "not a number" in done.stderr
