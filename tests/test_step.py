import numpy as np
import pytest

from aqunel import DataError, step_figures

EDGE = 100e-9
FINAL = (140e-9, 150e-9)


def record(initial, final, overshoot=0.0, creep=0.0):
    """Current stepping at EDGE, on an uneven time grid.

    With ``overshoot`` (fraction of the step) it rises linearly to its peak in
    2 ns and decays to ``final`` with 3 ns; without, it settles with 3 ns and
    never passes ``final``. ``creep`` adds that fraction of the step per 10 ns.
    """
    time = np.concatenate((np.linspace(0, EDGE, 51), EDGE + np.geomspace(1e-12, 50e-9, 400), [EDGE + 2e-9]))
    time = np.unique(time)
    after = np.clip(time - EDGE, 0, None)
    step = final - initial
    if overshoot:
        peak = final + overshoot * step
        rising = initial + (peak - initial) * after / 2e-9
        decaying = final + (peak - final) * np.exp(-(after - 2e-9) / 3e-9)
        current = np.where(after <= 2e-9, rising, decaying)
    else:
        current = final - step * np.exp(-after / 3e-9)
    return time, current + creep * step * after / 10e-9


@pytest.mark.parametrize("initial, final", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_known_overshoot(initial, final):
    result = step_figures(*record(initial, final, overshoot=0.2), EDGE, FINAL)
    assert result.overshoot_pct == pytest.approx(20.0, abs=0.01)
    assert result.initial == pytest.approx(initial)
    assert result.final == pytest.approx(final, rel=1e-6)
    assert abs(result.thermal_drift_pct) < 1e-3


@pytest.mark.parametrize("initial, final", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_no_overshoot_reads_zero(initial, final):
    result = step_figures(*record(initial, final), EDGE, FINAL)
    assert result.overshoot_pct == 0.0


@pytest.mark.parametrize("initial, final", [(1e-3, 2e-3), (2e-3, 1e-3)])
@pytest.mark.parametrize("creep", [0.01, -0.01])
def test_drift_sign_follows_step(initial, final, creep):
    result = step_figures(*record(initial, final, creep=creep), EDGE, FINAL)
    change = creep * (final - initial)
    assert result.thermal_drift_pct == pytest.approx(100 * change / (result.final - result.initial), rel=1e-3)
    assert np.sign(result.thermal_drift_pct) == np.sign(creep)


def test_refusals():
    time, current = record(1e-3, 2e-3)
    with pytest.raises(DataError, match="at least"):
        step_figures(time, current, EDGE, (120e-9, 150e-9))
    with pytest.raises(DataError, match="no step"):
        step_figures(time, np.full_like(time, 1e-3), EDGE, FINAL)
    with pytest.raises(DataError, match="not before the edge"):
        step_figures(time[time >= EDGE], current[time >= EDGE], EDGE, FINAL)
    with pytest.raises(DataError, match="outside the record"):
        step_figures(time, current, EDGE, (140e-9, 160e-9))
