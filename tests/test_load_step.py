import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/post"))
from load_step import inputs, measure  # noqa: E402
from measure import MeasureError  # noqa: E402

UP, DOWN, END = 50e-6, 90e-6, 130e-6


def pulse(time, start, width, charge):
    return np.where((time >= start) & (time < start + width), charge / width, 0.0)


def waveform(dip_rise=0.1, peak_rise=0.02, dip_fall=0.03, peak_fall=0.08, level=1.2, ring=0.0):
    time = np.linspace(19e-6, END, 200001)
    load = np.where((time > UP) & (time < DOWN), 10e-3, 100e-6)
    vout = np.full_like(time, level)
    gate = np.where((time > UP) & (time < DOWN), 1.5, 1.9)

    def bump(at, depth, width):
        return depth * np.exp(-(((time - at) / width) ** 2))

    vout += -bump(UP + 0.1e-6, dip_rise, 30e-9) + bump(UP + 0.3e-6, peak_rise, 50e-9)
    vout += bump(DOWN + 0.1e-6, peak_fall, 30e-9) - bump(DOWN + 0.4e-6, dip_fall, 60e-9)
    if ring:
        after = time > UP + 0.5e-6
        vout[after & (time < DOWN)] += ring * np.sin(2 * np.pi * 20e6 * time[after & (time < DOWN)]) * np.exp(
            -(time[after & (time < DOWN)] - UP - 0.5e-6) / 0.3e-6)
    isource = np.where((time > DOWN) & (time < DOWN + 0.2e-6), 20e-6, 0.0)
    isink = np.where((time > UP) & (time < UP + 0.1e-6), 30e-6, 0.0)
    return time, vout, gate, load, isource, isink


def test_known_excursions():
    figures = measure(*waveform())
    assert figures["dip_rise_mv"] == pytest.approx(100, abs=0.5)
    assert figures["peak_rise_mv"] == pytest.approx(20, abs=0.5)
    assert figures["peak_fall_mv"] == pytest.approx(80, abs=0.5)
    assert figures["dip_fall_mv"] == pytest.approx(30, abs=0.5)
    assert figures["gate_step_v"] == pytest.approx(0.4, abs=1e-6)
    assert figures["da_sink_charge_rise_pc"] == pytest.approx(3.0, rel=0.02)
    assert figures["da_source_charge_fall_pc"] == pytest.approx(4.0, rel=0.02)


def test_charge_counts_from_before_the_edge_to_one_microsecond_after():
    time, vout, gate, load, isource, isink = waveform()
    isink, isource = np.zeros_like(isink), np.zeros_like(isource)
    for edge, current in ((UP, isink), (DOWN, isource)):
        current += pulse(time, edge - 0.15e-6, 0.1e-6, 1e-12)
        current += pulse(time, edge + 0.4e-6, 0.1e-6, 2e-12)
        current += pulse(time, edge + 0.85e-6, 0.1e-6, 4e-12)
        current += pulse(time, edge - 0.5e-6, 0.1e-6, 8e-12)
        current += pulse(time, edge + 1.1e-6, 0.1e-6, 16e-12)
        current += pulse(time, edge + 2e-6, 0.5e-6, 32e-12)
    figures = measure(time, vout, gate, load, isource, isink)
    assert figures["da_sink_charge_rise_pc"] == pytest.approx(7.0, rel=0.01)
    assert figures["da_source_charge_fall_pc"] == pytest.approx(7.0, rel=0.01)


@pytest.mark.parametrize("at_rise, at_fall", [(3e-12, 5e-12), (5e-12, 3e-12)])
def test_charge_is_taken_at_its_own_edge(at_rise, at_fall):
    time, vout, gate, load, isource, isink = waveform()
    isink = pulse(time, UP + 0.1e-6, 0.2e-6, at_rise) + pulse(time, DOWN + 0.5e-6, 0.2e-6, at_fall)
    isource = pulse(time, UP + 0.5e-6, 0.2e-6, 2 * at_fall) + pulse(time, DOWN + 0.1e-6, 0.2e-6, 2 * at_rise)
    figures = measure(time, vout, gate, load, isource, isink)
    assert figures["da_sink_charge_rise_pc"] == pytest.approx(1e12 * at_rise, rel=0.01)
    assert figures["da_source_charge_fall_pc"] == pytest.approx(2e12 * at_rise, rel=0.01)


def test_opposing_currents_cancel_in_the_charge():
    time, vout, gate, load, isource, isink = waveform()
    isink = pulse(time, UP, 0.4e-6, 8e-12)
    isource = pulse(time, UP, 0.4e-6, 2e-12) + pulse(time, DOWN, 0.4e-6, 6e-12)
    isink += pulse(time, DOWN + 0.2e-6, 0.2e-6, 1e-12)
    figures = measure(time, vout, gate, load, isource, isink)
    assert figures["da_sink_charge_rise_pc"] == pytest.approx(6.0, rel=0.01)
    assert figures["da_source_charge_fall_pc"] == pytest.approx(5.0, rel=0.01)


