"""Noise figure from the ngspice noise bench.

The bench drives the LNA from one differential source through two noiseless
50 ohm resistors, loads it with noiseless 50 ohm resistors, and writes
``noise.txt`` from the noise1 plot with the real columns ``frequency``,
``inoise_spectrum`` and ``onoise_spectrum`` (V/sqrt(Hz)). The input-referred
density then holds only the circuit's own noise, so

    NF = 10 log10(1 + vn^2 / (4 k T0 R)),  T0 = 290 K, R = 100 ohm.

npn13G2 noise in ngspice is uncorrelated base and collector shot noise; the
correlation between the two is not modelled, so read the NF with that in mind.
"""

import numpy as np

from .wrdata import DataError, read_wrdata

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_RESISTANCE = 100.0

SHOT_NOISE_NOTE = (
    "note: npn13G2 noise in ngspice is uncorrelated base and collector shot noise "
    "(no correlation between the two is modelled)"
)


def read_noise(path):
    """Frequency and input-referred noise density (V/sqrt(Hz)) from a noise wrdata file."""
    table = read_wrdata(path, scale="frequency")
    density = table.vector("inoise_spectrum", is_complex=False)
    if np.any(density < 0):
        raise DataError(f"{path}: negative inoise_spectrum")
    return table.scale, density


def noise_figure_db(density, resistance=SOURCE_RESISTANCE, temperature=T0):
    """NF in dB from the input-referred density of a circuit fed by a noiseless source."""
    density = np.asarray(density, dtype=float)
    return 10 * np.log10(1 + density**2 / (4 * BOLTZMANN * temperature * resistance))
