from dataclasses import dataclass

import numpy as np

VOUT = 1.2
VREF = 0.6
RATIO = 0.5


class ModelError(ValueError):
    pass


def gate_for_current(gate, current, target):
    """Gate voltage at which the pass device carries the target current (current falls as the gate rises)."""
    gate, current = np.asarray(gate, float), np.asarray(current, float)
    if np.any(np.diff(gate) <= 0) or np.any(np.diff(current) > 0):
        raise ModelError("the pass device's current does not fall monotonically as its gate rises")
    if not current[-1] <= target <= current[0]:
        raise ModelError(f"{target:g} A lies outside the pass device's swept range")
    return float(np.interp(target, current[::-1], gate[::-1]))


def sign_changes(fb, current):
    """Indices k at which the gate current changes sign between sweep points k and k + 1."""
    fb, current = np.asarray(fb, float), np.asarray(current, float)
    if len(fb) != len(current) or len(fb) < 2:
        raise ModelError("the FB sweep and its gate current do not match")
    if np.any(np.diff(fb) <= 0):
        raise ModelError("the FB sweep does not rise")
    signs = np.sign(current)
    return np.flatnonzero(signs[:-1] * signs[1:] <= 0)


def interpolated_zero(fb, current, k):
    if current[k] == current[k + 1]:
        raise ModelError("the gate current is flat at its zero")
    return fb[k] - current[k] * (fb[k + 1] - fb[k]) / (current[k + 1] - current[k])


def zero_crossing(fb, current, span=2e-3):
    """FB voltage at which the core's gate current is zero, and the slope there (error_amp's transconductance)."""
    fb, current = np.asarray(fb, float), np.asarray(current, float)
    changes = sign_changes(fb, current)
    if len(changes) != 1:
        raise ModelError(f"the gate current changes sign {len(changes)} times over the FB sweep, not once")
    crossing = interpolated_zero(fb, current, changes[0])
    near = np.abs(fb - crossing) <= span
    if near.sum() < 3:
        raise ModelError("too few sweep points near the zero to fit a slope")
    slope = np.polyfit(fb[near], current[near], 1)[0]
    if slope <= 0:
        raise ModelError("the gate current falls as FB rises, so the loop's sign is wrong")
    return float(crossing), float(slope)


def search_zero(sweep, centre=VREF, half_width=20e-3, step=0.5e-3, coarse=(0.3, 0.9, 5e-3)):
    """Zero of the gate current and its slope, from sweep(low, high, step) returning FB and the current.

    A draw whose current keeps one sign over the fine window around 0.6 V is swept coarsely, and the
    fine window is moved onto the one zero found there."""
    fb, current = sweep(centre - half_width, centre + half_width, step)
    if len(sign_changes(fb, current)) == 0:
        low, high, coarse_step = coarse
        fb, current = sweep(low, high, coarse_step)
        fb, current = np.asarray(fb, float), np.asarray(current, float)
        changes = sign_changes(fb, current)
        if len(changes) != 1:
            raise ModelError(f"the gate current changes sign {len(changes)} times for FB from {low:g} to {high:g} V, not once")
        centre = float(interpolated_zero(fb, current, changes[0]))
        fb, current = sweep(centre - half_width, centre + half_width, step)
    return zero_crossing(fb, current)


def worst(deviations):
    """The deviation of largest magnitude, with its sign."""
    if not deviations:
        raise ModelError("no operating condition to take a worst from")
    return max(deviations, key=abs)


def percent_of_output(fb_shift):
    """Output error in % of 1.2 V for a shift referred to FB (VOUT is FB over the ratio)."""
    return 100 * fb_shift / VREF


def divider_percent(ratio):
    return 100 * (RATIO / ratio - 1)


@dataclass
class DcError:
    vos_ref: float
    vos_ea: float
    deriv_current: float
    gm_ea: float
    ratio: float
    moves: list

    @property
    def deriv_shift(self):
        """FB must move by this much for error_amp to cancel deriv_amp's idle gate current."""
        return -self.deriv_current / self.gm_ea

    @property
    def terms(self):
        return {"vos_ref_pct": percent_of_output(self.vos_ref),
                "vos_ea_pct": percent_of_output(self.vos_ea),
                "deriv_term_pct": percent_of_output(self.deriv_shift),
                "divider_pct": divider_percent(self.ratio),
                "regulation_pct": worst(self.moves)}

    @property
    def total(self):
        """Worst output error over the line and load conditions, each condition's move added to the offsets and the divider."""
        offsets = sum(value for name, value in self.terms.items() if name != "regulation_pct")
        return worst([offsets + move for move in self.moves])


def output_moves(reference_fb, condition_fbs):
    """Output move in % at each line and load condition, from each condition's FB for zero gate current."""
    return [percent_of_output(fb - reference_fb) for fb in condition_fbs]
