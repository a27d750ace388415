import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT))

from model import dc, divider, draws, loop, noise, spice  # noqa: E402

BAND = np.logspace(2, 5, 121)
ZERO = np.zeros_like(BAND)
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice")


# noise through a single-pole loop
def test_single_pole_integral():
    white, gain, pole = 100e-9, 2.0, 20e3
    closed = gain / (1 + 1j * BAND / pole)
    transfers = {"reference": ZERO, "amplifier": closed, "divider": ZERO}
    density = noise.output_density(transfers, ZERO, np.full_like(BAND, white), ZERO)
    expected = white * gain * np.sqrt(pole * (np.arctan(1e5 / pole) - np.arctan(1e2 / pole)))
    assert noise.integrated(BAND, density) == pytest.approx(expected, rel=2e-3)


def test_sources_add_in_power():
    unit = np.ones_like(BAND)
    density = noise.output_density({"reference": 2 * unit, "amplifier": 2 * unit, "divider": 0 * unit}, 1e-7 * unit, 1e-7 * unit, 0 * unit)
    assert density == pytest.approx(np.sqrt(2) * 2e-7 * unit)
    density = noise.output_density({"reference": 0 * unit, "amplifier": 2 * unit, "divider": unit}, 0 * unit, 3e-7 * unit, 8e-7 * unit)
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


# the model's own loop
def known_loop(**changes):
    """A single-pole error_amp around a pass device with only its gm and gds, into out_cap and a plain divider."""
    parameters = dict(gm_ea=12e-6, ro_ea=500e6, pole2_ea=1e15, c_ea=10e-12, c_miller=0.0, gm_pass=50e-3, gds_pass=300e-6,
                      c_gg=0.0, c_gd=0.0, c_dg=0.0, c_dd=0.0, c_out=100e-12, r_upper=1.5e6, r_lower=1.5e6, c_forward=0.0,
                      c_body=0.0, c_tap=0.0, c_fb=0.0)
    return loop.Loop(**(parameters | changes))


def test_known_loop_by_hand():
    s = 2j * np.pi * BAND
    gate = 500e6 / (1 + s * 500e6 * 10e-12)
    output = 1 / (300e-6 + s * 100e-12 + 1 / 3e6)
    forward, beta = 12e-6 * gate * 50e-3 * output, 0.5
    transfers = known_loop().transfers(BAND)
    assert transfers["reference"] == pytest.approx(forward / (1 + forward * beta), rel=1e-9)
    assert transfers["amplifier"] == pytest.approx(-forward / (1 + forward * beta), rel=1e-9)
    # the divider's noise also moves the current through the upper half
    assert transfers["divider"] == pytest.approx((-forward + output / 1.5e6) / (1 + forward * beta), rel=1e-9)
    assert known_loop().loop_gain(BAND) == pytest.approx(forward * beta, rel=1e-9)
    assert abs(transfers["amplifier"][0]) == pytest.approx(2, rel=1e-3)


def test_miller_capacitor_sets_the_crossover():
    # Cc between gate and VOUT crosses near gm beta / (2 pi Cc); to ground it would cross decades higher
    crossover = 12e-6 * 0.5 / (2 * np.pi * 6e-12)
    model = known_loop(c_miller=6e-12, c_ea=0.5e-12)
    assert abs(model.loop_gain([crossover])[0]) == pytest.approx(1, rel=0.15)
    assert abs(known_loop(c_ea=6.5e-12).loop_gain([crossover])[0]) > 30


def test_feed_forward_raises_the_gain_from_fb():
    # a zero at 1 / (2 pi R_upper C_forward) lowers the noise gain from FB towards 1 + C_forward / C_forward
    plain, forward = known_loop(), known_loop(c_forward=0.5e-12)
    zero = 1 / (2 * np.pi * 1.5e6 * 0.5e-12)
    assert abs(plain.transfers([zero / 10])["amplifier"][0]) == pytest.approx(2, rel=0.02)
    assert abs(forward.transfers([zero / 10])["amplifier"][0]) == pytest.approx(2 / abs(1 + 0.1j) * abs(1 + 0.05j), rel=0.02)


