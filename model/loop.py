from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    """Small-signal parameters of the regulation loop at one load, in siemens, ohms and farads.

    error_amp drives the gate as a transconductance gm_ea with a second pole, into its output resistance and
    its own capacitance to ground, and Cc couples the gate to VOUT. Cc's nulling resistor (about 1 kOhm of
    rppd) is left out, because its zero near 25 MHz lies two decades above the loop's crossover. The pass
    device is its two-port admittance between gate and drain with VIN at ac ground, whose capacitances are not
    reciprocal in saturation (c_gd is the gate's charge per drain volt, c_dg the drain's per gate volt).
    Each half of the divider is a uniform RC line, the rhigh body's capacitance to the substrate spread
    along it in proportion to resistance, with the feed-forward capacitor across the upper half and the
    tap's own capacitance at FB, which also carries error_amp's input capacitance. The load is a noiseless
    current source with no admittance.

    deriv_amp's idle path from VOUT through Cf into the gate is left out: its 0.06 uS (deriv_idle_gm) is
    about a hundredth of s Cc at the loop's crossover near 160 kHz. So is Cf's 12 pF on VOUT, which reaches
    deriv_amp's inputs only above their corner near 100 kHz, where out_cap's 100 pF and the pass device
    set VOUT, and the pass device's own noise, which the loop divides by error_amp's gain."""
    gm_ea: float
    ro_ea: float
    pole2_ea: float
    c_ea: float
    c_miller: float
    gm_pass: float
    gds_pass: float
    c_gg: float
    c_gd: float
    c_dg: float
    c_dd: float
    c_out: float
    r_upper: float
    r_lower: float
    c_forward: float
    c_body: float
    c_tap: float
    c_fb: float

    def amplifier(self, s):
        return self.gm_ea / (1 + s / self.pole2_ea)

    def divider(self, s):
        """Admittances of the divider between VOUT and FB with VSS grounded: VOUT's own, the transfer, FB's own."""
        total = self.r_upper + self.r_lower
        upper_self, upper_transfer = rc_line(s, self.r_upper, self.c_body * self.r_upper / total)
        lower_self, _ = rc_line(s, self.r_lower, self.c_body * self.r_lower / total)
        forward = s * self.c_forward
        return upper_self + forward, upper_transfer - forward, upper_self + forward + lower_self + s * self.c_tap

    def equations(self, s):
        """Nodal matrix of the gate, VOUT and FB, each row the currents leaving one node."""
        vout_self, transfer, fb_self = self.divider(s)
        miller = s * self.c_miller
        gate = 1 / self.ro_ea + s * (self.c_ea + self.c_gg) + miller
        vout = self.gds_pass + s * (self.c_dd + self.c_out) + miller + vout_self
        zero = np.zeros_like(s)
        return np.stack([
            np.stack([gate, -s * self.c_gd - miller, -self.amplifier(s)], -1),
            np.stack([self.gm_pass + s * self.c_dg - miller, vout, transfer], -1),
            np.stack([zero, transfer, fb_self + s * self.c_fb], -1)], -2)

    def transfers(self, frequency):
        """VOUT for a unit source at each input: ref_buffer's output (error_amp's reference input), error_amp's
        input-referred noise at FB, and the divider's open-circuit noise at FB with VOUT held."""
        s = 2j * np.pi * np.asarray(frequency, float)
        zero, gain = np.zeros_like(s), self.amplifier(s)
        divider = self.divider(s)[2]
        sources = {"reference": (-gain, zero, zero), "amplifier": (gain, zero, zero), "divider": (zero, zero, divider)}
        matrix = self.equations(s)
        return {name: np.linalg.solve(matrix, np.stack(rows, -1)[..., None])[..., 1, 0] for name, rows in sources.items()}

    def loop_gain(self, frequency):
        """Return ratio with the loop broken at error_amp's FB input."""
        s = 2j * np.pi * np.asarray(frequency, float)
        matrix = self.equations(s)
        matrix[..., 0, 2] = 0
        drive = np.stack([self.amplifier(s), np.zeros_like(s), np.zeros_like(s)], -1)
        return -np.linalg.solve(matrix, drive[..., None])[..., 2, 0]


def two_pole(frequency, gain, pole1, pole2):
    s = 2j * np.pi * np.asarray(frequency, float)
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def fit_two_pole(frequency, response):
    """DC gain and two real poles (rad/s) of a falling low-pass response, fitted in log magnitude and phase."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    if len(frequency) < 8 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(response)):
        raise FitError("the response to fit is not a rising frequency grid of finite values")
    magnitude, phase = np.abs(response), np.unwrap(np.angle(response))
    if magnitude[0] <= 0 or abs(phase[0]) > 0.1:
        raise FitError("the response does not start as a positive dc gain")
    if magnitude[-1] > magnitude[0] / 100 or phase[-1] > -np.pi * 0.6:
        raise FitError("the response does not fall past its second pole within the grid")
    omega = 2 * np.pi * frequency
    first = omega[np.argmax(magnitude < magnitude[0] / np.sqrt(2))]
    second = omega[np.argmax(phase < -0.75 * np.pi)] if np.any(phase < -0.75 * np.pi) else omega[-1]
    start = np.log([magnitude[0], first, max(second, 4 * first)])

    def residual(logs):
        model = two_pole(frequency, *np.exp(logs))
        return np.concatenate([np.log(np.abs(model)) - np.log(magnitude), np.unwrap(np.angle(model)) - phase])

    found = least_squares(residual, start, method="lm")
    gain, pole1, pole2 = np.exp(found.x)
    if pole1 > pole2:
        pole1, pole2 = pole2, pole1
    worst = np.max(np.abs(residual(np.log([gain, pole1, pole2]))))
    return float(gain), float(pole1), float(pole2), float(worst)


def capacitance(frequency, current, signed=False, scale=0.0):
    """Capacitance of a current that a unit voltage drives, from its imaginary part over the grid.

    Its spread over the grid must stay within 5% of itself, or of scale where that is larger: a coupling
    of either sign that is a small part of its node's capacitance (the pass device's Cdg, a few fF beside
    Cgd) is held to that node's scale, not to its own."""
    values = np.imag(np.asarray(current, complex)) / (2 * np.pi * np.asarray(frequency, float))
    middle = np.median(values)
    if not np.isfinite(middle) or (middle <= 0 and not signed) or np.ptp(values) > 0.05 * max(abs(middle), scale):
        raise FitError(f"the capacitance is not constant over the grid ({np.min(values):.3g} to {np.max(values):.3g} F)")
    return float(middle)


