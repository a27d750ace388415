import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT))

from model import dc, noise, spice  # noqa: E402

BAND = np.logspace(2, 5, 121)


# noise through a single-pole loop
def test_single_pole_integral():
    white, gain, pole = 100e-9, 2.0, 20e3
    closed = gain / (1 + 1j * BAND / pole)
    density = noise.output_density(np.zeros_like(BAND), closed, np.zeros_like(BAND), np.full_like(BAND, white), np.zeros_like(BAND))
    expected = white * gain * np.sqrt(pole * (np.arctan(1e5 / pole) - np.arctan(1e2 / pole)))
    assert noise.integrated(BAND, density) == pytest.approx(expected, rel=2e-3)


def test_sources_add_in_power():
    unit = np.ones_like(BAND)
    density = noise.output_density(2 * unit, 2 * unit, 1e-7 * unit, 1e-7 * unit, 0 * unit)
    assert density == pytest.approx(np.sqrt(2) * 2e-7 * unit)
    density = noise.output_density(0 * unit, 2 * unit, 0 * unit, 3e-7 * unit, 4e-7 * unit)
    assert density == pytest.approx(2 * 5e-7 * unit)


def test_doubled_noise_is_caught():
    density = np.full_like(BAND, 1e-7)
    spice_rms = noise.integrated(BAND, density)
    assert noise.error_percent(noise.integrated(BAND, 2 * density), spice_rms) == pytest.approx(100)
    assert noise.error_percent(spice_rms, noise.integrated(BAND, 2 * density)) == pytest.approx(-50)


def test_band_must_be_covered():
    with pytest.raises(ValueError):
        noise.integrated(BAND[5:], np.ones(116))
    with pytest.raises(ValueError):
        noise.integrated(BAND, np.full_like(BAND, np.nan))


def test_thermal_density():
    assert noise.thermal_density(750e3, 300.15) == pytest.approx(111.5e-9, rel=2e-3)


# dc error
def test_terms_add_up():
    error = dc.DcError(vos_ref=1e-3, vos_ea=-2e-3, deriv_current=1.2e-9, gm_ea=12e-6, ratio=0.5005, moves=[0, -0.05])
    assert error.deriv_shift == pytest.approx(-0.1e-3)
    terms = error.terms
    assert terms["vos_ref_pct"] == pytest.approx(1 / 6)
    assert terms["vos_ea_pct"] == pytest.approx(-1 / 3)
    assert terms["deriv_term_pct"] == pytest.approx(-1 / 60)
    assert terms["divider_pct"] == pytest.approx(100 * (1 / 1.001 - 1))
    assert terms["regulation_pct"] == pytest.approx(-0.05)
    assert error.total == pytest.approx(-1.1 / 6 + 100 * (1 / 1.001 - 1) - 0.05)


@pytest.mark.parametrize("moves", [[0, -0.5, 0.3], [0.3, 0, -0.5]])
@pytest.mark.parametrize("offset", [1.0, -1.0])
def test_total_is_the_worst_condition(moves, offset):
    # the largest move is against the offset, so the worst error is at the other condition
    error = dc.DcError(vos_ref=6e-3 * offset, vos_ea=0, deriv_current=0, gm_ea=12e-6, ratio=0.5, moves=[offset * move for move in moves])
    assert error.terms["regulation_pct"] == pytest.approx(-0.5 * offset)
    assert error.total == pytest.approx(1.3 * offset)


def test_factor_of_two():
    # vout is 2 fb, so 6 mV at fb is 1% of 1.2 V, not 0.5% or 2%
    assert dc.percent_of_output(6e-3) == pytest.approx(1.0)
    assert dc.divider_percent(0.25) == pytest.approx(100.0)


def test_deriv_current_sign():
    # current into the gate needs fb lower, so vout falls
    sourcing = dc.DcError(0, 0, deriv_current=6e-9, gm_ea=10e-6, ratio=0.5, moves=[0])
    assert sourcing.terms["deriv_term_pct"] == pytest.approx(-0.1)


@pytest.mark.parametrize("deviations, expected", [([0.1, -0.3], -0.3), ([-0.3, 0.1], -0.3), ([0.3, -0.1], 0.3), ([-0.1, 0.3], 0.3)])
def test_worst_in_both_orders(deviations, expected):
    assert dc.worst(deviations) == expected


def test_regulation_from_crossings():
    assert dc.output_moves(0.6, [0.6, 0.6006, 0.5997]) == pytest.approx([0, 0.1, -0.05])
    assert dc.worst(dc.output_moves(0.6, [0.5997, 0.6, 0.6006])) == pytest.approx(0.1)
    with pytest.raises(dc.ModelError):
        dc.worst([])
    with pytest.raises(dc.ModelError):
        dc.DcError(0, 0, 0, 12e-6, 0.5, moves=[]).total


