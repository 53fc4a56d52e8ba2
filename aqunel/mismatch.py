"""make mismatch: the rejection under mismatch, the gain spread and NF over fixed-seed samples.

Usage, from the project root after the two signoff sim runs of the Makefile::

    python3 -m aqunel.mismatch build/mismatch --samples 100 --hot-samples 30

Reads spec/values.csv of tt/ (lna_mismatch at tt) and slow_hot/ (lna_mismatch and lna_noise at
slow_hot) and writes table.md beside them. Every sample folder must hold an ngspice log without an
error line, and every sample must have its value; a missing one fails.
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from .config import project_limit
from .typ import check_log
from .wrdata import DataError

COMMAND = "make mismatch"


def sample_values(out, row, bench, corner, count):
    """Per-sample values of one row, in sample order, after checking every sample's log."""
    values = {}
    with open(Path(out) / "spec" / "values.csv", newline="") as stream:
        for record in csv.DictReader(stream):
            where = record["where"].split()
            if record["row"] == row and len(where) == 3 and where[0] == corner and where[1] == "sample":
                values[int(where[2])] = float(record["value"])
    missing = [index for index in range(1, count + 1) if index not in values]
    if missing:
        raise DataError(f"{out}: {row} at {corner} has no value for samples {missing[:10]}")
    for index in range(1, count + 1):
        check_log(Path(out) / "spec" / bench / f"{corner}_sample_{index}")
    return np.array([values[index] for index in range(1, count + 1)])


def rejection_lines(values, floor):
    return [
        f"| Worst | {values.min():.1f} |",
        f"| Tenth percentile | {np.percentile(values, 10):.1f} |",
        f"| Median | {np.median(values):.1f} |",
        f"| Samples under {floor:g} dB | {int((values < floor).sum())} of {len(values)} |",
    ]


def spread_line(name, values, unit):
    return (f"| {name} | {values.min():.2f} | {np.median(values):.2f} | {values.max():.2f} | "
            f"{values.std(ddof=1):.2f} | {unit} |")


def report(out, samples, hot_samples):
    out = Path(out)
    floor = project_limit("cmrr_mismatch", "min")
    rejection = sample_values(out / "tt", "cmrr_mismatch", "lna_mismatch", "tt", samples)
    gain = sample_values(out / "tt", "gain_mismatch", "lna_mismatch", "tt", samples)
    hot_gain = sample_values(out / "slow_hot", "gain_mismatch", "lna_mismatch", "slow_hot", hot_samples)
    hot_nf = sample_values(out / "slow_hot", "nf_mismatch", "lna_noise", "slow_hot", hot_samples)

    lines = [
        "# Rejection under mismatch",
        "",
        f"Made by `{COMMAND}` (signoff sim of corners/mismatch.toml on the cells as signoff/aqunel.toml reads them), "
        f"{samples} fixed-seed samples at tt and the first {hot_samples} of the same seeds at slow_hot.",
        "",
        "| Sdd21 less Sdc21 at 24 GHz, tt (dB) | |",
        "|---|---|",
        *rejection_lines(rejection, floor),
        "",
        "| Figure | Least | Median | Greatest | Sigma | Unit |",
        "|---|---|---|---|---|---|",
        spread_line("Sdd21 at 24 GHz, tt", gain, "dB"),
        spread_line("Sdd21 at 24 GHz, slow_hot", hot_gain, "dB"),
        spread_line("NF at 24 GHz, slow_hot", hot_nf, "dB"),
        "",
    ]
    (out / "table.md").write_text("\n".join(lines))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aqunel.mismatch")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--hot-samples", type=int, default=30)
    args = parser.parse_args(argv)
    try:
        lines = report(args.folder, args.samples, args.hot_samples)
    except (ValueError, OSError) as error:
        print(f"aqunel.mismatch: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