def miller_capacitance(frequency, fb_gain, vout_gain, gm, c_gd):
    """Cc from the core's gate response to FB and to VOUT, each with the other held.

    The gate's admittance cancels in the ratio of the two: VOUT drives the gate through s (Cc + Cgd) where FB
    drives it through gm, which holds well below error_amp's inner poles."""
    coupling = gm * np.asarray(vout_gain, complex) / np.asarray(fb_gain, complex)
    return capacitance(frequency, coupling) - c_gd


def input_capacitance(frequency, current, fb_gain):
    """error_amp's capacitance at FB, separated from the gate's coupling into FB.

    The current that a unit FB voltage drives is s (C_in + C_coupling (1 - gain)), linear in the two; the
    coupling, a fraction of a femtofarad of wiring, shows only because the gate swings thousands of times
    FB in this run, and is negligible in the loop."""
    s, gain = 2j * np.pi * np.asarray(frequency, float), np.asarray(fb_gain, complex)
    columns, target = np.stack([np.ones_like(gain), 1 - gain], -1), np.asarray(current, complex) / s
    matrix, right = np.concatenate([columns.real, columns.imag]), np.concatenate([target.real, target.imag])
    (c_in, _), *_ = np.linalg.lstsq(matrix, right, rcond=None)
    if c_in <= 0:
        raise FitError(f"error_amp's input capacitance fits as {c_in:.3g} F")
    return float(c_in)


def rc_line(s, resistance, capacitance):
    """Self and transfer admittance of a uniform RC line with its capacitance to ground."""
    if capacitance == 0:
        return np.full_like(s, 1 / resistance), np.full_like(s, -1 / resistance)
    gamma = np.sqrt(s * resistance * capacitance)
    return gamma / np.tanh(gamma) / resistance, -gamma / np.sinh(gamma) / resistance


def divider_fit(frequency, transfer, r_upper, r_lower):
    """Feed-forward, body and tap capacitance of the divider from its FB transfer with VOUT driven."""
    frequency, transfer = np.asarray(frequency, float), np.asarray(transfer, complex)
    s = 2j * np.pi * frequency

    def model(logs):
        c_forward, c_body, c_tap = np.exp(logs)
        total = r_upper + r_lower
        upper_self, upper_transfer = rc_line(s, r_upper, c_body * r_upper / total)
        lower_self, _ = rc_line(s, r_lower, c_body * r_lower / total)
        return (s * c_forward - upper_transfer) / (upper_self + s * c_forward + lower_self + s * c_tap)

    def residual(logs):
        ratio = model(logs) / transfer
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    found = least_squares(residual, np.log([0.5e-12, 0.3e-12, 10e-15]), method="lm")
    worst = float(np.max(np.abs(found.fun)))
    if worst > 0.05:
        raise FitError(f"the divider's RC-line model misses its transfer by up to {worst:.3g}")
    c_forward, c_body, c_tap = np.exp(found.x)
    return float(c_forward), float(c_body), float(c_tap), worst


CASE_COLUMNS = ("frequency", "reference", "amplifier", "divider", "transistors")


def write_case(path, model, frequency, spectra, title):
    """The loop's parameters and the noise spectra of one run, for the tests: a title line, the parameters as
    comment lines, then a table of the sources' densities and the transistors' output density."""
    lines = [f"# {title}"] + [f"# {field.name} = {getattr(model, field.name):.9g}" for field in fields(Loop)]
    lines.append("# " + " ".join(CASE_COLUMNS))
    table = np.column_stack([frequency] + [spectra[name] for name in CASE_COLUMNS[1:]])
    lines += [" ".join(f"{number:.9g}" for number in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def read_case(path):
    lines = Path(path).read_text().splitlines()
    values = {}
    for line in lines[1:]:
        if line.startswith("# ") and " = " in line:
            name, text = line[2:].split(" = ", 1)
            values[name.strip()] = float(text)
    names = [field.name for field in fields(Loop)]
    if missing := [name for name in names if name not in values]:
        raise FitError(f"{path} lacks {', '.join(missing)}")
    rows = [line.split() for line in lines if line.strip() and not line.startswith("#")]
    if len(rows) < 3 or any(len(row) != len(CASE_COLUMNS) for row in rows):
        raise FitError(f"{path} holds no table of {len(CASE_COLUMNS)} columns")
    table = np.array(rows, float)
    if not np.all(np.isfinite(table)) or not all(np.isfinite(values[name]) for name in names):
        raise FitError(f"{path} holds a value that is not finite")
    return Loop(**{name: values[name] for name in names}), {name: table[:, k] for k, name in enumerate(CASE_COLUMNS)}
