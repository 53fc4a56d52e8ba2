"""Readable summary of the typical run at 24 GHz, plus its Touchstone file.

Usage, from the project root::

    python3 -m aqunel.report <folder> <out.s4p>

Reads ``ac_agc0_<port>.txt`` for the four ports (see :mod:`aqunel.post`) and,
if present, ``noise.txt``. Writes the single-ended 4-port (ports in_p, in_n,
out_p, out_n, 50 ohm) to ``out.s4p``.
"""

import argparse
import math
import sys
from pathlib import Path

from .figures import CENTER, transmission_db
from .noise import SHOT_NOISE_NOTE, noise_figure_db, read_noise
from .sparams import load_setting, rollett, value_at
from .wrdata import DataError

SETTING = "agc0"


def build_report(folder, frequency=CENTER, noise_path=None):
    """Table lines for one folder; raises DataError on anything unusable."""
    portset = load_setting(folder, SETTING)
    rows = []

    # S-parameters
    pairs = {"dd": ((1, 1), (2, 1), (1, 2), (2, 2)), "cc": ((1, 1), (2, 1))}
    for mode, entries in pairs.items():
        for to_port, from_port in entries:
            value = transmission_db(portset, to_port, from_port, mode, frequency)
            rows.append((f"S{mode}{to_port}{from_port}", value, "8.2f", "dB"))

    # stability
    for mode in ("dd", "cc"):
        network = getattr(portset, mode)
        k, delta = rollett(network)
        where = f"setting {SETTING} ({mode})"
        rows.append((f"K {mode}", float(value_at(network.f, k, frequency, where)), "8.3f", ""))
        rows.append((f"|delta| {mode}", float(value_at(network.f, delta, frequency, where)), "8.3f", ""))

    # noise
    notes = []
    noise_path = Path(noise_path) if noise_path else Path(folder) / "noise.txt"
    if noise_path.exists():
        grid, density = read_noise(noise_path)
        nf = noise_figure_db(value_at(grid, density, frequency, where=str(noise_path)))
        rows.append(("NF", float(nf), "8.2f", "dB"))
        notes.append(SHOT_NOISE_NOTE)
    else:
        notes.append(f"NF not reported: {noise_path} not found")

    # K is infinite only for an exactly unilateral network, which is a valid answer.
    for label, value, _, _ in rows:
        if math.isnan(value) or (math.isinf(value) and not label.startswith("K ")):
            raise DataError(f"{label} is {value}")

    lines = [f"Aqunel, setting {SETTING}, at {frequency / 1e9:.3f} GHz", ""]
    lines += [f"  {label:<12}{value:{spec}} {unit}".rstrip() for label, value, spec, unit in rows]
    return portset, lines + [""] + notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aqunel.report", description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("touchstone", help="output file, must end in .s4p")
    args = parser.parse_args(argv)

    target = Path(args.touchstone)
    try:
        if target.suffix.lower() != ".s4p":
            raise DataError(f"{target}: output name must end in .s4p")
        portset, lines = build_report(args.folder)
        portset.se.write_touchstone(str(target))
    except (ValueError, OSError) as error:
        print(f"aqunel.report: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
