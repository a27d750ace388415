import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import dc, divider, draws, loop, noise, spice  # noqa: E402

DECKS = ROOT / "benches/model"
LINE = (1.6, 3.3)
LOADS = (100e-6, 10e-3)
FULL_LOAD = 10e-3
SETTLED = 5e-3
MISFIT = 0.25
DRAWS = []


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    if missing := [name for name in names if not os.environ.get(name)]:
        raise spice.SimulationError(f"{', '.join(missing)} not set")
    seed = os.environ.get("SIGNOFF_SEED", "")
    return (Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
            int(seed) if seed else None)


def simulate(name, folder, parameters=None, outputs=()):
    deck = DECKS / f"{name}.sp"
    draws.check_order(deck)
    log = spice.run(deck, folder, parameters, outputs)
    if "pass_draw" in log:
        DRAWS.append((name, spice.value(log, "pass_draw")))
    return log


def complex_table(path, pairs):
    columns = spice.table(path, 1 + 2 * pairs)
    return np.array(columns[0]), [np.array(columns[1 + 2 * k]) + 1j * np.array(columns[2 + 2 * k]) for k in range(pairs)]


def bias_legs(folder, vin):
    log = simulate("bias", folder, {"vin_level": vin})
    legs = {name: spice.value(log, f"{name}_a") for name in ("ib_ref", "ib_ea", "ib_da")}
    early = spice.value(log, "ib_ea_early_a")
    if spice.value(log, "enlv_us") > 90 or abs(early - legs["ib_ea"]) > SETTLED * legs["ib_ea"]:
        raise spice.SimulationError(f"the bias legs have not settled: IB_EA {early:.4g} A, then {legs['ib_ea']:.4g} A")
    if min(legs.values()) <= 0:
        raise spice.SimulationError("a bias leg carries no current")
    return legs


def gate_levels(folder, vin):
    simulate("pass", folder, {"vin_level": vin}, ["model_pass.txt"])
    _, gate, current = spice.table(folder / "model_pass.txt", 3)
    return {load: dc.gate_for_current(gate, current, load) for load in LOADS}


def pass_admittances(folder, vin, gate):
    """The pass device's two-port admittance between gate and drain at one gate voltage, drain at 1.2 V."""
    log = simulate("pass", folder, {"vin_level": vin, "gate_level": gate, "run_ac": 1}, ["model_pass_gate.txt", "model_pass_drain.txt"])
    frequency, (gate_driven_gate, gate_driven_drain) = complex_table(folder / "model_pass_gate.txt", 2)
    _, (drain_driven_gate, drain_driven_drain) = complex_table(folder / "model_pass_drain.txt", 2)
    # the drain runs report the current out of the drain, so the device's own drain current is its negative
    c_gd = loop.capacitance(frequency, -drain_driven_gate)
    return {"gm": float(-np.median(gate_driven_drain.real)), "gds": float(np.median(drain_driven_drain.real)),
            "c_gg": loop.capacitance(frequency, gate_driven_gate), "c_gd": c_gd,
            "c_dg": loop.capacitance(frequency, -gate_driven_drain, signed=True, scale=c_gd),
            "c_dd": loop.capacitance(frequency, drain_driven_drain), "current": spice.value(log, "pass_op_a")}


def core_sweep(folder, vin, gate, legs):
    def sweep(low, high, step):
        simulate("core", folder, {"vin_level": vin, "gate_level": gate, "fb_low": low, "fb_high": high, "fb_step": step,
                                  "ib_ea": legs["ib_ea"], "ib_da": legs["ib_da"]}, ["model_core_dc.txt"])
        _, fb, current = spice.table(folder / "model_core_dc.txt", 3)
        return np.array(fb), np.array(current)
    return sweep


