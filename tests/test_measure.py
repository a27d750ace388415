import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/post"))
from measure import MeasureError, gain_at, phase_margin, read_wrdata, tian_loop_gain  # noqa: E402


def injection_runs(gain, driver_impedance, load_impedance):
    """Node voltages and source current of both Tian runs for an inverting driver -gain behind Zo into Zl."""
    ratio = driver_impedance / load_impedance
    vx = -(gain + ratio) / (1 + gain + ratio)
    vy = vx + 1
    node = 1 / ((1 + gain) / driver_impedance + 1 / load_impedance)
    iv = -node / load_impedance
    return vx, vy, iv


def write_wrdata(path, frequency, vectors):
    names = list(vectors)
    lines = [" ".join(["frequency"] + [name for name in names for _ in (0, 1)])]
    for index, value in enumerate(frequency):
        row = [value]
        for name in names:
            row += [vectors[name][index].real, vectors[name][index].imag]
        lines.append(" ".join(f"{number:.10e}" for number in row))
    path.write_text("\n".join(lines) + "\n")


def test_tian_gives_return_ratio_with_loading():
    gain = 100 / (1 + 3j)
    driver, load = 1000 + 500j, 2000 - 300j
    result = tian_loop_gain(*injection_runs(gain, driver, load))
    assert result == pytest.approx(gain * load / (driver + load), rel=1e-9)


def test_tian_with_swapped_nodes_is_wrong():
    gain, driver, load = 50.0, 3000.0, 1000.0
    vx, vy, iv = injection_runs(gain, driver, load)
    assert abs(tian_loop_gain(vy, vx, iv) - gain * load / (driver + load)) > 1


def test_tian_with_swapped_current_sign_is_wrong():
    gain, driver, load = 50.0, 3000.0, 1000.0
    vx, vy, iv = injection_runs(gain, driver, load)
    assert abs(tian_loop_gain(vx, vy, -iv) - gain * load / (driver + load)) > 1


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def exact_margin(dc_gain, first, second):
    # |T| = 1 solved on the squared magnitude, a quadratic in f^2
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    c = 1 - dc_gain**2
    f2 = (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)
    crossing = np.sqrt(f2)
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second)), crossing


@pytest.mark.parametrize("second", [1e5, 1e6, 3e6])
def test_phase_margin_of_two_poles(second):
    frequency = np.logspace(0, 9, 2000)
    margin, crossover = phase_margin(frequency, two_pole(frequency, 1e4, 100, second))
    expected, crossing = exact_margin(1e4, 100, second)
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossover == pytest.approx(crossing, rel=0.01)


def test_single_pole_is_ninety_degrees():
    frequency = np.logspace(0, 9, 500)
    margin, _ = phase_margin(frequency, 1e3 / (1 + 1j * frequency / 10))
    assert margin == pytest.approx(90, abs=0.2)


def crossings(first_margin, second_margin):
    frequency = np.logspace(0, 6, 601)
    magnitude = np.interp(np.log10(frequency), [0, 2, 3, 4, 6], [1, -0.5, 0.5, -0.5, -1])
    phase = np.where(frequency < 300, np.radians(first_margin - 180), np.radians(second_margin - 180))
    return frequency, 10**magnitude * np.exp(1j * phase)


@pytest.mark.parametrize("first, second", [(30, 60), (60, 30)])
def test_worst_crossing_is_taken_in_either_order(first, second):
    frequency, gain = crossings(first, second)
    gain[0] = abs(gain[0])
    margin, _ = phase_margin(frequency, gain)
    assert margin == pytest.approx(min(first, second), abs=0.5)


def test_no_crossing_fails():
    frequency = np.logspace(0, 6, 100)
    with pytest.raises(MeasureError):
        phase_margin(frequency, 0.5 / (1 + 1j * frequency))
    with pytest.raises(MeasureError):
        phase_margin(frequency, np.full(100, 10.0 + 0j))


def test_positive_feedback_fails():
    frequency = np.logspace(0, 6, 100)
    with pytest.raises(MeasureError):
        phase_margin(frequency, -100 / (1 + 1j * frequency / 10))


def test_gain_at_one_kilohertz():
    frequency = np.logspace(0, 6, 601)
    assert gain_at(frequency, 1e6 / (1j * frequency), 1e3) == pytest.approx(60, abs=0.05)
    with pytest.raises(MeasureError):
        gain_at(frequency, 1 / (1j * frequency), 1e7)


def test_read_wrdata_complex_and_real(tmp_path):
    frequency = np.array([1.0, 2.0, 3.0])
    path = tmp_path / "tian.txt"
    write_wrdata(path, frequency, {"vx": np.array([1 + 2j, 3 + 4j, 5 + 6j]), "vy": np.array([1j, 2j, 3j])})
    scale, (vx, vy) = read_wrdata(path, ["vx", "vy"])
    assert list(scale) == [1, 2, 3]
    assert vx[1] == 3 + 4j and vy[2] == 3j


def test_read_wrdata_garbled_missing_and_short(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["vx"])
    path = tmp_path / "bad.txt"
    path.write_text("frequency vx vx\n1 2 x\n2 3 4\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["vx"])
    path.write_text("frequency vx vx\n1 2 3\n2 3 4\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["vy"])
    path.write_text("frequency vx vx\n1 2\n2 3 4\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["vx"])
    path.write_text("frequency vx vx\n1 nan 3\n2 3 4\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["vx"])


def run_loop_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/post/loop.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def test_loop_script_on_known_ngspice_loop(tmp_path):
    deck = tmp_path / "tian_known.sp"
    deck.write_text((ROOT / "tests/cases/tian_known.sp").read_text())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    result = run_loop_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().split("\n"))
    frequency = np.logspace(1, 9, 2000)
    s = 2j * np.pi * frequency
    load = 1 / (1 / 20e3 + s * 1e-9)
    expected, _ = phase_margin(frequency, 1000 / (1 + s / (2 * np.pi * 1e3)) * load / (load + 5e3))
    assert float(figures["pm_deg"]) == pytest.approx(expected, abs=0.3)
    assert 10 < expected < 80


def test_loop_script_fails_without_data(tmp_path):
    assert run_loop_script(tmp_path).returncode != 0
    (tmp_path / "tian.txt").write_text("frequency vx vx vy vy iv iv\n")
    assert run_loop_script(tmp_path).returncode != 0


def run_inner(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/post/loop.py"), "--inner"], capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})


def write_tian(folder, frequency, gain):
    vx, vy, iv = injection_runs(gain, 1.0, 1e9)
    write_wrdata(folder / "tian.txt", frequency, {"vx": vx, "vy": vy, "iv": iv})


def test_inner_loop_peak_below_unity(tmp_path):
    frequency = np.logspace(1, 9, 801)
    s = 1j * frequency
    gain = 0.03 * (s / 1e5) / (1 + s / 1e5) / (1 + s / 1e7)
    write_tian(tmp_path, frequency, gain)
    done = run_inner(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["peak_db"]) == pytest.approx(20 * np.log10(np.max(np.abs(gain))), abs=0.05)
    assert -32 < float(figures["peak_db"]) < -29
    assert "pm_deg" not in figures


def test_inner_loop_that_crosses_reports_its_margin(tmp_path):
    frequency = np.logspace(1, 9, 801)
    s = 1j * frequency
    gain = 30 * (s / 1e5) / (1 + s / 1e5) / (1 + s / 1e7)
    write_tian(tmp_path, frequency, gain)
    done = run_inner(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["peak_db"]) > 20
    assert 60 < float(figures["pm_deg"]) < 120
