"""Four-port S-parameters from the AC port runs, and their mixed-mode views.

The bench drives one port at a time with ``ac 1`` behind 50 ohm while every
port sees 50 ohm, and writes ``ac_<setting>_<port>.txt`` with the voltages on
the DUT side of the four port resistors. For a drive on port j this gives
S_ij = 2 V_i for i != j and S_jj = 2 V_j - 1.
"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from .wrdata import DataError, read_wrdata

PORTS = ("in_p", "in_n", "out_p", "out_n")
Z0 = 50.0
GRID_TOLERANCE = 1e-9

_AC_NAME = re.compile(r"ac_(.+)_(" + "|".join(PORTS) + r")\.txt")


@dataclass(frozen=True)
class PortSet:
    """One setting: single-ended 4-port, differential and common-mode 2-ports, and the
    common-to-differential conversion block ``dc`` as an (n, 2, 2) array."""

    setting: str
    se: skrf.Network
    dd: skrf.Network
    cc: skrf.Network
    dc: np.ndarray


def ac_path(folder, setting, port):
    return Path(folder) / f"ac_{setting}_{port}.txt"


def _natural_key(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def find_settings(folder):
    """Settings that have AC files in ``folder``, in natural order (agc2 before agc10).

    Refuses a folder without AC files and a setting that lacks one of the four drives.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise DataError(f"{folder}: not a folder")

    drives = {}
    for path in folder.glob("ac_*.txt"):
        match = _AC_NAME.fullmatch(path.name)
        if match:
            drives.setdefault(match.group(1), set()).add(match.group(2))
    if not drives:
        raise DataError(f"{folder}: no ac_<setting>_<port>.txt files")

    for setting, ports in drives.items():
        missing = [str(ac_path(folder, setting, port)) for port in PORTS if port not in ports]
        if missing:
            raise DataError(f"setting '{setting}' is incomplete, missing: {', '.join(missing)}")
    return sorted(drives, key=_natural_key)


def read_ac_setting(folder, setting):
    """Read the four drives of one setting into a 4-port Network (ports in PORTS order, z0 50)."""
    frequency = None
    first_path = None
    s = None
    for column, driven in enumerate(PORTS):
        path = ac_path(folder, setting, driven)
        table = read_wrdata(path, scale="frequency")

        if frequency is None:
            frequency = table.scale
            first_path = path
            if np.any(np.diff(frequency) <= 0):
                raise DataError(f"{path}: frequencies are not strictly increasing")
            if frequency[0] <= 0:
                raise DataError(f"{path}: frequencies must be positive")
            s = np.zeros((len(frequency), len(PORTS), len(PORTS)), dtype=complex)
        elif table.scale.shape != frequency.shape or not np.allclose(
            table.scale, frequency, rtol=GRID_TOLERANCE, atol=0
        ):
            raise DataError(f"{path}: frequency grid differs from {first_path}")

        for row, port in enumerate(PORTS):
            voltage = table.vector(f"v({port})", is_complex=True)
            s[:, row, column] = 2 * voltage - (1 if row == column else 0)

    return skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
        s=s,
        z0=Z0,
        name=setting,
    )


def _generalized_mixed(network):
    # se2gmm pairs ports (0, 1) and (2, 3) and orders the result d1 d2 c1 c2, so
    # PORTS order already gives differential port 1 = in and port 2 = out.
    mixed = network.copy()
    mixed.se2gmm(p=2)
    return mixed


def mixed_mode(network):
    """Split a 4-port in PORTS order into its Sdd (z0 100) and Scc (z0 25) 2-ports."""
    mixed = _generalized_mixed(network)
    dd = mixed.subnetwork([0, 1])
    cc = mixed.subnetwork([2, 3])
    dd.name = f"{network.name}_dd"
    cc.name = f"{network.name}_cc"
    return dd, cc


def conversion(network):
    """Sdc of a 4-port in PORTS order: differential response to a common-mode drive, (n, 2, 2)."""
    return _generalized_mixed(network).s[:, 0:2, 2:4].copy()


def load_setting(folder, setting):
    se = read_ac_setting(folder, setting)
    dd, cc = mixed_mode(se)
    return PortSet(setting, se, dd, cc, conversion(se))


def load_settings(folder, settings=None):
    """All settings of a folder (or the given ones) as an ordered dict of PortSet."""
    if settings is None:
        settings = find_settings(folder)
    return {setting: load_setting(folder, setting) for setting in settings}


def rollett(two_port):
    """Rollett K and |delta| of a 2-port over frequency.

    K = (1 - |S11|^2 - |S22|^2 + |delta|^2) / (2 |S12 S21|), delta = S11 S22 - S12 S21.
    K is infinite where S12 S21 is exactly zero.
    """
    if two_port.nports != 2:
        raise ValueError(f"rollett needs a 2-port, got {two_port.nports} ports")
    s11 = two_port.s[:, 0, 0]
    s12 = two_port.s[:, 0, 1]
    s21 = two_port.s[:, 1, 0]
    s22 = two_port.s[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    with np.errstate(divide="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2) / (2 * np.abs(s12 * s21))
    return k, delta


DB_FLOOR = -300.0


def db(value):
    """20 log10 |value|; an exact zero reads as DB_FLOOR instead of -inf."""
    return np.maximum(20 * np.log10(np.maximum(np.abs(value), 1e-300)), DB_FLOOR)


def band_mask(frequency, low, high, where="data"):
    """Grid points inside [low, high]; refuses a grid that does not span the band."""
    slack = GRID_TOLERANCE * high
    if frequency[0] > low + slack or frequency[-1] < high - slack:
        raise DataError(
            f"{where}: grid {frequency[0]:.6g}..{frequency[-1]:.6g} Hz "
            f"does not cover {low:.6g}..{high:.6g} Hz"
        )
    mask = (frequency >= low - slack) & (frequency <= high + slack)
    if not mask.any():
        raise DataError(f"{where}: no grid point inside {low:.6g}..{high:.6g} Hz")
    return mask


def value_at(frequency, values, target, where="data"):
    """Value at ``target``: the grid point itself, else linear interpolation between neighbours."""
    slack = GRID_TOLERANCE * target
    if target < frequency[0] - slack or target > frequency[-1] + slack:
        raise DataError(
            f"{where}: {target:.6g} Hz is outside the grid {frequency[0]:.6g}..{frequency[-1]:.6g} Hz"
        )
    hits = np.flatnonzero(np.abs(frequency - target) <= slack)
    if hits.size:
        return values[hits[0]]
    real = np.interp(target, frequency, np.real(values))
    if np.iscomplexobj(values):
        return real + 1j * np.interp(target, frequency, np.imag(values))
    return real
