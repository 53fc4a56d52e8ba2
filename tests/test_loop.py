import numpy as np
import pytest

from aqunel.loop import closed_loop_peaking, phase_margin_bound_deg
from aqunel.wrdata import DataError


def two_pole_closed_loop(frequency, crossover, phase_margin_deg):
    """T = w0 / (s (1 + s / p)) with p placed for the given phase margin at |T| = 1."""
    s = 2j * np.pi * frequency
    wc = 2 * np.pi * crossover
    pole = wc / np.tan(np.radians(90 - phase_margin_deg))
    w0 = wc * np.sqrt(1 + (wc / pole) ** 2)
    loop = w0 / (s * (1 + s / pole))
    return loop / (1 + loop)


@pytest.mark.parametrize("margin", [20, 45, 70])
def test_bound_never_exceeds_true_margin(margin):
    frequency = np.logspace(3, 9, 2000)
    peak, _ = closed_loop_peaking(frequency, 3.7e3 * two_pole_closed_loop(frequency, 1e6, margin))
    bound = phase_margin_bound_deg(peak)
    assert bound <= margin + 0.5
    # a weak loop must not read as a healthy one
    if margin <= 20:
        assert bound < 30


def test_no_peaking_gives_sixty_degrees():
    frequency = np.logspace(3, 9, 200)
    peak, where = closed_loop_peaking(frequency, 1 / (1 + 1j * frequency / 1e6))
    assert peak == pytest.approx(1.0)
    assert where == frequency[0]
    assert phase_margin_bound_deg(peak) == pytest.approx(60.0)


@pytest.mark.parametrize("at_end", [True, False])
def test_peak_found_at_either_end(at_end):
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    response = np.array([1.0, 1.1, 1.2, 1.5]) if at_end else np.array([1.0, 1.5, 1.2, 1.1])
    peak, where = closed_loop_peaking(frequency, response)
    assert peak == pytest.approx(1.5)
    assert where == (1e6 if at_end else 1e4)


def test_forty_five_degrees_at_known_peak():
    assert phase_margin_bound_deg(1 / (2 * np.sin(np.radians(22.5)))) == pytest.approx(45.0)


@pytest.mark.parametrize("response", [[np.nan, 1.0], [0.0, 1.0], [1.0]])
def test_unusable_response_is_refused(response):
    with pytest.raises(DataError):
        closed_loop_peaking(np.arange(1, len(response) + 1, dtype=float), np.array(response))
