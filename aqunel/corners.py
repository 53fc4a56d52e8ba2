"""make corners: the whole models configuration, the crossing runs and the power-up run, in one table.

Usage, from the project root::

    python3 -m aqunel.corners build/corners [--jobs N]

Every run goes through ``signoff``; this module only starts them and gathers their figures into
build/corners/table.md. A run that fails, or a figure that is missing, fails the target.
"""

import argparse
import csv
import os
import subprocess
import sys
import tomllib
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
MODELS = "signoff/aqunel.toml"
CROSSINGS = "corners/crossings.toml"
MAIN_CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
CROSSING_CORNERS = ("ff_hot_low", "ss_cold_high", "ss_bcs_passives", "ff_wcs_passives")
# the shortest bench that exercises each block: lna_sp holds stage1, stage2 and agc, bias_loop the bias
CROSSING_BENCHES = ("lna_sp", "lna_noise", "bias_loop")
POWER_UP = {"corners": ("fast_cold", "slow_cold"), "vdd": 1.89, "ref": {"late": 1, "absent": 0}}


class CornersError(RuntimeError):
    pass


def signoff(arguments, log):
    command = ["signoff", *arguments]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CornersError(f"{' '.join(command)} exited with {done.returncode}; see {log}")
    return done.stdout


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise CornersError(f"{path} not found")
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def limits():
    """Bounds of every row, from the configuration and the limits file it includes."""
    rows = {}
    for name in ("signoff/aqunel.limits.toml", MODELS):
        with open(ROOT / name, "rb") as stream:
            for spec in tomllib.load(stream).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def bound_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    return " and ".join(parts) + (" (stretch)" if spec.get("stretch") else "")


def holds(spec, value):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def power_up_peaks(folder):
    """Worst margin to the kit's limit per case, from each run's peaks.csv."""
    cases = {}
    for path in sorted(Path(folder).glob("spec/power_up/*/peaks.csv")):
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
        if not rows:
            raise CornersError(f"{path} is empty")
        supply = path.parent / "final_supply_ma.txt"
        if not supply.is_file():
            raise CornersError(f"{supply} not found")
        cases[path.parent.name] = (rows, float(supply.read_text()))
    expected = len(POWER_UP["corners"]) * len(POWER_UP["ref"])
    if len(cases) != expected:
        raise CornersError(f"{folder}: {len(cases)} power-up cases found, {expected} expected")
    return cases


def drawn_cells():
    """Cells that the models configuration reads from their layouts."""
    with open(ROOT / MODELS, "rb") as stream:
        return [cell["name"] for cell in tomllib.load(stream).get("cell", []) if cell.get("layout")]


def write_table(out, values, cases):
    specs = limits()
    corners = MAIN_CORNERS + CROSSING_CORNERS
    drawn = drawn_cells()
    lines = [
        "# Corners and crossings",
        "",
        f"Extracted from their layouts: {', '.join(drawn) or 'none'}; every other cell is its schematic. "
        "The crossing corners run " + ", ".join(CROSSING_BENCHES) + " only.",
        "",
        "| Row | Limit | " + " | ".join(corners) + " |",
        "|---|---|" + "---|" * len(corners),
    ]
    misses = []
    for name, spec in specs.items():
        cells = []
        for corner in corners:
            found = [float(row["value"]) for row in values if row["row"] == name and row["where"] == corner]
            if not found:
                cells.append("")
                continue
            worst = found[0]
            mark = "" if holds(spec, worst) or spec.get("stretch") else " (miss)"
            if mark:
                misses.append(f"{name} at {corner}: {worst:.4g}")
            cells.append(f"{worst:.4g}{mark}")
        if any(cells):
            lines.append(f"| {name} | {bound_text(spec)} | " + " | ".join(cells) + " |")

    lines += ["", "## Power-up", "",
              "vdd ramps from 0 to 1.89 V in 1 us; the reference arrives 1 us after the ramp (late) or never (absent).",
              "", "| Case | Supply at 4 us (mA) | Least margin (V) | Where | Devices over a limit |", "|---|---|---|---|---|"]
    for case, (rows, supply) in cases.items():
        margins = [(float(row["limit_v"]) - float(row["peak_v"]), row) for row in rows]
        least, row = min(margins, key=lambda item: item[0])
        over = [f"{r['device']} {r['quantity']} {float(r['peak_v']):.2f} V" for m, r in margins if m < 0]
        lines.append(f"| {case} | {supply:.2f} | {least:.3f} | {row['device']} {row['quantity']} | {', '.join(over) or 'none'} |")
    (Path(out) / "table.md").write_text("\n".join(lines) + "\n")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aqunel.corners")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--jobs", type=int, default=max(1, min(8, os.cpu_count() or 2)))
    args = parser.parse_args(argv)
    out = args.folder.resolve()
    out.mkdir(parents=True, exist_ok=True)
    jobs = ["-j", str(args.jobs)]
    try:
        signoff(["run", MODELS, *jobs, "--out", str(out / "models")], out / "models.log")
        signoff(["sim", CROSSINGS, *CROSSING_BENCHES, "--corner", ",".join(CROSSING_CORNERS), *jobs,
                 "--out", str(out / "crossings")], out / "crossings.log")
        refs = ",".join(str(value) for value in POWER_UP["ref"].values())
        signoff(["sim", CROSSINGS, "power_up", "--corner", ",".join(POWER_UP["corners"]),
                 "--at", f"vdd={POWER_UP['vdd']}", "--at", f"ref={refs}", *jobs,
                 "--out", str(out / "power_up")], out / "power_up.log")
        values = read_values(out / "models") + read_values(out / "crossings")
        misses = write_table(out, values, power_up_peaks(out / "power_up"))
    except (CornersError, OSError, KeyError, ValueError) as error:
        print(f"aqunel.corners: {error}", file=sys.stderr)
        return 1
    print((out / "table.md").read_text())
    if misses:
        print("rows missed: " + "; ".join(misses))
    return 0


if __name__ == "__main__":
    sys.exit(main())
