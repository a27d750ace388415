import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/post"))
from line_step import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

UP, DOWN, EDGE, END = 80e-6, 121e-6, 1e-6, 160e-6
LINE = 10e-3


def waveform(rise=0.05, dip=0.08, end=END):
    """VIN stepped 2.3 to 3.3 V and back; VOUT 10 mV higher at 3.3 V, with a bump after each step."""
    time = np.arange(0, end + 5e-9, 10e-9)
    vin = np.interp(time, [0, 2e-6, UP, UP + EDGE, DOWN, DOWN + EDGE, end], [0, 2.3, 2.3, 3.3, 3.3, 2.3, 2.3])
    vout = 1.2 + LINE * np.interp(time, [UP, UP + EDGE, DOWN, DOWN + EDGE], [0, 1, 1, 0])
    vout += rise * np.exp(-(((time - UP - 1.5e-6) / 0.3e-6) ** 2))
    vout -= dip * np.exp(-(((time - DOWN - 1.5e-6) / 0.3e-6) ** 2))
    return time, vout, vin


def test_known_deviations_from_each_reference():
    figures = measure(*waveform())
    # the rise sits on the 10 mV line shift, and the dip is taken from the 3.3 V level
    assert figures["line_step_up_mv"] == pytest.approx(60, abs=0.05)
    assert figures["line_step_down_mv"] == pytest.approx(90, abs=0.05)
    assert figures["line_step_mv"] == pytest.approx(90, abs=0.05)
    assert figures["vout_before_up_v"] == pytest.approx(1.2, abs=1e-9)
    assert figures["vout_before_down_v"] == pytest.approx(1.21, abs=1e-9)
    assert figures["vout_pp_end_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("rise, dip", [(0.03, 0.07), (0.07, 0.03)])
def test_larger_deviation_of_the_two_steps(rise, dip):
    figures = measure(*waveform(rise=rise, dip=dip))
    assert figures["line_step_mv"] == pytest.approx(1e3 * max(rise + LINE, dip + LINE), abs=0.05)


def test_deviation_below_the_reference_counts():
    time, vout, vin = waveform(rise=0.0, dip=0.0)
    vout -= 0.04 * np.exp(-(((time - UP - 0.5e-6) / 0.2e-6) ** 2))
    vout += 0.025 * np.exp(-(((time - DOWN - 0.5e-6) / 0.2e-6) ** 2))
    figures = measure(time, vout, vin)
    # halfway up each edge the line shift is 5 mV
    assert figures["line_step_up_mv"] == pytest.approx(35, abs=0.5)
    assert figures["line_step_down_mv"] == pytest.approx(20, abs=0.5)


def test_only_thirty_microseconds_after_each_step_count():
    time, vout, vin = waveform(rise=0.0, dip=0.0)
    counted = vout + 0.03 * np.exp(-(((time - UP - EDGE - 28e-6) / 0.2e-6) ** 2))
    assert measure(time, counted, vin)["line_step_up_mv"] == pytest.approx(40, abs=0.05)
    late = vout + 0.03 * np.exp(-(((time - UP - EDGE - 33e-6) / 0.2e-6) ** 2))
    assert measure(time, late, vin)["line_step_up_mv"] == pytest.approx(10, abs=0.05)


def test_oscillation_at_the_end_shows_in_the_end_swing():
    time, vout, vin = waveform()
    vout += np.where(time > 153e-6, 2e-3 * np.cos(2 * np.pi * 1e6 * time), 0)
    figures = measure(time, vout, vin)
    assert figures["vout_pp_end_mv"] == pytest.approx(4, abs=0.01)
    assert figures["line_step_mv"] == pytest.approx(90, abs=0.05)


@pytest.mark.parametrize("at", [UP, DOWN])
def test_unsettled_output_before_a_step_fails(at):
    time, vout, vin = waveform()
    vout += np.where((time > at - 4e-6) & (time < at), 1.5e-3 * np.cos(2 * np.pi * 1e6 * time), 0)
    with pytest.raises(MeasureError, match="settled"):
        measure(time, vout, vin)


def test_missing_step_or_short_run_fails():
    time, vout, vin = waveform()
    with pytest.raises(MeasureError, match="never steps"):
        measure(time, vout, np.minimum(vin, 2.3))
    with pytest.raises(MeasureError, match="crosses"):
        measure(time, vout, np.interp(time, [0, 2e-6, UP, UP + EDGE, DOWN, DOWN + EDGE, 135e-6, 136e-6, 140e-6, 141e-6, END],
                                      [0, 2.3, 2.3, 3.3, 3.3, 2.3, 2.3, 3.3, 3.3, 2.3, 2.3]))
    with pytest.raises(MeasureError, match="ends"):
        measure(*waveform(end=145e-6))


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/post/line_step.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def test_script_prints_the_figures(tmp_path):
    time, vout, vin = waveform()
    rows = ["time vout vin"] + [f"{t:.9e} {v:.9e} {s:.9e}" for t, v, s in zip(time[::5], vout[::5], vin[::5])]
    (tmp_path / "line_step.txt").write_text("\n".join(rows) + "\n")
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(figures["line_step_mv"]) == pytest.approx(90, abs=0.1)


def test_script_fails_without_its_file(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "line_step.txt" in done.stderr


def test_script_fails_on_a_file_without_vin(tmp_path):
    (tmp_path / "line_step.txt").write_text((ROOT / "tests/cases/line_step_without_vin.txt").read_text())
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "vin" in done.stderr