def test_rc_line_limits():
    s = 2j * np.pi * np.array([1e3])
    self_short, transfer_short = loop.rc_line(s, 1e6, 1e-18)
    assert self_short == pytest.approx(1e-6, rel=1e-6) and transfer_short == pytest.approx(-1e-6, rel=1e-6)
    # a line's self admittance at dc is 1/R plus s C/3
    self_admittance, _ = loop.rc_line(s, 1e6, 1e-12)
    assert self_admittance.imag == pytest.approx(2 * np.pi * 1e3 * 1e-12 / 3, rel=1e-3)


def test_two_pole_fit():
    frequency = np.logspace(0, 6, 61)
    gain, pole1, pole2, misfit = loop.fit_two_pole(frequency, loop.two_pole(frequency, 5000, 2 * np.pi * 30, 2 * np.pi * 4e5))
    assert (gain, pole1 / (2 * np.pi), pole2 / (2 * np.pi)) == pytest.approx((5000, 30, 4e5), rel=1e-4)
    assert misfit < 1e-6
    with pytest.raises(loop.FitError):
        loop.fit_two_pole(frequency, -loop.two_pole(frequency, 5000, 2 * np.pi * 30, 2 * np.pi * 4e5))
    with pytest.raises(loop.FitError):
        loop.fit_two_pole(frequency[:20], loop.two_pole(frequency[:20], 5000, 2 * np.pi * 30, 2 * np.pi * 4e5))


def test_miller_and_input_capacitance():
    frequency = np.logspace(1, 3, 21)
    s = 2j * np.pi * frequency
    gate_admittance = 2e-9 + s * 10e-12
    fb_gain, vout_gain = 12e-6 / gate_admittance, s * 6.4e-12 / gate_admittance
    assert loop.miller_capacitance(frequency, fb_gain, vout_gain, 12e-6, 0.4e-12) == pytest.approx(6e-12)
    current = s * (90e-15 + 0.1e-15 * (1 - fb_gain))
    assert loop.input_capacitance(frequency, current, fb_gain) == pytest.approx(90e-15, rel=1e-6)
    with pytest.raises(loop.FitError):
        loop.capacitance(frequency, -s * 1e-12)


def test_small_coupling_held_to_its_node_scale():
    frequency = np.logspace(3, 6, 31)
    s = 2j * np.pi * frequency
    # -1.24 fF wandering by 0.1 fF: 8% of itself, under 0.3% of a 370 fF Cgd
    wandering = s * (-1.24e-15 + 0.1e-15 * np.linspace(0, 1, len(frequency)) ** 2)
    assert loop.capacitance(frequency, wandering, signed=True, scale=0.37e-12) == pytest.approx(-1.2e-15, rel=0.05)
    with pytest.raises(loop.FitError):
        loop.capacitance(frequency, wandering, signed=True)
    # wandering by 30 fF is past 5% of the same scale
    with pytest.raises(loop.FitError):
        loop.capacitance(frequency, s * (5e-15 + 30e-15 * np.linspace(0, 1, len(frequency))), signed=True,
                         scale=0.37e-12)


CASE = CASES / "model_loop_tt.txt"


def case_error(factor=1.0):
    model, spectra = loop.read_case(CASE)
    model = replace(model, gm_ea=model.gm_ea * factor)
    density = noise.output_density(model.transfers(spectra["frequency"]), spectra["reference"], spectra["amplifier"], spectra["divider"])
    frequency = spectra["frequency"]
    return noise.error_percent(noise.integrated(frequency, density), noise.integrated(frequency, spectra["transistors"]))


def test_case_loop_agrees_with_its_transistors():
    assert abs(case_error()) < 5


