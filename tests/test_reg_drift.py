import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/post"))
from measure import MeasureError  # noqa: E402
from reg import TooShort, drift, ringing_period  # noqa: E402

END = 300e-6


def steps(seed=1):
    """Uneven time steps of 5 to 20 ns from 0 to 300 us, as ngspice takes them."""
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(5e-9, 20e-9, 40000))])
    return np.append(time[time < END], END)


def unloaded(time, change, amplitude=5e-3, frequency=42e3, phase=1.0):
    """VOUT moving by change over the last 50 us, with decaying ringing as the unloaded output shows."""
    ringing = amplitude * np.exp(-time / 200e-6) * np.sin(2 * np.pi * frequency * time + phase)
    return 1.21 + change * (time - (END - 25e-6)) / 50e-6 + ringing


def last_swing(time, amplitude, frequency, phase):
    """Half the peak-to-peak of the ringing alone over its last period."""
    fine = np.linspace(END - 1 / frequency, END, 20001)
    ringing = amplitude * np.exp(-fine / 200e-6) * np.sin(2 * np.pi * frequency * fine + phase)
    return (ringing.max() - ringing.min()) / 2


@pytest.mark.parametrize("change", [3e-3, -3e-3, 1.5e-3, 0.0])
def test_known_drift_under_ringing(change):
    time = steps()
    measured, ringing = drift(time, unloaded(time, change))
    assert measured == pytest.approx(change, abs=0.02e-3)
    assert ringing == pytest.approx(last_swing(time, 5e-3, 42e3, 1.0), rel=0.02)


@pytest.mark.parametrize("phase", [0.0, 2.4])
@pytest.mark.parametrize("frequency", [22e3, 42e3, 90e3])
def test_ringing_alone_reads_no_drift(frequency, phase):
    time = steps(2)
    measured, _ = drift(time, unloaded(time, 0.0, amplitude=10e-3, frequency=frequency, phase=phase))
    assert abs(measured) < 0.02e-3


@pytest.mark.parametrize("phase", [0.0, 4.0])
@pytest.mark.parametrize("change", [1e-3, -1e-3])
def test_harmonics_of_a_sustained_ringing_cancel(change, phase):
    time = steps(5)
    cycle = 2 * np.pi * 34e3 * time + phase
    wave = np.sin(cycle) + 0.4 * np.sin(2 * cycle + 0.3) + 0.2 * np.sin(3 * cycle + 1)
    vout = 1.198 + change * (time - (END - 25e-6)) / 50e-6 + 20e-3 * np.exp(-time / 2e-3) * wave
    measured, ringing = drift(time, vout)
    assert measured == pytest.approx(change, abs=0.02e-3)
    assert 15e-3 < ringing < 25e-3


@pytest.mark.parametrize("frequency", [22e3, 42e3, 90e3])
def test_period_is_the_fundamental(frequency):
    time = np.linspace(0, 100e-6, 4001)
    cycle = 2 * np.pi * frequency * time
    wave = 1.2 + 1e-3 * time / 100e-6 + 10e-3 * (np.sin(cycle) + 0.5 * np.sin(2 * cycle + 0.7))
    assert ringing_period(wave, time[1], 1e-6, 49e-6) == pytest.approx(1 / frequency, rel=1e-3)


def test_settling_exponential_reads_at_least_its_last_50_us():
    # with no ringing the averaging window is free, and a window that reaches back reads a steeper part
    time = steps(3)
    tau = 100e-6
    vout = 1.2 + 20e-3 * (1 - np.exp(-time / tau))
    expected = 20e-3 * (np.exp(-(END - 50e-6) / tau) - np.exp(-END / tau))
    measured, ringing = drift(time, vout)
    assert expected < measured < 1.7 * expected
    assert ringing < 0.5e-3


def test_only_the_last_150_us_count():
    # the last 50 us and two of the longest ringing periods before them
    time = steps(4)
    vout = unloaded(time, 2e-3)
    earlier = vout + np.where(time < END - 151e-6, 0.2 * (1 - time / END), 0)
    assert drift(time, earlier)[0] == pytest.approx(2e-3, abs=0.05e-3)


def test_load_edge_before_the_start_is_left_out():
    # a 200 mV recovery just before 60 us lies inside the window that the run alone would take
    time = steps(6)
    vout = unloaded(time, -1e-3) + np.where((time > 50e-6) & (time < 58e-6), 200e-3, 0)
    short = time < 200e-6
    assert drift(time[short], vout[short], start=60e-6)[0] == pytest.approx(-1e-3, abs=0.05e-3)
    assert abs(drift(time[short], vout[short])[0] + 1e-3) > 0.5e-3


def test_loaded_run_of_80_us_is_too_short():
    time = np.linspace(0, 80e-6, 8001)
    vout = 1.198 + 0.5e-3 * (time - 55e-6) / 50e-6
    with pytest.raises(TooShort, match="after 60 us"):
        drift(time, vout, start=60e-6)


def test_short_run_fails():
    time = steps()
    part = time > END - 40e-6
    with pytest.raises(MeasureError, match="too early"):
        drift(time[part], unloaded(time, 1e-3)[part])


def test_sparse_run_fails():
    time = np.linspace(0, END, 11)
    with pytest.raises(MeasureError, match="samples"):
        drift(time, unloaded(time, 1e-3))


def test_time_out_of_order_fails():
    time = steps()
    vout = unloaded(time, 1e-3)
    time[-3], time[-2] = time[-2], time[-3]
    with pytest.raises(MeasureError, match="monotonic"):
        drift(time, vout)


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/post/reg.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def write(folder, time, vout):
    rows = ["time v(vout)"] + [f"{t:.10e} {v:.10e}" for t, v in zip(time, vout)]
    (folder / "vout.txt").write_text("\n".join(rows) + "\n")


def test_script_prints_the_drift(tmp_path):
    time = steps()
    write(tmp_path, time, unloaded(time, -2e-3))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(figures["vout_drift_mv"]) == pytest.approx(-2.0, abs=0.02)
    assert float(figures["vout_ringing_mv"]) == pytest.approx(last_swing(time, 5, 42e3, 1.0), rel=0.02)


def test_script_prints_no_drift_for_a_loaded_run(tmp_path):
    time = np.linspace(0, 80e-6, 8001)
    write(tmp_path, time, 1.198 + 0.5e-3 * time / 80e-6)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "vout_drift_mv" not in done.stdout
    assert "no drift figure" in done.stdout


def test_script_fails_without_its_file(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "vout.txt" in done.stderr


def nan_line(text):
    lines = text.split("\n")
    lines[len(lines) // 2] = "2.5e-04 nan(ind)"
    return "\n".join(lines)


@pytest.mark.parametrize("garble, message", [
    (nan_line, "not a number"),
    (lambda text: text.replace("v(vout)", "v(gate)", 1), "lacks"),
])
def test_script_fails_on_a_garbled_file(tmp_path, garble, message):
    time = steps()
    write(tmp_path, time, unloaded(time, 1e-3))
    (tmp_path / "vout.txt").write_text(garble((tmp_path / "vout.txt").read_text()))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
