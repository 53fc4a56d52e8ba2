import math

import numpy as np
import pytest

from aqunel import model, model_bench
from aqunel.noise import BOLTZMANN, T0
from aqunel.tone import tone_phasor
from aqunel.wrdata import DataError

FREQUENCY = 24e9


def cubic_sweep(a1, a3, amplitudes):
    """Fundamental phasors of y = a1 x + a3 x^3 for tones x = A cos(wt), by DFT of the samples."""
    time = np.arange(4096) / (FREQUENCY * 256)
    outputs = []
    for amplitude in amplitudes:
        x = amplitude * np.cos(2 * np.pi * FREQUENCY * time)
        outputs.append(tone_phasor(time, a1 * x + a3 * x**3, FREQUENCY))
    return np.asarray(amplitudes, dtype=complex), np.array(outputs)


# describing-function fit
def test_cubic_coefficient_recovered():
    x, y = cubic_sweep(8.0, -40.0, [0.002, 0.005, 0.01, 0.02, 0.04])
    c1, c3 = model.fit_cubic(x, y)
    assert c1 == pytest.approx(8.0, rel=1e-6)
    assert c3 == pytest.approx(0.75 * -40.0, rel=1e-4)
    assert model.fit_residual_db(x, y, c1, c3) < 1e-4


def test_complex_coefficients_recovered():
    c1, c3 = 3 - 4j, -20 + 5j
    x = np.array([0.01, 0.02, 0.03, 0.04, 0.05]) * np.exp(0.3j)
    y = (c1 + c3 * np.abs(x) ** 2) * x
    fitted = model.fit_cubic(x, y)
    assert fitted[0] == pytest.approx(c1, rel=1e-9)
    assert fitted[1] == pytest.approx(c3, rel=1e-9)


def test_intercept_of_a_known_cubic():
    # A^2 = 4/3 |a1 / a3| for y = a1 x + a3 x^3
    x, y = cubic_sweep(8.0, -40.0, [0.002, 0.005, 0.01, 0.02, 0.04])
    stage = model.Stage(*model.fit_cubic(x, y), noise_factor=1.0)
    assert stage.iip3_amplitude_sq == pytest.approx(4 / 3 * 8.0 / 40.0, rel=1e-4)


@pytest.mark.parametrize("inputs, outputs", [
    ([0.01, 0.02], [0.1, 0.2]),
    ([0.01, 0.03, 0.02, 0.04], [0.1, 0.3, 0.2, 0.4]),
    ([0.01, 0.02, 0.03], [0.1, np.nan, 0.3]),
    ([0.01, 0.02, 0.03], [0.1, 0.2]),
    ([0.0, 0.02, 0.03], [0.0, 0.2, 0.3]),
])
def test_bad_sweep_fails(inputs, outputs):
    with pytest.raises(DataError):
        model.fit_cubic(inputs, outputs)


# cascade
def test_friis_known_numbers():
    assert model.friis(2.0, 5.0, 10.0) == pytest.approx(2.4)
    assert model.friis(5.0, 2.0, 10.0) == pytest.approx(5.1)
    assert model.friis(2.0, 5.0, 20.0) == pytest.approx(2.2)


def test_cascade_intercept_known_numbers():
    first = model.Stage(gain=10.0, cubic=-2.5, noise_factor=2.0)
    second = model.Stage(gain=2.0, cubic=-0.005, noise_factor=5.0)
    assert first.iip3_amplitude_sq == pytest.approx(4.0)
    assert second.iip3_amplitude_sq == pytest.approx(400.0)
    assert model.cascade_iip3_amplitude_sq(first, second) == pytest.approx(2.0)
    assert model.cascade_iip3_amplitude_sq(second, first) == pytest.approx(1 / (1 / 400 + 4 / 4))


def test_s21_is_twice_the_voltage_gains():
    first = model.Stage(gain=5j, cubic=0, noise_factor=1.0)
    second = model.Stage(gain=-2.0, cubic=0, noise_factor=1.0)
    assert model.s21_db(first, second) == pytest.approx(20 * math.log10(20))
    assert first.iip3_amplitude_sq == math.inf


