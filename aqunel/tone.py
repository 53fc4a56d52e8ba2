"""Tone amplitude, gain and window averages from transient waveforms.

ngspice picks its own time steps, so the waveform is interpolated onto a
uniform grid before the single-bin DFT.
"""

import math

import numpy as np

from .wrdata import DataError

POINTS_PER_PERIOD = 64


def check_waveform(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape:
        raise DataError("time and waveform must be 1-D and of equal length")
    if time.size < 2:
        raise DataError("waveform has fewer than two points")
    if not (np.isfinite(time).all() and np.isfinite(wave).all()):
        raise DataError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise DataError("time is not increasing")
    return time, wave


def _check_window(time, start, stop):
    slack = 1e-9 * max(abs(time[0]), abs(time[-1]), stop - start)
    if not stop > start:
        raise DataError(f"window {start:.6g}..{stop:.6g} s is empty")
    if start < time[0] - slack or stop > time[-1] + slack:
        raise DataError(
            f"window {start:.6g}..{stop:.6g} s is outside the record {time[0]:.6g}..{time[-1]:.6g} s"
        )


def tone_phasor(time, wave, frequency, window=None, points_per_period=POINTS_PER_PERIOD):
    """Complex peak amplitude A of the tone at ``frequency``, so that wave ~ Re(A exp(j 2 pi f t)).

    The window (start, stop) defaults to the whole record. It is shortened at its
    start to a whole number of periods ending at ``stop``; at least one period is needed.
    """
    time, wave = check_waveform(time, wave)
    start, stop = (time[0], time[-1]) if window is None else window
    _check_window(time, start, stop)

    periods = math.floor((stop - start) * frequency + 1e-6)
    if periods < 1:
        raise DataError(f"window {start:.6g}..{stop:.6g} s is shorter than one period of {frequency:.6g} Hz")
    start = stop - periods / frequency

    count = periods * points_per_period
    grid = start + np.arange(count) / (frequency * points_per_period)
    samples = np.interp(grid, time, wave)
    return 2 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))


def gain_db(output_amplitude, source_amplitude):
    """Transducer-style voltage gain: 20 log10(|Vout_diff| / (|Vs_diff| / 2)).

    ``source_amplitude`` is the differential source EMF; half of it reaches a
    matched input.
    """
    output = abs(output_amplitude)
    source = abs(source_amplitude)
    if source == 0 or output == 0:
        raise DataError("zero amplitude, gain undefined")
    return 20 * math.log10(output / (source / 2))


def window_mean(time, wave, start, stop):
    """Time average of a waveform over [start, stop] (trapezoidal, on the simulator's own steps)."""
    time, wave = check_waveform(time, wave)
    _check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    return float(np.trapezoid(values, points) / (stop - start))
