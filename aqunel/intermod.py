"""Third-order products of the two-tone bench, per step, as transistor points for the model.

Usage, as the post of benches/two_tone.sp::

    python3 -m aqunel.intermod FOLDER --levels=-40,-35,-30,-25 --segment 13n --window 10n

Reads two_tone.txt (scale time, v(src_p) v(src_n) v(out_p) v(out_n)) and writes intermod.csv.
Powers are per tone: available from the 100 ohm source at the input, into the 100 ohm load at
the output. The intercept of each step is Pin + (Pout - Pim3) / 2. The tones are 0.1 GHz under and
over the band centre, 24 GHz, or 17 GHz with SIGNOFF_BAND=17 (:mod:`aqunel.band`), as the deck puts them.
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from .band import center
from .post import dbm_list, spice_number
from .tone import tone_phasor
from .wrdata import DataError, read_wrdata

TONE_OFFSET = 0.1e9
LOAD_RESISTANCE = 100.0
LEVEL_TOLERANCE_DB = 0.1


def band_tones():
    """The two tones of the band: 23.9 and 24.1 GHz, or 16.9 and 17.1 GHz."""
    middle = center()
    return (middle - TONE_OFFSET, middle + TONE_OFFSET)


def products(tones=None):
    low, high = band_tones() if tones is None else tones
    return (2 * low - high, 2 * high - low)


def output_dbm(amplitude, resistance=LOAD_RESISTANCE):
    return 10 * np.log10(np.abs(amplitude) ** 2 / (2 * resistance) / 1e-3)


def available_dbm(emf_amplitude, resistance=LOAD_RESISTANCE):
    return 10 * np.log10(np.abs(emf_amplitude) ** 2 / (8 * resistance) / 1e-3)


def step_rows(path, levels, segment, window, tones=None):
    tones = band_tones() if tones is None else tones
    table = read_wrdata(path, scale="time")
    time = table.scale
    source = table.vector("v(src_p)", is_complex=False) - table.vector("v(src_n)", is_complex=False)
    output = table.vector("v(out_p)", is_complex=False) - table.vector("v(out_n)", is_complex=False)
    ends = [segment * (index + 1) for index in range(len(levels))]
    if time[-1] < ends[-1] * (1 - 1e-9):
        raise DataError(f"{path}: record ends at {time[-1]:.6g} s, before the last step at {ends[-1]:.6g} s")

    rows = []
    for level, stop in zip(levels, ends):
        span = (stop - window, stop)
        given = [available_dbm(tone_phasor(time, source, tone, span)) for tone in tones]
        if max(abs(power - level) for power in given) > LEVEL_TOLERANCE_DB:
            raise DataError(f"{path}: the source gives {given[0]:.2f} and {given[1]:.2f} dBm where the step says {level:g} dBm")
        fundamental = np.mean([output_dbm(tone_phasor(time, output, tone, span)) for tone in tones])
        third = 10 * np.log10(np.mean([10 ** (output_dbm(tone_phasor(time, output, product, span)) / 10)
                                       for product in products(tones)]))
        rows.append({"input_dbm": level, "output_dbm": float(fundamental), "im3_dbm": float(third),
                     "iip3_dbm": float(level + (fundamental - third) / 2)})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aqunel.intermod")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--levels", type=dbm_list, required=True, help="power per tone of each step, dBm")
    parser.add_argument("--segment", type=spice_number, required=True)
    parser.add_argument("--window", type=spice_number, required=True)
    args = parser.parse_args(argv)
    try:
        if args.window >= args.segment:
            raise DataError("the window must be shorter than a step")
        rows = step_rows(args.folder / "two_tone.txt", args.levels, args.segment, args.window)
    except (DataError, OSError) as error:
        print(f"aqunel.intermod: error: {error}", file=sys.stderr)
        return 1
    with open(args.folder / "intermod.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        name = f"{abs(row['input_dbm']):g}".replace(".", "p")
        print(f"im3_{name}_dbm = {row['im3_dbm']:.6g}")
        print(f"iip3_{name}_dbm = {row['iip3_dbm']:.6g}")
    # the lowest step sits deepest in the region where the products rise 3 dB a dB
    print(f"iip3_dbm = {rows[0]['iip3_dbm']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
