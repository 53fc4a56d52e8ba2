"""Stability of the reference buffer loop from its closed-loop response.

The loop cannot be opened without editing the bias cell, so the bench injects a current at the iref
pin and reads vbias. Well below the loop's own poles that response is a flat factor times T/(1+T),
normalised here to its value at the lowest frequency. At the crossover |T/(1+T)| = 1/(2 sin(PM/2)),
and the peak Mp of the normalised response is at least that, so

    PM >= 2 asin(1 / (2 Mp))

is a lower bound on the phase margin: 60 degrees for a response with no peaking, 45 degrees at
Mp = 1.31 (2.3 dB). The bound holds as long as the forward factor stays flat up to the crossover.
"""

import numpy as np

from .wrdata import DataError


def closed_loop_peaking(frequency, response):
    """Peak of |H| over |H| at the lowest frequency, and the frequency of that peak."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 2 or magnitude.shape != frequency.shape:
        raise DataError("loop response needs at least two points on its frequency grid")
    if not np.all(np.isfinite(magnitude)) or magnitude[0] <= 0:
        raise DataError("loop response is not finite, or zero at its lowest frequency")
    ratio = magnitude / magnitude[0]
    index = int(np.argmax(ratio))
    return float(ratio[index]), float(frequency[index])


def phase_margin_bound_deg(peak):
    """Least phase margin that a normalised closed-loop peak of ``peak`` allows."""
    if not peak >= 1:
        raise DataError(f"normalised peak {peak} is below 1")
    return float(np.degrees(2 * np.arcsin(1 / (2 * peak))))