def test_cascade_figures():
    first = model.Stage(gain=10.0, cubic=-2.5, noise_factor=2.0)
    second = model.Stage(gain=2.0, cubic=-0.005, noise_factor=5.0)
    result = model.cascade(first, second, first_available_gain=10.0)
    assert result.noise_factor == pytest.approx(2.4)
    assert result.nf_db == pytest.approx(10 * math.log10(2.4))
    assert result.iip3_dbm == pytest.approx(10 * math.log10(2.0 / 800 / 1e-3))
    assert result.s21_db == pytest.approx(20 * math.log10(40))


def test_available_gain_and_noise_factor():
    assert model.available_gain(2.0, 200.0) == pytest.approx(2.0)
    assert model.available_gain(2.0, 50.0) == pytest.approx(8.0)
    with pytest.raises(DataError):
        model.available_gain(2.0, -5.0)
    density = math.sqrt(4 * BOLTZMANN * T0 * 100.0)
    assert model.noise_factor(density, 100.0) == pytest.approx(2.0)
    assert model.noise_factor(density, 50.0) == pytest.approx(3.0)
    with pytest.raises(DataError):
        model.noise_factor(density, 0.0)


def test_output_powers_follow_gain_and_intercept():
    first = model.Stage(gain=10.0, cubic=-2.5, noise_factor=2.0)
    second = model.Stage(gain=2.0, cubic=0.0, noise_factor=5.0)
    fundamental, third = model.output_powers_dbm(first, second, [-60.0, -50.0])
    gain = model.s21_db(first, second)
    iip3 = model.available_power_dbm(model.cascade_iip3_amplitude_sq(first, second))
    assert fundamental == pytest.approx([-60 + gain, -50 + gain], abs=1e-3)
    assert third[1] - third[0] == pytest.approx(30.0)
    assert third[0] == pytest.approx(3 * -60 - 2 * iip3 + gain)


# bench pieces
def write_tone_record(path, stop, amplitude=0.01):
    time = np.arange(0, stop, 0.5e-12)
    wave = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    with open(path, "w") as stream:
        stream.write("time v(a) v(b)\n")
        for t, value in zip(time, wave):
            stream.write(f"{t:.6e} {value / 2:.9e} {-value / 2:.9e}\n")


def test_step_phasors_read_every_step(tmp_path):
    path = tmp_path / "tone.txt"
    write_tone_record(path, 4e-9)
    phasors = model_bench.step_phasors(path, {"ab": ("v(a)", "v(b)")}, [-50, -40], segment=2e-9, window=1e-9)
    assert np.abs(phasors["ab"]) == pytest.approx([0.01, 0.01], rel=1e-3)


def test_truncated_sweep_fails(tmp_path):
    path = tmp_path / "tone.txt"
    write_tone_record(path, 3e-9)
    with pytest.raises(DataError):
        model_bench.step_phasors(path, {"ab": ("v(a)", "v(b)")}, [-50, -40], segment=2e-9, window=1e-9)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "tone.txt"
    write_tone_record(path, 4e-9)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        model_bench.step_phasors(path, {"ab": ("v(a)", "v(b)")}, [-50, -40], segment=2e-9, window=1e-9)


def test_source_impedance_network():
    omega = 2 * math.pi * FREQUENCY
    capacitive = model_bench.zsource_text(1 / (0.01 + 0.02j))
    assert "rpar a b 100 noisy=0" in capacitive
    assert f"cpar a b {0.02 / omega:.9g}" in capacitive
    inductive = model_bench.zsource_text(1 / (0.01 - 0.02j))
    assert f"lpar a b {1 / (0.02 * omega):.9g}" in inductive
    with pytest.raises(DataError):
        model_bench.zsource_text(-10 + 5j)


def test_deck_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(model_bench.SimulationError):
        model_bench.deck_text("lna_small")