# the loop crosses near 160 kHz, so a loop gain five times low takes the top of the band out of the loop; one
# too high only flattens the gain from FB towards 1/beta and moves the noise by under 5%
@pytest.mark.parametrize("factor", [0.1, 0.2])
def test_wrong_loop_gain_fails_the_agreement(factor):
    assert case_error(factor) < -25


def test_garbled_case_fails(tmp_path):
    lines = CASE.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(line for line in lines if not line.startswith("# c_miller")) + "\n")
    with pytest.raises(loop.FitError, match="c_miller"):
        loop.read_case(tmp_path / "short.txt")
    (tmp_path / "cut.txt").write_text("\n".join(lines[:-3] + [lines[-1].rsplit(" ", 1)[0]]) + "\n")
    with pytest.raises(loop.FitError):
        loop.read_case(tmp_path / "cut.txt")


# divider matching
def test_divider_network_ratio():
    resistors, pins = divider.units((ROOT / "cells/divider.spice").read_text())
    assert len(resistors) == 93
    assert divider.tap_ratio(resistors, pins, [squares for _, _, squares, _ in resistors]) == pytest.approx(0.5, abs=1e-12)


TWO_UNITS = ".subckt divider VOUT VSS UV FB OV\nXR1 VSS FB VSS rhigh w=1u l=26u b=0 m=1\nXR2 FB VOUT VSS rhigh w=1u l=26u b=0 m=1\n.ends\n"


def test_pair_matching_known_answer():
    # the ratio of two units moves by half their difference, 48 nm / sqrt(26 um2) / 2
    resistors, pins = divider.units(TWO_UNITS)
    assert divider.ratio_sigma(resistors, pins) == pytest.approx(0.048 / np.sqrt(26) / 2, rel=1e-4)
    # the project's divider: 42 units below FB and the same resistance above, partly in parallel
    resistors, pins = divider.units((ROOT / "cells/divider.spice").read_text())
    assert divider.ratio_sigma(resistors, pins) == pytest.approx(0.5 * 0.048 / np.sqrt(2 * 26) * np.sqrt(2 / 42), rel=0.05)


def test_garbled_divider_fails():
    with pytest.raises(dc.ModelError, match="no subcircuit"):
        divider.units(TWO_UNITS.replace("divider", "string"))
    with pytest.raises(dc.ModelError, match="multiplier"):
        divider.units(TWO_UNITS.replace("m=1\nXR2", "m=2\nXR2"))
    with pytest.raises(dc.ModelError, match="not a number"):
        divider.units(TWO_UNITS.replace("l=26u", "l=long"))


# mismatch draws
def test_decks_keep_the_common_order():
    simulated = set()
    for deck in sorted((ROOT / "benches/model").glob("*.sp")):
        simulated |= set(draws.check_order(deck))
    assert simulated == set(draws.BLOCKS)


def test_broken_order_fails(tmp_path):
    text = (ROOT / "benches/model/ref.sp").read_text()
    for broken in (text.replace("xbias bias_draws\n", "").replace("xcap out_cap_draws\n", "xcap out_cap_draws\nxbias bias_draws\n"),
                   text.replace("xbias bias_draws\n", "xm0 a b c d sg13_hv_pmos w=1u l=1u\nxbias bias_draws\n"),
                   text.replace("xcap out_cap_draws\n", "")):
        (tmp_path / "ref.sp").write_text(broken)
        with pytest.raises(draws.DrawError):
            draws.check_order(tmp_path / "ref.sp")


def test_stand_in_counts():
    cells = draws.subcircuits("".join((ROOT / f"cells/{name}.spice").read_text() for name in ("pass_device", "out_cap", "divider")))
    assert draws.count(cells, "pass_device") == 24
    assert draws.count(cells, "out_cap") == 16 * 2
    assert draws.count(cells, "divider") == 93 * 3 + 2
    assert draws.stand_in("out_cap", 32).count("agauss") == 32
    with pytest.raises(draws.DrawError):
        draws.count(draws.subcircuits(".subckt thing A\nX1 A 0 nokit_device\n.ends\n"), "thing")


