"""Overshoot and thermal drift of a current after a bias step.

With t_e the edge time and [t_a, t_b] the final window (t_a at least 30 ns
after t_e):

- initial: mean over [max(t_0, t_e - 5 ns), t_e]
- final: mean over [t_a, t_b]
- step: final - initial, with direction s = sign(step)
- overshoot_pct: 100 * max(0, peak of s * (i(t) - final) for t_e < t <= t_a) / |step|.
  Zero when the current never passes its final value, never negative. The
  search stops where the final window starts, so a slow approach that is still
  creeping inside the window does not read as overshoot.
- thermal_drift_pct: 100 * (i(t_b) - i(t_a)) / step. Positive means the current
  is still creeping on in the step's direction across the final window,
  negative means it is sagging back.
"""

from dataclasses import dataclass

import numpy as np

from .tone import check_waveform, window_mean
from .wrdata import DataError

SETTLE_TIME = 30e-9
BASELINE_TIME = 5e-9


@dataclass(frozen=True)
class StepFigures:
    initial: float
    final: float
    overshoot_pct: float
    thermal_drift_pct: float


def step_figures(time, current, edge, final_window, baseline=BASELINE_TIME):
    """Overshoot and drift of ``current`` for a step at ``edge``; see the module docstring."""
    time, current = check_waveform(time, current)
    start, stop = final_window
    if start < edge + SETTLE_TIME * (1 - 1e-9):
        raise DataError(
            f"final window starts {start - edge:.3g} s after the edge, needs at least {SETTLE_TIME:.3g} s"
        )
    if not time[0] < edge:
        raise DataError(f"record starts at {time[0]:.6g} s, not before the edge at {edge:.6g} s")

    initial = window_mean(time, current, max(time[0], edge - baseline), edge)
    final = window_mean(time, current, start, stop)
    step = final - initial
    if abs(step) <= 1e-6 * max(abs(initial), abs(final)):
        raise DataError(f"no step found: initial {initial:.6g}, final {final:.6g}")

    # overshoot
    direction = np.sign(step)
    after = (time > edge) & (time <= start)
    if not after.any():
        raise DataError("no samples between the edge and the final window")
    excursion = max(0.0, float(np.max(direction * (current[after] - final))))
    overshoot = 100 * excursion / abs(step)

    # drift
    ends = np.interp([start, stop], time, current)
    drift = 100 * (ends[1] - ends[0]) / step

    return StepFigures(float(initial), float(final), float(overshoot), float(drift))
