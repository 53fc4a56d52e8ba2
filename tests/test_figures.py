import math

import numpy as np
import pytest

from aqunel import (
    DataError,
    agc_order,
    agc_range_db,
    load_settings,
    max_delta,
    min_k,
    rejection_db,
    rollett,
    transmission_db,
    worst_reflection_db,
    worst_transmission_db,
)

from conftest import GRID


def index_of(frequency):
    return int(np.flatnonzero(np.isclose(GRID, frequency))[0])


def k_of(s21, s12):
    return (1 + (s21 * s12) ** 2) / (2 * s21 * s12)


@pytest.fixture
def build(tmp_path, ac_setting, balanced, make_two_port):
    """Write settings given as {name: (dd kwargs, cc kwargs)} and load them back."""

    def make(settings):
        folder = tmp_path / "run"
        for name, (dd, cc) in settings.items():
            ac_setting(folder, name, balanced(make_two_port(**dd), make_two_port(**cc)))
        return load_settings(folder)

    return make


def spike(value, frequency, base=0.0, *more):
    """Constant ``base`` with ``value`` at ``frequency``; further (value, frequency) pairs may follow."""
    values = np.full(len(GRID), base, dtype=complex)
    values[index_of(frequency)] = value
    for extra_value, extra_frequency in zip(more[::2], more[1::2]):
        values[index_of(extra_frequency)] = extra_value
    return values


@pytest.mark.parametrize("worst", ["agc0", "agc3"])
def test_worst_s11_over_settings(build, worst):
    other = "agc3" if worst == "agc0" else "agc0"
    portsets = build(
        {
            worst: ({"s11": spike(0.3, 24.5e9, 0.05)}, {}),
            other: ({"s11": spike(0.2, 23.5e9, 0.05)}, {}),
            "agc1": ({"s11": spike(0.9, 20e9, 0.05)}, {}),
        }
    )
    pick = worst_reflection_db(portsets)
    assert pick.value == pytest.approx(20 * math.log10(0.3), abs=1e-6)
    assert pick.setting == worst
    assert pick.frequency == pytest.approx(24.5e9)


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_worst_s11_over_frequency(build, first, second):
    s11 = spike(first, 23.5e9, 0.05, second, 24.5e9)
    pick = worst_reflection_db(build({"agc0": ({"s11": s11}, {})}))
    assert pick.value == pytest.approx(20 * math.log10(max(first, second)), abs=1e-6)
    assert pick.frequency == pytest.approx(23.5e9 if first > second else 24.5e9)


def test_band_edges_are_inclusive_and_outside_is_ignored(build):
    s11 = spike(0.25, 23.5e9, 0.05, 0.8, 23e9, 0.8, 25e9)
    pick = worst_reflection_db(build({"agc0": ({"s11": s11}, {})}))
    assert pick.value == pytest.approx(20 * math.log10(0.25), abs=1e-6)


@pytest.mark.parametrize("dip_frequency", [3e9, 55e9])
def test_min_k_over_frequency(build, dip_frequency):
    s12 = spike(0.2, dip_frequency, 0.01)
    portsets = build({"agc0": ({"s21": 2.0, "s12": s12}, {})})
    pick = min_k(portsets)
    assert pick.value == pytest.approx(k_of(2.0, 0.2), abs=1e-6)
    assert pick.frequency == pytest.approx(dip_frequency)
    assert pick.mode == "dd"


@pytest.mark.parametrize("worst, mode", [("agc0", "dd"), ("agc3", "dd"), ("agc0", "cc"), ("agc3", "cc")])
def test_min_k_over_settings_and_modes(build, worst, mode):
    other = "agc3" if worst == "agc0" else "agc0"
    low = {"s21": 2.0, "s12": spike(0.3, 30e9, 0.01)}
    mild = {"s21": 2.0, "s12": spike(0.1, 10e9, 0.01)}
    settings = {
        worst: (low, {}) if mode == "dd" else ({}, low),
        other: (mild, mild),
    }
    pick = min_k(build(settings))
    assert pick.value == pytest.approx(k_of(2.0, 0.3), abs=1e-6)
    assert (pick.setting, pick.mode) == (worst, mode)


