"""make mismatch: the rejection under mismatch, the gain spread and NF over fixed-seed samples.

Usage, from the project root after the two signoff sim runs of the Makefile::

    python3 -m aqunel.mismatch build/mismatch --samples 100 --hot-samples 30

Reads the post output of every sample folder under tt/ (lna_mismatch at tt, extracted cells),
tt_schematic/ (the same on the schematic) and slow_hot/ (lna_mismatch and lna_noise at slow_hot) and
writes table.md beside them. The schematic run is there because signoff's extraction merges parallel
devices: each half's five drawn Q1 instances reach the extracted netlist as one nx=10 device, which
draws one area for all five, so only the schematic shows what the split does to the rejection. A sample whose ngspice log
holds an error line is listed in the table as failed, and the command then exits 1; a sample with a
clean log but no figure fails at once. The table names the band centre of SIGNOFF_BAND
(:mod:`aqunel.band`), 24 GHz when unset.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from .band import center, ghz
from .config import project_limit
from .typ import check_log
from .wrdata import DataError

COMMAND = "make mismatch"


def sample_values(out, bench, figure, corner, count):
    """One figure of every sample, from the post output of each sample's run folder.

    Returns the values of the samples that ran and the numbers of those whose ngspice log holds an
    error line. A sample with a clean log and no figure fails the whole report.
    """
    values, failed = {}, []
    for index in range(1, count + 1):
        folder = Path(out) / "spec" / bench / f"{corner}_sample_{index}"
        if not (folder / "run.log").is_file():
            raise DataError(f"{folder}: no ngspice log")
        try:
            check_log(folder)
        except DataError:
            failed.append(index)
            continue
        post = folder / "post.log"
        found = [line.split(" = ")[1] for line in (post.read_text().splitlines() if post.is_file() else [])
                 if line.startswith(f"{figure} = ")]
        if len(found) != 1:
            raise DataError(f"{folder}: no single {figure} line in post.log")
        values[index] = float(found[0])
    if not values:
        raise DataError(f"{out}: no sample of {bench} at {corner} ran")
    return np.array(list(values.values())), failed


def rejection_lines(extracted, schematic, floor):
    def row(name, figure):
        return f"| {name} | {figure(extracted)} | {figure(schematic)} |"
    return [
        row("Worst", lambda values: f"{values.min():.1f}"),
        row("Tenth percentile", lambda values: f"{np.percentile(values, 10):.1f}"),
        row("Median", lambda values: f"{np.median(values):.1f}"),
        row(f"Samples under {floor:g} dB", lambda values: f"{int((values < floor).sum())} of {len(values)}"),
    ]


def spread_line(name, values, unit):
    return (f"| {name} | {values.min():.2f} | {np.median(values):.2f} | {values.max():.2f} | "
            f"{values.std(ddof=1):.2f} | {unit} |")


def report(out, samples, hot_samples):
    out = Path(out)
    centre = ghz(center())
    floor = project_limit("cmrr_mismatch", "min")
    rejection, failed_tt = sample_values(out / "tt", "lna_mismatch", "cmrr_mismatch_db", "tt", samples)
    schematic, failed_schematic = sample_values(out / "tt_schematic", "lna_mismatch", "cmrr_mismatch_db", "tt",
                                                samples)
    gain, _ = sample_values(out / "tt", "lna_mismatch", "gain_db", "tt", samples)
    hot_gain, failed_gain = sample_values(out / "slow_hot", "lna_mismatch", "gain_db", "slow_hot", hot_samples)
    hot_nf, failed_nf = sample_values(out / "slow_hot", "lna_noise", "nf_db", "slow_hot", hot_samples)
    failures = [f"lna_mismatch at tt, sample {index}" for index in failed_tt]
    failures += [f"lna_mismatch at tt on the schematic, sample {index}" for index in failed_schematic]
    failures += [f"lna_mismatch at slow_hot, sample {index}" for index in failed_gain]
    failures += [f"lna_noise at slow_hot, sample {index}" for index in failed_nf]

    lines = [
        "# Rejection under mismatch",
        "",
        f"Made by `{COMMAND}` (signoff sim of corners/mismatch.toml on the cells as signoff/aqunel.toml reads them), "
        f"{samples} fixed-seed samples at tt and the first {hot_samples} of the same seeds at slow_hot.",
        "",
        f"| Sdd21 less Sdc21 at {centre} GHz, tt (dB) | Extracted | Schematic |",
        "|---|---|---|",
        *rejection_lines(rejection, schematic, floor),
        "",
        "The extraction merges each half's five Q1 instances into one nx=10 device with one area draw; "
        "the schematic keeps the five draws of the drawn instances.",
        "",
        "| Figure | Least | Median | Greatest | Sigma | Unit |",
        "|---|---|---|---|---|---|",
        spread_line(f"Sdd21 at {centre} GHz, tt", gain, "dB"),
        spread_line(f"Sdd21 at {centre} GHz, slow_hot", hot_gain, "dB"),
        spread_line(f"NF at {centre} GHz, slow_hot", hot_nf, "dB"),
        "",
    ]
    if failures:
        lines += ["These runs found no operating point and are left out of the figures above:", ""]
        lines += [f"- {failure}" for failure in failures] + [""]
    (out / "table.md").write_text("\n".join(lines))
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aqunel.mismatch")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--hot-samples", type=int, default=30)
    args = parser.parse_args(argv)
    try:
        lines, failures = report(args.folder, args.samples, args.hot_samples)
    except (ValueError, OSError) as error:
        print(f"aqunel.mismatch: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if failures:
        print(f"aqunel.mismatch: {len(failures)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
