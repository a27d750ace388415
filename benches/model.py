import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import dc, noise, spice  # noqa: E402

DECKS = ROOT / "benches/model"
LINE = (1.6, 3.3)
LOADS = (100e-6, 10e-3)
FULL_LOAD = 10e-3


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    if missing := [name for name in names if not os.environ.get(name)]:
        raise spice.SimulationError(f"{', '.join(missing)} not set")
    return (Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))


def simulate(name, folder, parameters=None, outputs=()):
    return spice.run(DECKS / f"{name}.sp", folder, parameters, outputs)


def gate_levels(folder, vin):
    simulate("pass", folder, {"vin_level": vin}, ["model_pass.txt"])
    _, gate, current = spice.table(folder / "model_pass.txt", 3)
    return {load: dc.gate_for_current(gate, current, load) for load in LOADS}


def core_sweep(folder, vin, gate):
    def sweep(low, high, step):
        simulate("core", folder, {"vin_level": vin, "gate_level": gate, "fb_low": low, "fb_high": high, "fb_step": step},
                 ["model_core_dc.txt"])
        _, fb, current = spice.table(folder / "model_core_dc.txt", 3)
        return np.array(fb), np.array(current)
    return sweep


def main():
    folder, vdd, temp = environment()
    spice.write_environment(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    figures = {}

    # blocks at each input voltage
    inputs = sorted({round(vin, 3) for vin in (vdd, *LINE)})
    gates = {vin: gate_levels(folder, vin) for vin in inputs}
    reference_out, nodesets = {}, {}
    for vin in inputs:
        log = simulate("ref", folder, {"vin_level": vin}, ["model_ref_noise.txt", "model_ref_op.txt"])
        reference_out[vin] = spice.value(log, "refbuf_v")
        if vin == round(vdd, 3):
            frequency, ref_noise = spice.table(folder / "model_ref_noise.txt", 2)
            nodesets |= spice.node_voltages(folder / "model_ref_op.txt", "xref")
    nominal = round(vdd, 3)
    gate_nominal = gates[nominal][FULL_LOAD]

    # divider ratio and its noise, with the resistors' thermal noise checked
    log = simulate("divider", folder, outputs=["model_divider_noise.txt", "model_divider_op.txt"])
    nodesets |= spice.node_voltages(folder / "model_divider_op.txt", "xdiv")
    ratio, divider_current = spice.value(log, "divider_ratio"), spice.value(log, "divider_a")
    divider_frequency, divider_noise = spice.table(folder / "model_divider_noise.txt", 2)
    thevenin = ratio * (1 - ratio) * dc.VOUT / divider_current
    white = np.interp(3e3, divider_frequency, divider_noise) / noise.thermal_density(thevenin, temp + 273.15)
    if not 0.8 < white < 1.5:
        raise spice.SimulationError(f"the divider's noise at 3 kHz is {white:.3g} of its resistors' thermal noise")

    # ldo_core's zero of gate current at every line and load condition
    crossings, slopes = {}, {}
    for vin in inputs:
        for load in LOADS:
            zero, slopes[vin, load] = dc.search_zero(core_sweep(folder, vin, gates[vin][load]))
            crossings[vin, load] = zero + reference_out[vin] - dc.VREF
    zero_on, gm = crossings[nominal, FULL_LOAD] - reference_out[nominal] + dc.VREF, slopes[nominal, FULL_LOAD]
    log = simulate("deriv", folder, {"vin_level": nominal, "gate_level": gate_nominal})
    deriv_current = spice.value(log, "deriv_idle_a")

    # error_amp's noise at the balanced point of the same draw
    log = simulate("core", folder, {"vin_level": nominal, "gate_level": gate_nominal, "fb_level": zero_on, "run_noise": 1},
                   ["model_core_noise.txt", "model_core_op.txt"])
    if abs(spice.value(log, "gate_op_a")) > 1e-9:
        raise spice.SimulationError("the core's noise run is not at the zero of its gate current")
    core_frequency, core_noise = spice.table(folder / "model_core_noise.txt", 2)
    nodesets |= spice.node_voltages(folder / "model_core_op.txt", "xcore")

    reference_fb = crossings[nominal, FULL_LOAD]
    error = dc.DcError(vos_ref=reference_out[nominal] - dc.VREF, vos_ea=zero_on - dc.VREF + deriv_current / gm, deriv_current=deriv_current,
                       gm_ea=gm, ratio=ratio, moves=dc.output_moves(reference_fb, list(crossings.values())))
    figures |= {"dc_error_pct": error.total, **error.terms, "vos_ref_mv": error.vos_ref * 1e3, "vos_ea_mv": error.vos_ea * 1e3,
                "deriv_idle_na": deriv_current * 1e9, "gm_ea_us": gm * 1e6, "divider_ratio": ratio,
                "divider_thermal_ratio": white}

    # closed loop at 10 mA: the gain from each input to VOUT, and the transistors' own noise
    spice.write_nodesets(folder / "model_nodeset.inc", nodesets)
    log = simulate("loop", folder, {"vin_level": vdd, "gate_level": gate_nominal},
                   ["model_gain_fb.txt", "model_gain_ref.txt", "model_loop_noise.txt"])
    loop_vout = spice.value(log, "loop_vout_v")

    # the loop has the core's own draw and must settle at the model's VOUT for that draw, within the few mV
    # by which the draws of ref_buffer and the divider differ between the decks
    model_vout = reference_fb / ratio
    if abs(loop_vout - model_vout) > 0.03:
        raise spice.SimulationError(f"the closed loop settled at {loop_vout:.4g} V, against {model_vout:.4g} V from the model")
    loop_frequency, fb_real, fb_imag = spice.table(folder / "model_gain_fb.txt", 3)
    _, ref_real, ref_imag = spice.table(folder / "model_gain_ref.txt", 3)
    _, loop_noise = spice.table(folder / "model_loop_noise.txt", 2)
    for grid in (divider_frequency, core_frequency, loop_frequency):
        if not np.allclose(grid, frequency, rtol=1e-6):
            raise spice.SimulationError("the noise and gain runs do not share one frequency grid")

    density = noise.output_density(np.array(ref_real) + 1j * np.array(ref_imag), np.array(fb_real) + 1j * np.array(fb_imag),
                                   ref_noise, core_noise, divider_noise)
    model_rms, spice_rms = noise.integrated(frequency, density), noise.integrated(frequency, loop_noise)
    # both spectra, for the datasheet's plot
    np.savetxt(folder / "model_noise_spectrum.txt", np.column_stack([frequency, density, loop_noise]),
               header="frequency model_v_per_sqrt_hz transistors_v_per_sqrt_hz")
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