def kit_draws(folder, name, blocks, probes, seed=7):
    """Drawn threshold shifts of some devices, from a deck of the kit's mismatch sections holding the blocks in order."""
    models = KIT / "models"
    cells = "".join((ROOT / f"cells/{cell}.spice").read_text() for cell in
                    ("bias", "ref_buffer", "ldo_core", "error_amp", "deriv_amp", "pass_device", "divider", "out_cap"))
    (folder / "cells.spice").write_text(cells)
    draws.write_stand_ins(folder / "draws.inc", cells)
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in sorted((KIT / "osdi").glob("*.osdi"))))
    sections = [("MOSlv", "mos_tt_mismatch"), ("MOShv", "mos_tt_mismatch"), ("RES", "res_typ_mismatch"), ("CAP", "cap_typ_mismatch")]
    lines = [f"{name} draws", *(f".lib {models}/corner{file}.lib {section}" for file, section in sections), f".option seed={seed}",
             ".include cells.spice", ".include draws.inc", *blocks, ".control", f"print {' '.join(probes)}", "quit", ".endc", ".end"]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    found = dict(line.split(" = ") for line in done.stdout.splitlines() if line.startswith("@"))
    assert len(found) == len(probes), done.stdout + done.stderr
    return [float(found[probe]) for probe in probes]


def delvto(device, kind="pmos"):
    return f"@n.{device}.nsg13_hv_{kind}[delvto]"


GROUNDED = {"bias": "xbias" + " 0" * 12 + " bias", "ref_buffer": "xref" + " 0" * 7 + " ref_buffer",
            "ldo_core": "xcore" + " 0" * 11 + " ldo_core", "pass_device": "xpass 0 0 0 pass_device",
            "divider": "xdiv 0 0 0 0 0 divider", "out_cap": "xcap 0 0 out_cap"}
STAND_INS = {block: f"{card.split()[0]} {block}_draws" for block, card in GROUNDED.items()}
REF_PAIR, EA_PAIR = [delvto("xref.xminn"), delvto("xref.xminp")], [delvto("xcore.xea.xm1"), delvto("xcore.xea.xm2")]


def test_blocks_draw_their_own_offsets(tmp_path):
    def deck(name, real, probes):
        return kit_draws(tmp_path, name, [GROUNDED[block] if block in real else STAND_INS[block] for block in draws.BLOCKS], probes)

    # one sample: ref_buffer in its deck, error_amp in the core's, and both beside the pass device in one deck
    ref = deck("ref", {"ref_buffer"}, REF_PAIR)
    core = deck("core", {"ldo_core"}, EA_PAIR)
    both = deck("both", {"ref_buffer", "ldo_core", "pass_device"}, REF_PAIR + EA_PAIR + [delvto("xpass.xm1")])
    alone = deck("pass", {"pass_device"}, [delvto("xpass.xm1")])
    assert both == ref + core + alone
    assert ref[1] - ref[0] != pytest.approx(core[1] - core[0], abs=1e-4)

    # each block first in a deck of its own draws the same numbers, which the common order avoids
    first_ref = kit_draws(tmp_path, "first_ref", [GROUNDED["ref_buffer"]], [delvto("xref.xmbias")])[0]
    first_core = kit_draws(tmp_path, "first_core", [GROUNDED["ldo_core"]], [delvto("xcore.xea.xmb")])[0]
    # XMBIAS is 4u/4u, XMB 2u/4u, so equal draws scale with the inverse root of the area
    assert first_ref * 4 == pytest.approx(first_core * np.sqrt(8), rel=1e-6)
    common = deck("common", {"ref_buffer", "ldo_core"}, [delvto("xref.xmbias"), delvto("xcore.xea.xmb")])
    assert common[0] * 4 != pytest.approx(common[1] * np.sqrt(8), rel=1e-2)
