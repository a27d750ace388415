import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches/post/deriv_amp.py"
sys.path.insert(0, str(ROOT / "benches/post"))
from deriv_amp import RAMP_START, RETURN_START, input_swing, transfer  # noqa: E402
from measure import MeasureError  # noqa: E402


def write(path, scale, columns):
    names = list(columns)
    lines = [" ".join(["scale"] + names)]
    for index, value in enumerate(scale):
        lines.append(" ".join(f"{number:.9e}" for number in [value] + [columns[name][index] for name in names]))
    path.write_text("\n".join(lines) + "\n")


def step_files(folder, dip_dn=0.03, rise_up=0.005):
    time = np.linspace(0, 5e-6, 10001)
    in_dn = 2.0 - dip_dn * np.exp(-((time - RAMP_START - 30e-9) / 10e-9) ** 2)
    in_up = 0.5 + rise_up * np.exp(-((time - RETURN_START - 30e-9) / 10e-9) ** 2)
    write(folder / "deriv_step.txt", time, {"v(in_dn)": in_dn, "v(in_up)": in_up})
    current = np.linspace(-50e-6, 50e-6, 201)
    write(folder / "deriv_transfer.txt", current, {"iin": current, "isink": 20 * current})
    gate = np.linspace(0.45, 2.1, 166)
    igate = 1e-9 * np.sin(gate * 7)
    igate[120] = -4.5e-9
    write(folder / "deriv_gate.txt", gate, {"igate": igate})


def run(folder):
    result = subprocess.run([sys.executable, str(POST)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {key: float(value) for key, value in figures.items()}


def test_swing_of_a_known_dip():
    time = np.linspace(0, 3e-6, 3001)
    node = 1.0 - 0.012 * ((time > 2.01e-6) & (time < 2.03e-6))
    assert input_swing(time, node, 2e-6, 2.05e-6) == pytest.approx(0.012, rel=1e-6)


def test_swing_is_taken_from_the_rest_value_before_the_ramp():
    time = np.linspace(0, 3e-6, 3001)
    node = 1.0 + 0.5 * (time > 2.5e-6)
    assert input_swing(time, node, 2e-6, 2.05e-6) == pytest.approx(0.0, abs=1e-12)


def test_transfer_of_a_linear_gain():
    current = np.linspace(-50e-6, 50e-6, 201)
    reversals, gain = transfer(current, 20 * current)
    assert reversals == 0
    assert gain == pytest.approx(20)


def test_transfer_counts_a_reversal_and_a_step():
    current = np.linspace(-50e-6, 50e-6, 201)
    output = 20 * current
    output[150:] -= 5e-4
    reversals, gain = transfer(current, output)
    assert reversals == 1
    assert gain > 900


def test_transfer_with_a_dead_zone_is_monotonic():
    current = np.linspace(-50e-6, 50e-6, 201)
    output = 20 * np.sign(current) * np.clip(np.abs(current) - 0.3e-6, 0, None)
    assert transfer(current, output) == (0, pytest.approx(20))


@pytest.mark.parametrize("dip_dn, rise_up", [(0.03, 0.005), (0.005, 0.03)])
def test_worst_of_both_inputs(tmp_path, dip_dn, rise_up):
    step_files(tmp_path, dip_dn, rise_up)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["input_swing_dn_mv"] == pytest.approx(dip_dn * 1e3, rel=1e-3)
    assert figures["input_swing_up_mv"] == pytest.approx(rise_up * 1e3, rel=1e-3)
    assert figures["input_swing_mv"] == pytest.approx(30, rel=1e-3)
    assert figures["transfer_max_gain"] == pytest.approx(20)


def test_idle_gate_current_is_the_largest_magnitude(tmp_path):
    step_files(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["idle_gate_na"] == pytest.approx(4.5, rel=1e-3)


@pytest.mark.parametrize("name", ["deriv_step.txt", "deriv_transfer.txt", "deriv_gate.txt"])
def test_a_missing_file_fails(tmp_path, name):
    step_files(tmp_path)
    (tmp_path / name).unlink()
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_a_garbled_file_fails(tmp_path):
    step_files(tmp_path)
    path = tmp_path / "deriv_transfer.txt"
    path.write_text(path.read_text().replace("e-05", "e-0x", 1))
    code, _ = run(tmp_path)
    assert code != 0


def test_a_flat_transfer_fails():
    current = np.linspace(-50e-6, 50e-6, 11)
    with pytest.raises(MeasureError):
        transfer(current, np.zeros_like(current))