@pytest.mark.parametrize("worst", ["agc0", "agc3"])
def test_max_delta_over_settings(build, worst):
    other = "agc3" if worst == "agc0" else "agc0"
    portsets = build(
        {
            worst: ({"s11": 0.5, "s22": spike(0.9, 40e9, 0.1), "s21": 0.0, "s12": 0.0}, {}),
            other: ({}, {"s11": 0.5, "s22": spike(0.8, 12e9, 0.1), "s21": 0.0, "s12": 0.0}),
        }
    )
    pick = max_delta(portsets)
    assert pick.value == pytest.approx(0.45, abs=1e-6)
    assert (pick.setting, pick.mode, pick.frequency) == (worst, "dd", pytest.approx(40e9))

    cc_only = max_delta(portsets, modes=("cc",))
    assert cc_only.value == pytest.approx(0.4, abs=1e-6)
    assert cc_only.setting == other


def test_rollett_closed_form(make_two_port):
    import skrf

    s = make_two_port(s11=0.3, s21=3.0, s12=0.05, s22=-0.2j)
    network = skrf.Network(frequency=skrf.Frequency.from_f(GRID, unit="Hz"), s=s, z0=100)
    k, delta = rollett(network)
    expected_delta = abs(0.3 * -0.2j - 0.05 * 3.0)
    expected_k = (1 - 0.09 - 0.04 + expected_delta**2) / (2 * 0.15)
    assert np.allclose(delta, expected_delta)
    assert np.allclose(k, expected_k)


@pytest.mark.parametrize("gains", [(4.0, 2.0, 1.0), (1.0, 2.0, 4.0)])
def test_agc_range_follows_labels(build, gains):
    # agc10 sorts after agc2: it is the minimum gain setting
    names = ("agc0", "agc2", "agc10")
    portsets = build({name: ({"s21": gain}, {}) for name, gain in zip(names, gains)})
    assert agc_order(portsets) == list(names)
    expected = 20 * math.log10(gains[0] / gains[2])
    assert agc_range_db(portsets) == pytest.approx(expected, abs=1e-9)
    assert transmission_db(portsets["agc2"]) == pytest.approx(20 * math.log10(2.0), abs=1e-9)


@pytest.mark.parametrize("worst", ["agc0", "agc3"])
def test_worst_reverse_isolation(build, worst):
    other = "agc3" if worst == "agc0" else "agc0"
    portsets = build({worst: ({"s12": 0.05}, {}), other: ({"s12": 0.02}, {"s12": 0.3})})
    pick = worst_transmission_db(portsets)
    assert pick.value == pytest.approx(20 * math.log10(0.05), abs=1e-9)
    assert pick.setting == worst


def test_refusals(build):
    portsets = build({"agc0": ({}, {}), "typ": ({}, {})})
    with pytest.raises(DataError, match="'typ' is not an agcN label"):
        agc_range_db(portsets)
    with pytest.raises(DataError, match="at least two settings"):
        agc_range_db({"agc0": portsets["agc0"]})
    with pytest.raises(DataError, match="does not cover"):
        worst_reflection_db(portsets, band=(23.5e9, 61e9))
    with pytest.raises(DataError, match="outside the grid"):
        transmission_db(portsets["agc0"], frequency=70e9)


def test_off_grid_frequency_interpolates(build):
    s21 = np.linspace(1.0, 3.0, len(GRID))
    portset = build({"agc0": ({"s21": s21}, {})})["agc0"]
    between = transmission_db(portset, frequency=24.25e9)
    middle = (s21[index_of(24e9)] + s21[index_of(24.5e9)]) / 2
    assert between == pytest.approx(20 * math.log10(middle), abs=1e-6)


@pytest.mark.parametrize("dd, cc", [(10.0, 0.5), (0.5, 10.0)])
def test_rejection_is_dd_less_cc(build, dd, cc):
    # only the 24 GHz point carries the gains, so a pick at another frequency would show
    portset = build({"agc0": ({"s21": spike(dd, 24e9, 1.0)}, {"s21": spike(cc, 24e9, 1.0)})})["agc0"]
    assert rejection_db(portset) == pytest.approx(20 * math.log10(dd / cc), abs=1e-6)