def main():
    folder, vdd, temp, seed = environment()
    spice.write_environment(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    draws.write_stand_ins(folder / "model_draws.inc", netlist)
    figures = {}

    # bias legs at the corner
    nominal = round(vdd, 3)
    legs = bias_legs(folder, nominal)
    figures |= {f"{name}_na": current * 1e9 for name, current in legs.items()}

    # blocks at each input voltage
    inputs = sorted({round(vin, 3) for vin in (vdd, *LINE)})
    gates = {vin: gate_levels(folder, vin) for vin in inputs}
    reference_out, nodesets = {}, {}
    for vin in inputs:
        log = simulate("ref", folder, {"vin_level": vin, "ib_ref": legs["ib_ref"]}, ["model_ref_noise.txt", "model_ref_op.txt"])
        reference_out[vin] = spice.value(log, "refbuf_v")
        if vin == nominal:
            frequency, ref_noise = spice.table(folder / "model_ref_noise.txt", 2)
            nodesets |= spice.node_voltages(folder / "model_ref_op.txt", "xref")
    gate_nominal = gates[nominal][FULL_LOAD]

    # divider ratio, transfer and noise, with the resistors' thermal noise checked; out_cap
    log = simulate("divider", folder, outputs=["model_divider_noise.txt", "model_divider_op.txt", "model_divider_ac.txt"])
    nodesets |= spice.node_voltages(folder / "model_divider_op.txt", "xdiv")
    ratio, divider_current = spice.value(log, "divider_ratio"), spice.value(log, "divider_a")
    divider_frequency, divider_noise = spice.table(folder / "model_divider_noise.txt", 2)
    resistance = dc.VOUT / divider_current
    thevenin = ratio * (1 - ratio) * resistance
    white = np.interp(3e3, divider_frequency, divider_noise) / noise.thermal_density(thevenin, temp + 273.15)
    if not 0.8 < white < 1.5:
        raise spice.SimulationError(f"the divider's noise at 3 kHz is {white:.3g} of its resistors' thermal noise")
    r_upper, r_lower = (1 - ratio) * resistance, ratio * resistance
    ac_frequency, (transfer, cap_current) = complex_table(folder / "model_divider_ac.txt", 2)
    c_forward, c_body, c_tap, divider_misfit = loop.divider_fit(ac_frequency, transfer, r_upper, r_lower)
    c_out = loop.capacitance(ac_frequency, cap_current)

    # the divider's ratio carries the kit's own rhigh draw; the process specification's matching gives its sigma
    resistors, pins = divider.units(netlist)
    if abs(divider.tap_ratio(resistors, pins, [squares for _, _, squares, _ in resistors]) / ratio - 1) > 1e-2:
        raise dc.ModelError("the divider's resistor network does not give the simulated ratio")

    # ldo_core's zero of gate current at every line and load condition
    crossings, slopes = {}, {}
    for vin in inputs:
        for load in LOADS:
            zero, slopes[vin, load] = dc.search_zero(core_sweep(folder, vin, gates[vin][load], legs))
            crossings[vin, load] = zero + reference_out[vin] - dc.VREF
    zero_on, gm = crossings[nominal, FULL_LOAD] - reference_out[nominal] + dc.VREF, slopes[nominal, FULL_LOAD]
    log = simulate("deriv", folder, {"vin_level": nominal, "gate_level": gate_nominal, "ib_da": legs["ib_da"]})
    deriv_current = spice.value(log, "deriv_idle_a")

    # error_amp's noise and gains at the balanced point of the same draw
    outputs = ["model_core_noise.txt", "model_core_op.txt", "model_core_fb.txt", "model_core_vout.txt"]
    log = simulate("core", folder, {"vin_level": nominal, "gate_level": gate_nominal, "fb_level": zero_on, "run_noise": 1,
                                    "ib_ea": legs["ib_ea"], "ib_da": legs["ib_da"]}, outputs)
    if abs(spice.value(log, "gate_op_a")) > 1e-9:
        raise spice.SimulationError("the core's noise run is not at the zero of its gate current")
    core_frequency, core_noise = spice.table(folder / "model_core_noise.txt", 2)
    nodesets |= spice.node_voltages(folder / "model_core_op.txt", "xcore")
    gain_frequency, (fb_gain, fb_current) = complex_table(folder / "model_core_fb.txt", 2)
    _, (vout_gain,) = complex_table(folder / "model_core_vout.txt", 1)

    reference_fb = crossings[nominal, FULL_LOAD]
    error = dc.DcError(vos_ref=reference_out[nominal] - dc.VREF, vos_ea=zero_on - dc.VREF + deriv_current / gm, deriv_current=deriv_current,
                       gm_ea=gm, ratio=ratio, moves=dc.output_moves(reference_fb, list(crossings.values())))
    figures |= {"dc_error_pct": error.total, **error.terms, "divider_spec_sigma_pct": 100 * divider.ratio_sigma(resistors, pins),
                "vos_ref_mv": error.vos_ref * 1e3, "vos_ea_mv": error.vos_ea * 1e3, "deriv_idle_na": deriv_current * 1e9,
                "gm_ea_us": gm * 1e6, "divider_ratio": ratio, "divider_thermal_ratio": white}

    # the model's own loop at 10 mA from the block parameters
    pass_device = pass_admittances(folder, nominal, gate_nominal)
    if abs(pass_device["current"] / FULL_LOAD - 1) > 0.01:
        raise dc.ModelError(f"the pass device carries {pass_device['current']:.4g} A at the 10 mA gate level")
    # error_amp's inner poles and doublets above 100 kHz make two poles an approximation, fitted down to a
    # gain of 0.1 and held to it
    fitted = np.abs(fb_gain) >= 0.1
    dc_gain, pole1, pole2, misfit = loop.fit_two_pole(gain_frequency[fitted], fb_gain[fitted])
    if misfit > MISFIT:
        raise loop.FitError(f"two poles miss error_amp's gain by up to {misfit:.3g} in log magnitude or phase")
    ro = dc_gain / gm
    low = (gain_frequency >= 10) & (gain_frequency <= 1e3)
    c_miller = loop.miller_capacitance(gain_frequency[low], fb_gain[low], vout_gain[low], gm, pass_device["c_gd"])
    c_ea = 1 / (ro * pole1) - c_miller - pass_device["c_gg"]
    if c_ea <= 0:
        raise dc.ModelError(f"the fitted gate capacitance leaves error_amp {c_ea:.3g} F of its own")
    below = gain_frequency <= 1e6
    c_fb = loop.input_capacitance(gain_frequency[below], fb_current[below], fb_gain[below])
    model_loop = loop.Loop(gm_ea=gm, ro_ea=ro, pole2_ea=pole2, c_ea=c_ea, c_miller=c_miller, gm_pass=pass_device["gm"],
                           gds_pass=pass_device["gds"], c_gg=pass_device["c_gg"], c_gd=pass_device["c_gd"],
                           c_dg=pass_device["c_dg"], c_dd=pass_device["c_dd"], c_out=c_out, r_upper=r_upper,
                           r_lower=r_lower, c_forward=c_forward, c_body=c_body, c_tap=c_tap, c_fb=c_fb)
    figures |= {"ea_gain_db": 20 * np.log10(dc_gain), "ea_pole1_hz": pole1 / (2 * np.pi), "ea_pole2_hz": pole2 / (2 * np.pi),
                "ea_fit_misfit": misfit, "c_miller_pf": c_miller * 1e12, "c_ea_pf": c_ea * 1e12,
                "gm_pass_ms": pass_device["gm"] * 1e3, "gds_pass_us": pass_device["gds"] * 1e6, "c_gg_pass_pf": pass_device["c_gg"] * 1e12,
                "c_forward_pf": c_forward * 1e12, "c_body_pf": c_body * 1e12, "c_tap_ff": c_tap * 1e15,
                "divider_misfit": divider_misfit, "c_out_pf": c_out * 1e12, "c_fb_ff": c_fb * 1e15}

    # closed loop of the transistors at 10 mA: its operating point and its noise
    spice.write_nodesets(folder / "model_nodeset.inc", nodesets)
    log = simulate("loop", folder, {"vin_level": vdd, "gate_level": gate_nominal, **legs}, ["model_loop_noise.txt"])
    loop_vout = spice.value(log, "loop_vout_v")

    # the loop has the core's own draw and must settle at the model's VOUT for that draw
    model_vout = reference_fb / ratio
    if abs(loop_vout - model_vout) > 0.03:
        raise spice.SimulationError(f"the closed loop settled at {loop_vout:.4g} V, against {model_vout:.4g} V from the model")
    loop_frequency, loop_noise = spice.table(folder / "model_loop_noise.txt", 2)

    # the pass device follows the other blocks or their stand-ins in every deck that holds it, so its draw
    # is the same in all of them only if every stand-in draws as its block does
    if len({value for _, value in DRAWS}) != 1 or {name for name, _ in DRAWS} != {"bias", "pass", "core", "loop"}:
        raise draws.DrawError(f"the pass device's draws differ between the decks: {DRAWS}")
    for grid in (divider_frequency, core_frequency, loop_frequency):
        if not np.allclose(grid, frequency, rtol=1e-6):
            raise spice.SimulationError("the noise runs do not share one frequency grid")

    transfers = model_loop.transfers(frequency)
    density = noise.output_density(transfers, ref_noise, core_noise, divider_noise)
    model_rms, spice_rms = noise.integrated(frequency, density), noise.integrated(frequency, loop_noise)
    # both spectra, for the datasheet's plot, and the loop with its sources for the tests
    np.savetxt(folder / "model_noise_spectrum.txt", np.column_stack([frequency, density, loop_noise]),
               header="frequency model_v_per_sqrt_hz transistors_v_per_sqrt_hz")
    spectra = {"reference": ref_noise, "amplifier": core_noise, "divider": divider_noise, "transistors": loop_noise}
    loop.write_case(folder / "model_loop_case.txt", model_loop, frequency, spectra,
                    f"written by benches/model.py at corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {seed or 'none'}")
    figures |= {"noise_model_uv": model_rms * 1e6, "noise_spice_uv": spice_rms * 1e6,
                "noise_err_pct": noise.error_percent(model_rms, spice_rms), "loop_vout_v": loop_vout,
                "loop_model_mv": (loop_vout - model_vout) * 1e3}
    return figures


if __name__ == "__main__":
    start = time.monotonic()
    try:
        figures = main()
    except (spice.SimulationError, dc.ModelError, ValueError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    print(f"model: {time.monotonic() - start:.1f} s", file=sys.stderr)