def test_zero_crossing():
    fb = np.arange(0.58, 0.62 + 1e-9, 0.5e-3)
    zero, slope = dc.zero_crossing(fb, 12e-6 * (fb - 0.6013))
    assert zero == pytest.approx(0.6013, abs=1e-7)
    assert slope == pytest.approx(12e-6)
    with pytest.raises(dc.ModelError):
        dc.zero_crossing(fb, -12e-6 * (fb - 0.6013))
    with pytest.raises(dc.ModelError):
        dc.zero_crossing(fb, 1e-3 * (fb - 0.59) * (fb - 0.61))
    with pytest.raises(dc.ModelError):
        dc.zero_crossing(fb, 12e-6 * (fb - 0.7))


def held_gate_core(zero, gm=12e-6, limit=5e-6):
    """Sweeps of a stand-in core whose gate current saturates at the tail current, counted as they are asked for."""
    windows = []

    def sweep(low, high, step):
        windows.append((low, high, step))
        fb = np.arange(low, high + step / 2, step)
        return fb, limit * np.tanh(gm * (fb - zero) / limit)
    return sweep, windows


def test_search_keeps_the_fine_window():
    sweep, windows = held_gate_core(0.6013)
    zero, slope = dc.search_zero(sweep)
    assert zero == pytest.approx(0.6013, abs=1e-6)
    assert slope == pytest.approx(12e-6, rel=0.02)
    assert windows == [(0.58, 0.62, 0.5e-3)]


@pytest.mark.parametrize("zero", [0.536, 0.672])
def test_search_moves_the_window_onto_a_far_zero(zero):
    sweep, windows = held_gate_core(zero)
    found, slope = dc.search_zero(sweep)
    assert found == pytest.approx(zero, abs=1e-6)
    assert slope == pytest.approx(12e-6, rel=0.02)
    assert len(windows) == 3
    assert windows[2][0] < zero < windows[2][1]
    assert windows[2][2] == 0.5e-3


def test_search_fails_without_one_zero():
    for far in (0.25, 0.95):
        with pytest.raises(dc.ModelError, match="0 times"):
            dc.search_zero(held_gate_core(far)[0])

    def two_zeros(low, high, step):
        fb = np.arange(low, high + step / 2, step)
        return fb, 1e-3 * (fb - 0.4) * (fb - 0.8) + 1e-6
    with pytest.raises(dc.ModelError, match="2 times"):
        dc.search_zero(two_zeros)


def test_gate_for_current():
    gate = np.linspace(0, 2.5, 501)
    current = 0.02 * np.clip(1.5 - gate, 0, None) ** 2
    assert dc.gate_for_current(gate, current, 0.02 * 0.25) == pytest.approx(1.0, abs=1e-3)
    with pytest.raises(dc.ModelError):
        dc.gate_for_current(gate, current, 1.0)
    with pytest.raises(dc.ModelError):
        dc.gate_for_current(gate, current[::-1], 0.005)


# simulation output
def test_garbled_table_fails():
    with pytest.raises(spice.SimulationError):
        spice.table(CASES / "model_pass_garbled.txt", 3)


def test_truncated_or_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.table(CASES / "model_noise_truncated.txt", 2)
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "model_pass.txt", 3)


def test_printed_values():
    assert spice.value("refbuf_v = 6.0001e-01\n", "refbuf_v") == pytest.approx(0.60001)
    for log in ("", "refbuf_v = 0.6\nrefbuf_v = 0.6\n", "refbuf_v = nan\n", "refbuf_v = volts\n"):
        with pytest.raises(spice.SimulationError):
            spice.value(log, "refbuf_v")


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(CASES / "model_broken.sp", tmp_path)


def test_missing_output_fails(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("model deck that writes nothing\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, outputs=["model_pass.txt"])


def test_bench_without_header_exits_nonzero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                    "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_VDD": "2.5", "SIGNOFF_TEMP": "27"}
    done = subprocess.run([sys.executable, str(ROOT / "benches/model.py")], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_node_voltages_of_one_instance(tmp_path):
    voltages = spice.node_voltages(CASES / "model_core_op.txt", "xcore")
    assert voltages == {"xcore.up": pytest.approx(0.57631518314), "xcore.xda_p3": pytest.approx(2.4297770527),
                        "xcore.xea_d1": pytest.approx(0.56178847004), "xcore.xea_tail": pytest.approx(1.5603324067)}
    spice.write_nodesets(tmp_path / "nodeset.inc", voltages)
    lines = (tmp_path / "nodeset.inc").read_text().splitlines()
    assert lines[1] == ".nodeset v(xcore.xda_p3)=2.42977705"
    assert len(lines) == 4


def test_garbled_or_missing_node_voltages_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="not finite"):
        spice.node_voltages(CASES / "model_core_op_garbled.txt", "xcore")
    with pytest.raises(spice.SimulationError, match="no node"):
        spice.node_voltages(CASES / "model_core_op.txt", "xref")
    (tmp_path / "cut.txt").write_text("xcore.up = 0.576\nxcore.xda_p3 =\n")
    with pytest.raises(spice.SimulationError, match="not 'name = value'"):
        spice.node_voltages(tmp_path / "cut.txt", "xcore")
    (tmp_path / "word.txt").write_text("xcore.up = volts\n")
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.node_voltages(tmp_path / "word.txt", "xcore")
    with pytest.raises(spice.SimulationError, match="does not exist"):
        spice.node_voltages(tmp_path / "model_core_op.txt", "xcore")
