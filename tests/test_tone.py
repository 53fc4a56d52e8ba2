import math

import numpy as np
import pytest

from aqunel import DataError, gain_db, tone_phasor, window_mean

F0 = 24e9


@pytest.fixture
def uneven_time():
    # uneven 0.2 to 1 ps steps
    generator = np.random.default_rng(7)
    steps = generator.uniform(0.2e-12, 1.0e-12, 6000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= 3e-9]


def test_amplitude_and_phase_on_uneven_grid(uneven_time):
    wave = 0.2 + 0.37 * np.cos(2 * np.pi * F0 * uneven_time + 0.6) + 0.05 * np.cos(4 * np.pi * F0 * uneven_time)
    phasor = tone_phasor(uneven_time, wave, F0, (uneven_time[-1] - 1e-9, uneven_time[-1]))
    assert abs(phasor) == pytest.approx(0.37, rel=2e-3)
    assert np.angle(phasor) == pytest.approx(0.6, abs=5e-3)


def test_window_trimmed_to_whole_periods(uneven_time):
    wave = 0.1 * np.sin(2 * np.pi * F0 * uneven_time)
    # 1.03 ns holds 24.72 periods; the partial one must be dropped
    phasor = tone_phasor(uneven_time, wave, F0, (1.0e-9, 2.03e-9))
    assert abs(phasor) == pytest.approx(0.1, rel=2e-3)
    assert np.angle(phasor) == pytest.approx(-math.pi / 2, abs=5e-3)


def test_whole_record_by_default(uneven_time):
    wave = 0.5 * np.cos(2 * np.pi * F0 * uneven_time)
    assert abs(tone_phasor(uneven_time, wave, F0)) == pytest.approx(0.5, rel=2e-3)


def test_other_tone_is_rejected(uneven_time):
    wave = 0.5 * np.cos(2 * np.pi * 12e9 * uneven_time)
    assert abs(tone_phasor(uneven_time, wave, F0, (1e-9, 2e-9))) < 1e-3


def test_gain_of_matched_pad():
    # matched 6.02 dB pad
    assert gain_db(0.025, 0.1) == pytest.approx(-20 * math.log10(2), abs=1e-12)
    assert gain_db(0.05, 0.1) == pytest.approx(0.0, abs=1e-12)
    assert gain_db(-0.5j, 0.1 + 0j) == pytest.approx(20.0, abs=1e-12)
    with pytest.raises(DataError):
        gain_db(0.1, 0.0)


def test_window_mean_on_uneven_grid(uneven_time):
    assert window_mean(uneven_time, uneven_time, 1e-9, 2e-9) == pytest.approx(1.5e-9, rel=1e-9)
    wave = 6e-3 + 1e-3 * np.sin(2 * np.pi * F0 * uneven_time)
    assert window_mean(uneven_time, wave, 2e-9 - 24 / F0, 2e-9) == pytest.approx(6e-3, rel=1e-4)


def test_refusals(uneven_time):
    wave = np.cos(2 * np.pi * F0 * uneven_time)
    with pytest.raises(DataError, match="shorter than one period"):
        tone_phasor(uneven_time, wave, F0, (1e-9, 1.02e-9))
    with pytest.raises(DataError, match="outside the record"):
        tone_phasor(uneven_time, wave, F0, (2e-9, 4e-9))
    with pytest.raises(DataError, match="outside the record"):
        window_mean(uneven_time, wave, -1e-9, 1e-9)
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(DataError, match="NaN"):
        tone_phasor(uneven_time, broken, F0)
    with pytest.raises(DataError, match="not increasing"):
        window_mean(uneven_time[::-1], wave, 1e-9, 2e-9)
