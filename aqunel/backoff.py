"""Back-off sweep of the Trans1 length on the extracted core: NF at Q = 7 and lossless, and the input match at every corner.

Usage, from the project root, after the signoff sim runs of ``make backoff``::

    python3 -m aqunel.backoff sweep build/backoff --lengths 600u,700u,...,2000u
    python3 -m aqunel.backoff point RUN_FOLDER

``sweep`` reads the runs left in build/backoff/q7 (every corner, Q = 7) and build/backoff/lossless
(tt, lossless Trans1) and writes backoff.csv and backoff.png there. ``point`` is the post of the
backoff bench. The chosen length is the default len1 of the band's top level (spice/aqunel.spice,
or spice/aqunel17.spice with SIGNOFF_BAND=17), and the NFmin-matched length is the one where the
lossless Trans1 gives the least NF. NF is read at the band centre. The sweep fails if the chosen length
does not beat the NFmin-matched one on NF at Q = 7, or misses the specification's S11 bound at any corner.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from .config import limit
from .band import center, ghz, match_band, top_level
from .noise import SHOT_NOISE_NOTE, noise_figure_db, read_noise
from .post import Lines
from .report import run_folder
from .sparams import value_at
from .wrdata import DataError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BENCH = "backoff"
Q = 7
LOSSLESS_Q = 1e9
RUNS = {Q: "q7", LOSSLESS_Q: "lossless"}
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")


def chosen_length_um(path=None):
    path = ROOT / top_level()[0] if path is None else path
    found = re.search(r"^\+?.*\blen1=([\d.]+)u\b", Path(path).read_text(), re.M)
    if not found:
        raise DataError(f"{path}: no default len1 on the top-level subcircuit")
    return float(found[1])


def length_um(word):
    found = re.fullmatch(r"(\d+(?:\.\d*)?)u", word.strip())
    if not found:
        raise DataError(f"'{word}' is not a length in um (such as 1100u)")
    return float(found[1])


def worst_match_db(folder):
    """Worst differential reflection over the band, from a differential EMF of 2 V."""
    table = read_wrdata(Path(folder) / "match.txt", scale="frequency")
    reflection = table.vector("v(in_p)", is_complex=True) - table.vector("v(in_n)", is_complex=True) - 1
    return float(20 * np.log10(np.abs(reflection)).max())


def noise_db(folder):
    path = Path(folder) / "noise.txt"
    frequency, density = read_noise(path)
    return float(noise_figure_db(value_at(frequency, density, center(), where=str(path))))


def point_folder(folder, length, corner, q):
    path = run_folder(Path(folder) / RUNS[q], BENCH, corner, len1=length, q1=q)
    if not path.is_dir():
        raise DataError(f"{path}: no run of len1={length} q1={q:g} at {corner}")
    return path


def sweep(folder, lengths):
    rows = []
    for length in lengths:
        row = {"length_um": length_um(length),
               "nf_db": noise_db(point_folder(folder, length, "tt", Q)),
               "nf_lossless_db": noise_db(point_folder(folder, length, "tt", LOSSLESS_Q))}
        row |= {f"s11_{corner}_db": worst_match_db(point_folder(folder, length, corner, Q)) for corner in CORNERS}
        rows.append(row)
    return rows


def mark(rows, chosen):
    best = min(rows, key=lambda row: row["nf_lossless_db"])
    for row in rows:
        row["mark"] = "nfmin" if row is best else ""
    picked = next((row for row in rows if row["length_um"] == chosen), None)
    if picked is None:
        raise DataError(f"the chosen length {chosen:g} um is not on the sweep")
    picked["mark"] = "chosen" if picked is not best else "nfmin chosen"
    return best, picked


def failures(best, picked):
    found = []
    if picked is not best and picked["nf_db"] >= best["nf_db"]:
        found.append(f"the chosen {picked['length_um']:g} um gives {picked['nf_db']:.2f} dB, "
                     f"not less than {best['nf_db']:.2f} dB at the NFmin-matched {best['length_um']:g} um")
    if misses := [corner for corner in CORNERS if picked[f"s11_{corner}_db"] > limit("s11", "max")]:
        found.append(f"the chosen length misses S11 of {limit('s11', 'max')} dB at {', '.join(misses)}")
    return found


def write_csv(rows, path):
    fields = ["length_um", "nf_db", "nf_lossless_db", *(f"s11_{corner}_db" for corner in CORNERS), "mark"]
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.3f}" if isinstance(value, float) else value for key, value in row.items()}
                            | {"length_um": f"{row['length_um']:g}"})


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
    top.set_ylabel(f"NF at {ghz(center())} GHz (dB)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    for corner in CORNERS:
        bottom.plot(length, [row[f"s11_{corner}_db"] for row in rows], ".-", label=corner)
    bottom.axhline(limit("s11", "max"), color="k", lw=1, ls=":")
    for row, colour in ((best, "tab:red"), (picked, "tab:green")):
        bottom.axvline(row["length_um"], color=colour, lw=1)
    bottom.set_xlabel("Trans1 length (um)")
    low, high = match_band()
    bottom.set_ylabel(f"worst Sdd11, {ghz(low)}-{ghz(high)} GHz (dB)")
    bottom.legend(fontsize=8, ncol=2)
    bottom.grid(alpha=0.3)
    figure.suptitle("Aqunel back-off sweep, extracted core, C1 fixed", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def post_point(folder):
    lines = Lines()
    lines.figure("nf_db", noise_db(folder))
    lines.figure("s11_db", worst_match_db(folder))
    lines.append(SHOT_NOISE_NOTE)
    return lines


def run_sweep(folder, lengths):
    chosen = chosen_length_um()
    rows = sweep(folder, lengths)
    best, picked = mark(rows, chosen)
    write_csv(rows, folder / "backoff.csv")
    plot(rows, best, picked, folder / "backoff.png")

    lines = [f"{'um':>6} {'NF':>6} {'NF lossless':>11} " + " ".join(f"{corner:>9}" for corner in CORNERS)]
    for row in rows:
        lines.append(f"{row['length_um']:6g} {row['nf_db']:6.2f} {row['nf_lossless_db']:11.2f} "
                     + " ".join(f"{row[f's11_{corner}_db']:9.2f}" for corner in CORNERS) + f"  {row['mark']}")
    lines.append(SHOT_NOISE_NOTE)
    return lines, failures(best, picked)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aqunel.backoff")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("sweep", help="table and plot of the whole sweep")
    table.add_argument("folder", type=Path)
    table.add_argument("--lengths", required=True, type=lambda text: text.split(","),
                       help="the len1 values given to signoff sim, such as 600u,700u")
    point = commands.add_parser("point", help="figures of one run")
    point.add_argument("folder", type=Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "point":
            lines, found = post_point(args.folder), []
        else:
            lines, found = run_sweep(args.folder, args.lengths)
    except (ValueError, OSError) as error:
        print(f"aqunel.backoff {args.command}: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    for failure in found:
        print(f"aqunel.backoff: {failure}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
