"""Tap error from the DC tap current"""

import numpy as np


def worst_current(*sweeps):
    """Largest magnitude of DC current into the tap over every sweep given."""
    values = np.concatenate([np.abs(np.asarray(sweep, dtype=float)) for sweep in sweeps])
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite tap current")
    return float(values.max())


def tap_error(current, filter_ohm):
    """Voltage error on the tap from a DC current through its board filter resistor."""
    return current * filter_ohm
