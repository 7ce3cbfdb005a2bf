"""On-resistance of the switch pair"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import curve_fit


class FitError(Exception):
    """Too few points, or points that the pair's equation can't follow."""


@dataclass(frozen=True)
class Pair:
    """R_on = R_series + 1 / (beta (V_GS - V_T)) of both devices in series. The body is tied to S, so
    the pair has no body effect and its resistance follows V_GS alone."""
    beta: float
    threshold: float
    series: float

    def resistance(self, vgs):
        overdrive = np.asarray(vgs, dtype=float) - self.threshold
        if np.any(overdrive <= 0):
            raise FitError(f"V_GS below the pair's threshold of {self.threshold:.3f} V")
        return self.series + 1.0 / (self.beta * overdrive)


def pair_resistance(vgs, beta, threshold, series):
    return series + 1.0 / (beta * (vgs - threshold))


def fit_pair(vgs, resistance):
    """The pair's equation fitted to resistances measured at several forced V_GS."""
    vgs = np.asarray(vgs, dtype=float)
    resistance = np.asarray(resistance, dtype=float)
    if vgs.size < 4 or vgs.size != resistance.size:
        raise FitError(f"{vgs.size} V_GS points and {resistance.size} resistances; the fit needs 4 or more of each")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(resistance)) and np.all(resistance > 0)):
        raise FitError("the resistances are not all finite and positive")

    # Start from the straight line through the conductances
    slope, intercept = np.polyfit(vgs, 1.0 / resistance, 1)
    if slope <= 0:
        raise FitError("the conductance does not rise with V_GS")
    start = (slope, -intercept / slope, 0.0)
    try:
        values, _ = curve_fit(pair_resistance, vgs, resistance, p0=start,
                              bounds=([0, -5.0, 0], [np.inf, vgs.min() - 1e-3, resistance.min()]))
    except (RuntimeError, ValueError) as error:
        raise FitError(f"the pair's equation does not fit: {error}") from None
    pair = Pair(*values)
    worst = np.max(np.abs(pair.resistance(vgs) / resistance - 1))
    if worst > 0.02:
        raise FitError(f"the fit misses a measured point by {100 * worst:.1f} %")
    return pair


def over_input(pair, vgs_by_input):
    """R_on at each input voltage, from the driver's V_GS there."""
    return pair.resistance(vgs_by_input)


def flatness(resistance):
    """Largest over least on-resistance."""
    resistance = np.asarray(resistance, dtype=float)
    if resistance.size == 0 or np.any(resistance <= 0):
        raise FitError("no positive on-resistance to compare")
    return float(resistance.max() / resistance.min())
