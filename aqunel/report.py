"""Readable summary of the typical run at the band centre, plus its Touchstone file.

Usage, from the project root::

    python3 -m aqunel.report <folder> <out.s4p>

Reads ``ac_<setting>_<port>.txt`` for the four ports (see :mod:`aqunel.post`) and,
if present, ``noise.txt``. Writes the single-ended 4-port at maximum gain to ``out.s4p``.
The band centre is 24 GHz, or 17 GHz with SIGNOFF_BAND=17 (:mod:`aqunel.band`).
"""

import argparse
import math
import re
import sys
from pathlib import Path

from .band import center, match_band
from .figures import transmission_db, worst_reflection_db
from .noise import SHOT_NOISE_NOTE, noise_figure_db, read_noise
from .sparams import PORTS, Z0, load_setting, load_settings, rollett, value_at
from .wrdata import DataError

SETTING = "agc0"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def run_folder(out, bench, corner, **at):
    """Folder that ``signoff sim --out OUT`` leaves for one bench at one corner and --at point.

    signoff names it after the corner and the --at values, the names sorted and lower-cased. A value
    that is a plain number is written as a Python float (q1=7 gives q1_7.0), any other word as given
    (len1=600u), and every character outside [A-Za-z0-9_.+-] becomes an underscore.
    """
    words = [corner]
    for name, value in sorted((name.lower(), value) for name, value in at.items()):
        text = str(value)
        if not isinstance(value, str) or NUMBER.fullmatch(text):
            text = str(float(value))
        words.append(f"{name}={text}")
    return Path(out) / "spec" / bench / re.sub(r"[^\w.+-]", "_", " ".join(words))


def port_comment(setting=SETTING, source=""):
    """The comment lines that name the ports of the written 4-port."""
    lines = [f"Aqunel, ports 1 to 4 are {', '.join(PORTS)}, single-ended, {Z0:g} ohm, "
             f"maximum gain ({setting})"]
    if source:
        lines.append(source)
    lines += [f"Port[{index}] = {port}" for index, port in enumerate(PORTS, 1)]
    return lines


def write_touchstone(portset, path, source=""):
    """Single-ended 4-port of one setting, its ports named in the header."""
    path = Path(path)
    if path.suffix.lower() != ".s4p":
        raise DataError(f"{path}: output name must end in .s4p")
    network = portset.se.copy()
    network.comments = "\n".join(f" {line}" for line in port_comment(portset.setting, source))
    network.write_touchstone(str(path.with_suffix("")), form="ri")
    return path


def build_report(folder, frequency=None, noise_path=None):
    """Table lines for one folder at ``frequency`` (default the band centre); raises DataError on anything unusable.

    A noise file named by ``noise_path`` must exist; without it, ``noise.txt`` in the folder is used if there.
    """
    frequency = center() if frequency is None else frequency
    low, high = match_band()
    portset = load_setting(folder, SETTING)
    portsets = load_settings(folder)
    rows = []

    # S-parameters
    pairs = {"dd": ((1, 1), (2, 1), (1, 2), (2, 2)), "cc": ((1, 1), (2, 1))}
    for mode, entries in pairs.items():
        for to_port, from_port in entries:
            value = transmission_db(portset, to_port, from_port, mode, frequency)
            rows.append((f"S{mode}{to_port}{from_port}", value, "8.2f", "dB", ""))

    # output match over the band
    for label, pick in (("Sdd22 worst, agc0", worst_reflection_db({SETTING: portset}, port=2, band=(low, high))),
                        ("Sdd22 worst, any AGC", worst_reflection_db(portsets, port=2, band=(low, high)))):
        rows.append((label, pick.value, "8.2f", "dB", f"in {pick.setting} at {pick.frequency / 1e9:.3f} GHz"))

    # stability
    for mode in ("dd", "cc"):
        network = getattr(portset, mode)
        k, delta = rollett(network)
        where = f"setting {SETTING} ({mode})"
        rows.append((f"K {mode}", float(value_at(network.f, k, frequency, where)), "8.3f", "", ""))
        rows.append((f"|delta| {mode}", float(value_at(network.f, delta, frequency, where)), "8.3f", "", ""))

    # noise
    notes = []
    if noise_path is None and not (Path(folder) / "noise.txt").exists():
        notes.append(f"NF not reported: {Path(folder) / 'noise.txt'} not found")
    else:
        noise_path = Path(noise_path) if noise_path else Path(folder) / "noise.txt"
        grid, density = read_noise(noise_path)
        nf = noise_figure_db(value_at(grid, density, frequency, where=str(noise_path)))
        rows.append(("NF", float(nf), "8.2f", "dB", ""))
        notes.append(SHOT_NOISE_NOTE)

    # K is infinite only for an exactly unilateral network, which is a valid answer.
    for label, value, _, _, _ in rows:
        if math.isnan(value) or (math.isinf(value) and not label.startswith("K ")):
            raise DataError(f"{label} is {value}")

    lines = [f"Aqunel, setting {SETTING}, at {frequency / 1e9:.3f} GHz "
             f"(worst Sdd22 over {low / 1e9:g} to {high / 1e9:g} GHz)", ""]
    lines += [f"  {label:<22}{value:{spec}} {unit}  {note}".rstrip() for label, value, spec, unit, note in rows]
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
        write_touchstone(portset, target, source=f"from {args.folder}")
    except (ValueError, OSError) as error:
        print(f"aqunel.report: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
