"""Back-off sweep of the Trans1 length: NF at Q = 7 and lossless, and the input match at every corner.

Usage, from the project root after make netlist::

    python3 -m aqunel.backoff build/backoff

Writes backoff.csv and backoff.png in that folder. The chosen length is the default len1 of
spice/aqunel.spice; the NFmin-matched length is the one where the lossless Trans1 gives the least NF.
The run fails if the chosen length does not beat the NFmin-matched one on NF with Q = 7, or misses
-8 dB of S11 at any corner.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from . import runner
from .noise import SHOT_NOISE_NOTE, noise_figure_db, read_noise
from .wrdata import read_wrdata

BENCH = runner.ROOT / "benches" / "backoff.sp"
TOP = runner.ROOT / "spice" / "aqunel.spice"
LENGTHS_UM = list(range(600, 2001, 100))
LOSSLESS_Q = 1e9
S11_LIMIT_DB = -8.0
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")


def chosen_length_um(path=TOP):
    found = re.search(r"^\+?.*\blen1=([\d.]+)u\b", Path(path).read_text(), re.M)
    if not found:
        raise runner.RunError(f"{path}: no default len1 on the aqunel subcircuit")
    return float(found[1])


def worst_match_db(folder):
    """Worst differential reflection over the band, from a differential EMF of 2 V."""
    table = read_wrdata(Path(folder) / "match.txt", scale="frequency")
    reflection = table.vector("v(in_p)", is_complex=True) - table.vector("v(in_n)", is_complex=True) - 1
    return float(20 * np.log10(np.abs(reflection)).max())


def noise_db(folder):
    frequency, density = read_noise(Path(folder) / "noise.txt")
    return float(noise_figure_db(density[np.argmin(abs(frequency - 24e9))]))


def sweep(out, lengths):
    table = runner.corners()
    jobs, keys = [], []
    for length in lengths:
        for corner in CORNERS:
            keys.append((length, corner, 7))
            jobs.append((BENCH, table[corner], out / f"{corner}_{length:g}", {"len1": f"{length:g}u", "q1": 7}))
        keys.append((length, "tt", LOSSLESS_Q))
        jobs.append((BENCH, table["tt"], out / f"lossless_{length:g}", {"len1": f"{length:g}u", "q1": LOSSLESS_Q}))
    folders = dict(zip(keys, runner.run_many(jobs)))
    rows = []
    for length in lengths:
        row = {"length_um": length, "nf_db": noise_db(folders[length, "tt", 7]),
               "nf_lossless_db": noise_db(folders[length, "tt", LOSSLESS_Q])}
        row |= {f"s11_{corner}_db": worst_match_db(folders[length, corner, 7]) for corner in CORNERS}
        rows.append(row)
    return rows


def mark(rows, chosen):
    best = min(rows, key=lambda row: row["nf_lossless_db"])
    for row in rows:
        row["mark"] = "nfmin" if row is best else ""
    picked = next((row for row in rows if row["length_um"] == chosen), None)
    if picked is None:
        raise runner.RunError(f"the chosen length {chosen:g} um is not on the sweep")
    picked["mark"] = "chosen" if picked is not best else "nfmin chosen"
    return best, picked


def plot(rows, best, picked, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    length = [row["length_um"] for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    top.plot(length, [row["nf_db"] for row in rows], "o-", label="Trans1 at Q = 7")
    top.plot(length, [row["nf_lossless_db"] for row in rows], "s--", label="Trans1 lossless")
    top.axvline(best["length_um"], color="tab:red", lw=1)
    top.annotate("NFmin match", (best["length_um"], best["nf_lossless_db"]), textcoords="offset points",
                 xytext=(6, 8), color="tab:red")
    top.axvline(picked["length_um"], color="tab:green", lw=1)
    top.annotate("chosen", (picked["length_um"], picked["nf_db"]), textcoords="offset points",
                 xytext=(-6, 10), ha="right", color="tab:green")
    top.set_ylabel("NF at 24 GHz (dB)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    for corner in CORNERS:
        bottom.plot(length, [row[f"s11_{corner}_db"] for row in rows], ".-", label=corner)
    bottom.axhline(S11_LIMIT_DB, color="k", lw=1, ls=":")
    for row, colour in ((best, "tab:red"), (picked, "tab:green")):
        bottom.axvline(row["length_um"], color=colour, lw=1)
    bottom.set_xlabel("Trans1 length (um)")
    bottom.set_ylabel("worst Sdd11, 23.5-24.5 GHz (dB)")
    bottom.legend(fontsize=8, ncol=2)
    bottom.grid(alpha=0.3)
    figure.suptitle("Aqunel back-off sweep, schematic, C1 fixed", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aqunel.backoff")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    try:
        chosen = chosen_length_um()
        rows = sweep(args.folder, sorted(set(LENGTHS_UM) | {chosen}))
        best, picked = mark(rows, chosen)
    except (runner.RunError, ValueError) as error:
        print(f"aqunel.backoff: {error}", file=sys.stderr)
        return 1

    fields = ["length_um", "nf_db", "nf_lossless_db", *(f"s11_{corner}_db" for corner in CORNERS), "mark"]
    with open(args.folder / "backoff.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fields)
        writer.writeheader()
        writer.writerows({key: (f"{value:.3f}" if isinstance(value, float) else value) for key, value in row.items()} for row in rows)
    plot(rows, best, picked, args.folder / "backoff.png")

    print(f"{'um':>6} {'NF':>6} {'NF lossless':>11} " + " ".join(f"{corner:>9}" for corner in CORNERS))
    for row in rows:
        print(f"{row['length_um']:6g} {row['nf_db']:6.2f} {row['nf_lossless_db']:11.2f} "
              + " ".join(f"{row[f's11_{corner}_db']:9.2f}" for corner in CORNERS) + f"  {row['mark']}")
    print(SHOT_NOISE_NOTE)

    failures = []
    if picked is not best and picked["nf_db"] >= best["nf_db"]:
        failures.append(f"the chosen {picked['length_um']:g} um gives {picked['nf_db']:.2f} dB, "
                        f"not less than {best['nf_db']:.2f} dB at the NFmin-matched {best['length_um']:g} um")
    if misses := [corner for corner in CORNERS if picked[f"s11_{corner}_db"] > S11_LIMIT_DB]:
        failures.append(f"the chosen length misses S11 of {S11_LIMIT_DB} dB at {', '.join(misses)}")
    for failure in failures:
        print(f"aqunel.backoff: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
