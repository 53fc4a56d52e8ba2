"""Absolute maximum input from the stepped tone of benches/lna_strong.sp, run as ``python3 -m aqunel.strong FOLDER``.

The deck writes its levels to ``schedule.txt`` (start_dbm, stop_dbm, step_db, segment_s and ramp_s,
one ``key value`` a line) and its waveforms to ``strong.txt``: ``v(src_p)``, ``v(src_n)`` and every
net that a device of :func:`aqunel.powerup.signal_path_devices` touches. Each level is read over
the last ``--window`` of its segment, where the bias has settled. The tone is at the band centre,
24 GHz, or 17 GHz with SIGNOFF_BAND=17 (:mod:`aqunel.band`), unless ``--freq`` says otherwise.
"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .band import center
from .post import LEVEL_TOLERANCE_DB, Lines, available_power_dbm, spice_number
from .powerup import signal_path_devices, terminal_voltages
from .tone import tone_phasor
from .wrdata import DataError, read_wrdata

SCHEDULE_KEYS = ("start_dbm", "stop_dbm", "step_db", "segment_s", "ramp_s")
WINDOW = 4e-9
# the simulator's own steps must resolve the crest of the tone
MIN_POINTS_PER_PERIOD = 16


@dataclass(frozen=True)
class Schedule:
    levels: tuple
    segment: float
    ramp: float

    def end(self, index):
        return self.segment * (index + 1)


@dataclass(frozen=True)
class Peak:
    device: str
    quantity: str
    level: float
    peak: float
    limit: float

    @property
    def margin(self):
        return self.limit - self.peak


@dataclass(frozen=True)
class Crossing:
    level: float
    device: str
    quantity: str
    limit: float
    below: float
    above: float


def read_schedule(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None

    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in SCHEDULE_KEYS:
            raise DataError(f"{path}: line {number} is not one of {', '.join(SCHEDULE_KEYS)} with a value")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise DataError(f"{path}: line {number}: '{fields[1]}' is not a number") from None
    missing = [key for key in SCHEDULE_KEYS if key not in values]
    if missing:
        raise DataError(f"{path}: no {', '.join(missing)}")

    start, stop, step = values["start_dbm"], values["stop_dbm"], values["step_db"]
    if step <= 0 or stop < start:
        raise DataError(f"{path}: levels {start:g} to {stop:g} dBm in steps of {step:g} dB do not rise")
    if not 0 < values["ramp_s"] < values["segment_s"]:
        raise DataError(f"{path}: a ramp of {values['ramp_s']:g} s does not fit a segment of {values['segment_s']:g} s")
    # the same count as the deck's levels parameter
    count = math.floor((stop - start) / step + 1.5)
    levels = tuple(round(start + step * index, 6) for index in range(count))
    return Schedule(levels, values["segment_s"], values["ramp_s"])


def level_name(level):
    return f"{level:g}".replace("-", "m").replace(".", "p")


def level_peaks(folder, window=WINDOW, frequency=None):
    """Peak |V| of every terminal pair of every signal-path device over the settled part of each level."""
    frequency = center() if frequency is None else frequency
    folder = Path(folder)
    schedule = read_schedule(folder / "schedule.txt")
    if not 0 < window <= schedule.segment - schedule.ramp:
        raise DataError(f"a window of {window:g} s does not fit after the ramp of a {schedule.segment:g} s segment")

    path = folder / "strong.txt"
    table = read_wrdata(path, scale="time")
    time = table.scale
    last = schedule.end(len(schedule.levels) - 1)
    if time[-1] < last * (1 - 1e-9):
        raise DataError(f"{path}: record ends at {time[-1]:.6g} s, before the last level ends at {last:.6g} s")

    source = table.first_of(("v(src_p)",), is_complex=False) - table.first_of(("v(src_n)",), is_complex=False)
    windows = []
    for index, level in enumerate(schedule.levels):
        stop = schedule.end(index)
        start = stop - window
        inside = (time >= start) & (time <= stop)
        if inside.sum() < MIN_POINTS_PER_PERIOD * window * frequency:
            raise DataError(f"{path}: {inside.sum()} points between {start:.6g} and {stop:.6g} s are too few for the crest")
        power = available_power_dbm(tone_phasor(time, source, frequency, (start, stop)))
        if abs(power - level) > LEVEL_TOLERANCE_DB:
            raise DataError(f"{path}: the source gives {power:.2f} dBm where the schedule says {level:g} dBm")
        windows.append((level, inside))

    peaks = []
    for device, quantity, wave, limit in terminal_voltages(table, signal_path_devices()):
        for level, inside in windows:
            peaks.append(Peak(device, quantity, level, float(np.max(np.abs(wave[inside]))), limit))
    return schedule, peaks


def first_crossing(peaks):
    """Lowest input at which any device reaches its limit, or None when none does.

    Each device and quantity crosses at its first level at or over the limit, interpolated linearly
    in dBm from the level below it.
    """
    series = {}
    for peak in peaks:
        series.setdefault((peak.device, peak.quantity), []).append(peak)

    crossings = []
    for (device, quantity), points in series.items():
        points = sorted(points, key=lambda point: point.level)
        for index, point in enumerate(points):
            if point.peak < point.limit:
                continue
            if index == 0:
                raise DataError(
                    f"{device} {quantity} is at {point.peak:.3f} V against {point.limit:g} V already at the lowest "
                    f"level, {point.level:g} dBm; start the schedule lower"
                )
            below = points[index - 1]
            fraction = (point.limit - below.peak) / (point.peak - below.peak)
            level = below.level + fraction * (point.level - below.level)
            crossings.append(Crossing(level, device, quantity, point.limit, below.level, point.level))
            break
    if not crossings:
        return None
    return min(crossings, key=lambda crossing: crossing.level)


def write_csv(path, peaks):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(("device", "quantity", "level_dbm", "peak_v", "limit_v", "margin_v"))
        for peak in peaks:
            writer.writerow((peak.device, peak.quantity, f"{peak.level:g}", f"{peak.peak:.4f}", f"{peak.limit:g}",
                             f"{peak.margin:.4f}"))


def post_strong(folder, window=WINDOW, frequency=None):
    lines = Lines()
    schedule, peaks = level_peaks(folder, window, frequency)
    if not peaks:
        raise DataError(f"{folder}: no device voltages")
    write_csv(Path(folder) / "strong.csv", peaks)

    for level in schedule.levels:
        worst = min((peak for peak in peaks if peak.level == level), key=lambda peak: peak.margin)
        name = f"margin_{level_name(level)}_v"
        lines.figure(name, worst.margin)
        lines.append(f"{name} at {worst.device} {worst.quantity}, peak {worst.peak:.3f} V, limit {worst.limit:g} V")

    crossing = first_crossing(peaks)
    top = schedule.levels[-1]
    if crossing is None:
        lines.figure("limit_reached", 0)
        lines.figure("absolute_max_input_above_dbm", top)
        lines.append(f"no device reaches its limit up to {top:g} dBm, so the absolute maximum input lies above the run")
    else:
        lines.figure("limit_reached", 1)
        lines.figure("absolute_max_input_dbm", crossing.level)
        lines.append(
            f"absolute_max_input_dbm set by {crossing.device} {crossing.quantity} at its {crossing.limit:g} V limit, "
            f"between {crossing.below:g} and {crossing.above:g} dBm"
        )
    return lines


def parse_args(argv):
    parser = argparse.ArgumentParser(prog="python3 -m aqunel.strong", description="Absolute maximum input.")
    parser.add_argument("folder")
    parser.add_argument("--window", type=spice_number, default=WINDOW, help="read at the end of each segment, default 4n")
    parser.add_argument("--freq", type=spice_number, help="tone frequency, default the band centre, 24g or 17g")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    try:
        frequency = center()
        lines = post_strong(args.folder, args.window, frequency if args.freq is None else args.freq)
    except (ValueError, OSError) as error:
        print(f"aqunel.strong: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
