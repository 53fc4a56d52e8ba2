"""Friis model of the two stages at the band centre, from their single-tone sweeps and noise runs.

Each stage is a describing function y = (c1 + c3 |x|^2) x on peak phasors, where c1 is
its voltage gain and c3 = 3/4 a3 holds the cubic coefficient a3 of y = a1 x + a3 x^3.
Stage 1 runs from the differential source EMF to the stage-2 input pins, stage 2 from
those pins to the output across 100 ohm.
"""

import math
from dataclasses import dataclass

import numpy as np

from .noise import BOLTZMANN, T0
from .wrdata import DataError

SOURCE_RESISTANCE = 100.0
MIN_LEVELS = 3


@dataclass(frozen=True)
class Stage:
    gain: complex
    cubic: complex
    noise_factor: float

    @property
    def iip3_amplitude_sq(self):
        """Squared input amplitude at which the third-order product meets the fundamental."""
        if self.cubic == 0:
            return math.inf
        return abs(self.gain / self.cubic)


@dataclass(frozen=True)
class Cascade:
    s21_db: float
    noise_factor: float
    iip3_dbm: float

    @property
    def nf_db(self):
        return 10 * math.log10(self.noise_factor)


def fit_cubic(inputs, outputs):
    """Least-squares (c1, c3) of outputs / inputs = c1 + c3 |inputs|^2 over the sweep levels."""
    x = np.asarray(inputs, dtype=complex)
    y = np.asarray(outputs, dtype=complex)
    if x.ndim != 1 or x.shape != y.shape:
        raise DataError("a sweep needs one output phasor for every input phasor")
    if x.size < MIN_LEVELS:
        raise DataError(f"a sweep needs at least {MIN_LEVELS} levels, got {x.size}")
    if not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise DataError("a sweep holds NaN or infinite phasors")
    amplitude = np.abs(x)
    if np.any(amplitude == 0) or np.any(np.diff(amplitude) <= 0):
        raise DataError("sweep levels must rise from step to step")

    design = np.column_stack([np.ones_like(amplitude), amplitude**2]).astype(complex)
    (c1, c3), *_ = np.linalg.lstsq(design, y / x, rcond=None)
    return complex(c1), complex(c3)


def fit_residual_db(inputs, outputs, c1, c3):
    """Largest gap between the fitted describing function and the sweep, in dB."""
    x = np.asarray(inputs, dtype=complex)
    y = np.asarray(outputs, dtype=complex)
    fitted = (c1 + c3 * np.abs(x) ** 2) * x
    return float(np.max(np.abs(20 * np.log10(np.abs(fitted) / np.abs(y)))))


def available_power_dbm(amplitude_sq, resistance=SOURCE_RESISTANCE):
    """Power available from a differential EMF of squared peak amplitude behind resistance."""
    return 10 * math.log10(amplitude_sq / (8 * resistance) / 1e-3)


def available_gain(open_gain, output_resistance, source_resistance=SOURCE_RESISTANCE):
    """Available gain of a stage from its open-circuit voltage gain and its output resistance."""
    if output_resistance <= 0:
        raise DataError(f"output resistance {output_resistance:.6g} ohm is not positive")
    return abs(open_gain) ** 2 * source_resistance / output_resistance


def noise_factor(input_density, source_resistance, temperature=T0):
    """Noise factor from the input-referred density (V/sqrt(Hz)) of a stage fed by a noiseless source."""
    if source_resistance <= 0:
        raise DataError(f"source resistance {source_resistance:.6g} ohm is not positive")
    return 1 + input_density**2 / (4 * BOLTZMANN * temperature * source_resistance)


def friis(first_factor, second_factor, first_available_gain):
    """F = F1 + (F2 - 1) / G1."""
    return first_factor + (second_factor - 1) / first_available_gain


def cascade_iip3_amplitude_sq(first, second):
    """1 / A^2 = 1 / A1^2 + |c1 of stage 1|^2 / A2^2, both input-referred to the source EMF."""
    return 1 / (1 / first.iip3_amplitude_sq + abs(first.gain) ** 2 / second.iip3_amplitude_sq)


def s21_db(first, second):
    """Sdd21 = 2 A1 A2: the matched load sees half the source EMF as incident wave."""
    return 20 * math.log10(2 * abs(first.gain * second.gain))


def cascade(first, second, first_available_gain):
    return Cascade(
        s21_db=s21_db(first, second),
        noise_factor=friis(first.noise_factor, second.noise_factor, first_available_gain),
        iip3_dbm=available_power_dbm(cascade_iip3_amplitude_sq(first, second)),
    )


def response(stage, amplitude):
    """Output phasor of one stage for an input phasor, on its describing function."""
    return (stage.gain + stage.cubic * abs(amplitude) ** 2) * amplitude


def output_powers_dbm(first, second, input_dbm):
    """Fundamental and third-order output power of the model against available input power.

    The fundamental runs through both describing functions, so it shows the compression of
    the fit. The third-order product is the two-tone product of each tone, from the cascade's
    gain and intercept, so it rises 3 dB for every dB of input.
    """
    gain_db = s21_db(first, second)
    iip3 = available_power_dbm(cascade_iip3_amplitude_sq(first, second))
    levels = np.asarray(input_dbm, dtype=float)
    emf = np.sqrt(8 * SOURCE_RESISTANCE * 1e-3 * 10 ** (levels / 10))
    output = np.array([abs(response(second, response(first, amplitude))) for amplitude in emf])
    fundamental = 10 * np.log10(output**2 / (2 * SOURCE_RESISTANCE) / 1e-3)
    third = 3 * levels - 2 * iip3 + gain_db
    return fundamental, third
