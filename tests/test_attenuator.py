import math

import numpy as np
import pytest

from aqunel import load_setting, noise_figure_db, read_noise, rollett
from aqunel.sparams import value_at

PAD_DB = 20 * math.log10(2)
F0 = 24e9


def at_center(network, m, n):
    return value_at(network.f, network.s[:, m - 1, n - 1], F0)


@pytest.fixture
def straight(ngspice):
    return load_setting(ngspice("ac4port.cir", "straight"), "agc0")


def test_pad_values():
    k = 2
    series = 50 * (k - 1) / (k + 1)
    shunt = 2 * 50 * k / (k * k - 1)
    assert series == pytest.approx(16.6667, abs=1e-4)
    assert shunt == pytest.approx(66.6667, abs=1e-4)

    # matched input
    parallel = 1 / (1 / shunt + 1 / (series + 50))
    assert series + parallel == pytest.approx(50)


def test_straight_transmission(straight):
    sdd21 = at_center(straight.dd, 2, 1)
    scc21 = at_center(straight.cc, 2, 1)
    assert 20 * np.log10(abs(sdd21)) == pytest.approx(-PAD_DB, abs=0.01)
    assert 20 * np.log10(abs(scc21)) == pytest.approx(-PAD_DB, abs=0.01)
    assert sdd21.real == pytest.approx(0.5, abs=1e-6)
    assert scc21.real == pytest.approx(0.5, abs=1e-6)

    # not a factor of 2 off
    assert abs(20 * np.log10(abs(sdd21)) + 12.04) > 1
    assert abs(20 * np.log10(abs(sdd21)) - 6.02) > 1


def test_straight_match_and_reference(straight):
    assert 20 * np.log10(max(abs(at_center(straight.dd, 1, 1)), 1e-30)) < -40
    assert 20 * np.log10(max(abs(at_center(straight.dd, 2, 2)), 1e-30)) < -40
    assert 20 * np.log10(max(abs(at_center(straight.cc, 1, 1)), 1e-30)) < -40
    assert np.allclose(straight.dd.z0, 100)
    assert np.allclose(straight.cc.z0, 25)
    assert np.allclose(straight.se.z0, 50)


def test_straight_stability(straight):
    for network in (straight.dd, straight.cc):
        k, delta = rollett(network)
        assert np.allclose(k, 2.125, atol=1e-3)
        assert np.allclose(delta, 0.25, atol=1e-3)


def test_crossed_pads_flip_differential_phase(ngspice):
    crossed = load_setting(ngspice("ac4port.cir", "crossed"), "agc0")
    sdd21 = at_center(crossed.dd, 2, 1)
    scc21 = at_center(crossed.cc, 2, 1)
    assert sdd21 == pytest.approx(-0.5, abs=1e-6)
    assert scc21 == pytest.approx(0.5, abs=1e-6)


def test_unequal_pads_average_in_mixed_mode(ngspice):
    # p side passes 0.5, n side 0.25: both modes see the mean, 0.375
    unequal = load_setting(ngspice("ac4port.cir", "unequal"), "agc0")
    assert at_center(unequal.dd, 2, 1) == pytest.approx(0.375, abs=1e-6)
    assert at_center(unequal.cc, 2, 1) == pytest.approx(0.375, abs=1e-6)
    assert abs(at_center(unequal.dd, 1, 1)) < 1e-6

    full = unequal.se.copy()
    full.se2gmm(p=2)
    scd21 = value_at(full.f, full.s[:, 3, 0], F0)
    assert scd21 == pytest.approx(0.125, abs=1e-6)


def test_noise_figure_equals_loss(ngspice):
    frequency, density = read_noise(ngspice("noise.cir", "straight") / "noise.txt")
    assert frequency == pytest.approx([23e9, 24e9, 25e9])
    nf = noise_figure_db(value_at(frequency, density, F0))
    assert nf == pytest.approx(PAD_DB, abs=0.02)


def test_noise_figure_formula():
    # matched pad of loss 4
    vn = math.sqrt(4 * 1.380649e-23 * 290 * 100 * 3)
    assert noise_figure_db(vn) == pytest.approx(10 * math.log10(4), abs=1e-9)
    assert noise_figure_db(0.0) == 0.0
