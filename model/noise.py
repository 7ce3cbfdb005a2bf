"""Sampled thermal noise of the switch"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


def sampled_share(switch_ohm, filter_ohm, farad, celsius):
    """RMS thermal noise of the switch held on the sampling capacitor. The series resistors together
    leave kT/C on it, split in proportion to their resistance."""
    if min(switch_ohm, filter_ohm, farad) <= 0:
        raise ValueError("resistances and capacitance must be positive")
    kelvin = celsius + 273.15
    return math.sqrt(BOLTZMANN * kelvin / farad * switch_ohm / (switch_ohm + filter_ohm))


def integrated(frequency, density):
    """RMS noise from an output spectral density in V/sqrt(Hz), by the trapezoid rule in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies must rise")
    return float(math.sqrt(np.trapezoid(density ** 2, frequency)))


def usable(total, floor):
    """Whether a .noise total through the transistors can be taken as a result: it must be a positive
    number no lower than floor, the noise of what is known to be there."""
    return total is not None and math.isfinite(total) and total >= floor