@pytest.mark.parametrize("rise, fall", [(0.1, 0.15), (0.15, 0.1)])
def test_deepest_dip_over_both_edges(rise, fall):
    figures = measure(*waveform(dip_rise=rise, dip_fall=fall))
    assert figures["undershoot_mv"] == pytest.approx(1e3 * max(rise, fall), abs=0.5)


@pytest.mark.parametrize("rise, fall", [(0.13, 0.05), (0.05, 0.13)])
def test_highest_peak_over_both_edges(rise, fall):
    figures = measure(*waveform(peak_rise=rise, peak_fall=fall))
    assert figures["overshoot_mv"] == pytest.approx(1e3 * max(rise, fall), abs=0.5)


def test_ringing_is_flagged():
    assert measure(*waveform())["ringing_flag"] == 0
    assert measure(*waveform(ring=0.05))["ringing_flag"] == 1


def test_unsettled_output_fails():
    time, vout, gate, load, isource, isink = waveform()
    drift = vout + np.where(time > 100e-6, (time - 100e-6) * 1e3, 0)
    with pytest.raises(MeasureError, match="settled"):
        measure(time, drift, gate, load, isource, isink)
    early = vout + np.where((time > 45e-6) & (time < UP), 5e-3 * np.sin(2 * np.pi * 1e6 * time), 0)
    with pytest.raises(MeasureError, match="settled"):
        measure(time, early, gate, load, isource, isink)


def test_load_without_edges_or_in_wrong_order_fails():
    time, vout, gate, load, isource, isink = waveform()
    with pytest.raises(MeasureError):
        measure(time, vout, gate, np.full_like(load, 1e-3), isource, isink)
    with pytest.raises(MeasureError):
        measure(time, vout, gate, 10.1e-3 - load, isource, isink)


def test_script_fails_without_its_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/post/load_step.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "load_step.txt" in done.stderr


def input_nodes(time, swing_rise=0.012, swing_fall=0.007):
    in_dn = 2.0 - swing_rise * np.exp(-(((time - UP - 50e-9) / 20e-9) ** 2))
    in_dn += 0.3 * np.exp(-(((time - DOWN - 50e-9) / 20e-9) ** 2))
    in_up = 0.5 + swing_fall * np.exp(-(((time - DOWN - 50e-9) / 20e-9) ** 2))
    in_up -= 0.3 * np.exp(-(((time - UP - 50e-9) / 20e-9) ** 2))
    bias_dn = 0.5e-6 + 9.5e-6 * np.exp(-(((time - UP - 0.1e-6) / 30e-9) ** 2))
    return in_dn, in_up, bias_dn


def test_input_swing_of_each_half_at_its_own_edge():
    time, vout, gate, load, isource, isink = waveform()
    figures = inputs(time, vout, load, *input_nodes(time))
    assert figures["input_swing_rise_mv"] == pytest.approx(12, rel=1e-3)
    assert figures["input_swing_fall_mv"] == pytest.approx(7, rel=1e-3)
    assert figures["input_swing_mv"] == pytest.approx(12, rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(0.004, 0.009), (0.009, 0.004)])
def test_input_swing_takes_the_larger_half(rise, fall):
    time, vout, gate, load, isource, isink = waveform()
    figures = inputs(time, vout, load, *input_nodes(time, rise, fall))
    assert figures["input_swing_mv"] == pytest.approx(9, rel=1e-3)


def test_bias_is_read_where_vout_is_lowest():
    time, vout, gate, load, isource, isink = waveform()
    in_dn, in_up, bias_dn = input_nodes(time)
    assert inputs(time, vout, load, in_dn, in_up, bias_dn)["deriv_bias_at_min_ua"] == pytest.approx(10, rel=1e-3)
    late = 0.5e-6 + 9.5e-6 * np.exp(-(((time - UP - 0.4e-6) / 30e-9) ** 2))
    assert inputs(time, vout, load, in_dn, in_up, late)["deriv_bias_at_min_ua"] == pytest.approx(0.5, rel=1e-2)


def test_script_fails_on_a_file_without_the_input_nodes(tmp_path):
    time, vout, gate, load, isource, isink = waveform()
    rows = ["time vout gate iload isource isink"]
    rows += [" ".join(f"{value:.9e}" for value in row) for row in zip(time[::50], vout[::50], gate[::50], load[::50],
                                                                         isource[::50], isink[::50])]
    (tmp_path / "load_step.txt").write_text("\n".join(rows) + "\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches/post/load_step.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "in_dn" in done.stderr
