"""Worst-case figures over frequency bands and AGC settings.

Every picker takes an ordered dict ``{setting: PortSet}`` as built by
:func:`aqunel.sparams.load_settings` and returns a :class:`Pick` that records
where the worst value was found.

Frequencies and bands left out default to those of the run's band (:mod:`aqunel.band`): the
centre, and the match band of the centre +-0.5 GHz.
"""

import re
from dataclasses import dataclass

import numpy as np

from .band import center, match_band
from .sparams import band_mask, db, rollett, value_at
from .wrdata import DataError

STABILITY_BAND = (1e9, 60e9)
MODES = ("dd", "cc")


@dataclass(frozen=True)
class Pick:
    value: float
    setting: str
    frequency: float
    mode: str


def _two_port(portset, mode):
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, got '{mode}'")
    return getattr(portset, mode)


def _pick(portsets, modes, band, quantity, largest):
    best = None
    for setting, portset in portsets.items():
        for mode in modes:
            network = _two_port(portset, mode)
            where = f"setting {setting} ({mode})"
            mask = band_mask(network.f, *band, where=where)
            values = np.asarray(quantity(network))[mask]
            if np.isnan(values).any():
                raise DataError(f"{where}: NaN in computed figure")

            index = int(np.argmax(values) if largest else np.argmin(values))
            candidate = Pick(float(values[index]), setting, float(network.f[mask][index]), mode)
            if best is None:
                best = candidate
            elif largest and candidate.value > best.value:
                best = candidate
            elif not largest and candidate.value < best.value:
                best = candidate
    if best is None:
        raise DataError("no settings to pick from")
    return best


def _entry(m, n):
    return lambda network: db(network.s[:, m - 1, n - 1])


def worst_reflection_db(portsets, port=1, mode="dd", band=None):
    """Largest |S_port,port| in dB over the band (default the match band) and all settings."""
    band = match_band() if band is None else band
    return _pick(portsets, (mode,), band, _entry(port, port), largest=True)


def min_k(portsets, modes=MODES, band=STABILITY_BAND):
    """Smallest Rollett K over the band, the given modes and all settings."""
    return _pick(portsets, modes, band, lambda network: rollett(network)[0], largest=False)


def max_delta(portsets, modes=MODES, band=STABILITY_BAND):
    """Largest |delta| = |S11 S22 - S12 S21| over the band, the given modes and all settings."""
    return _pick(portsets, modes, band, lambda network: rollett(network)[1], largest=True)


def transmission_db(portset, to_port=2, from_port=1, mode="dd", frequency=None):
    """|S_to,from| in dB of one setting at one frequency (default the band centre)."""
    frequency = center() if frequency is None else frequency
    network = _two_port(portset, mode)
    where = f"setting {portset.setting} ({mode})"
    value = value_at(network.f, network.s[:, to_port - 1, from_port - 1], frequency, where)
    result = float(db(value))
    if np.isnan(result):
        raise DataError(f"{where}: NaN S{to_port}{from_port}")
    return result


def rejection_db(portset, frequency=None):
    """Common-mode rejection of one setting: |Sdd21| less |Scc21| in dB."""
    frequency = center() if frequency is None else frequency
    return transmission_db(portset, mode="dd", frequency=frequency) - transmission_db(
        portset, mode="cc", frequency=frequency
    )


def conversion_rejection_db(portset, frequency=None):
    """Rejection under mode conversion of one setting: |Sdd21| less |Sdc21| in dB.

    Sdc21 is the differential output for a common-mode drive, which a symmetric circuit does
    not have, so this is the figure that mismatch between the halves sets.
    """
    frequency = center() if frequency is None else frequency
    where = f"setting {portset.setting} (dc)"
    sdc21 = value_at(portset.dd.f, portset.dc[:, 1, 0], frequency, where)
    if not np.isfinite(sdc21):
        raise DataError(f"{where}: NaN Sdc21")
    return transmission_db(portset, mode="dd", frequency=frequency) - float(db(sdc21))


def worst_transmission_db(portsets, to_port=1, from_port=2, mode="dd", frequency=None):
    """Largest |S_to,from| in dB at one frequency over all settings (default: reverse isolation)."""
    frequency = center() if frequency is None else frequency
    best = None
    for setting, portset in portsets.items():
        value = transmission_db(portset, to_port, from_port, mode, frequency)
        if best is None or value > best.value:
            best = Pick(value, setting, frequency, mode)
    if best is None:
        raise DataError("no settings to pick from")
    return best


def agc_order(settings):
    """Sort agcN labels by N: the first is maximum gain, the last minimum gain."""
    numbers = {}
    for setting in settings:
        match = re.fullmatch(r"agc(\d+)", setting)
        if not match:
            raise DataError(f"setting '{setting}' is not an agcN label")
        numbers[setting] = int(match.group(1))
    return sorted(numbers, key=numbers.get)


def agc_range_db(portsets, frequency=None):
    """Sdd21 at maximum gain minus Sdd21 at minimum gain, in dB."""
    frequency = center() if frequency is None else frequency
    order = agc_order(portsets)
    if len(order) < 2:
        raise DataError(f"AGC range needs at least two settings, found: {', '.join(order) or 'none'}")
    high = transmission_db(portsets[order[0]], 2, 1, "dd", frequency)
    low = transmission_db(portsets[order[-1]], 2, 1, "dd", frequency)
    return high - low
