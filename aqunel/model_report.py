"""make model: the model bench and the two-tone bench at every corner, gathered in build/model/.

Usage, from the project root after the two signoff sim runs of the Makefile::

    python3 -m aqunel.model_report build/model [--png PATH]

Reads sim/spec/model/CORNER/model.json and two_tone/spec/two_tone/CORNER/intermod.csv, writes
summary.md with the per-stage figures, the cascade and the comparison with the transistors, and
a plot of output power and third-order products against input power. A missing corner fails.

The band is that of SIGNOFF_BAND (:mod:`aqunel.band`), 24 GHz when unset; a model.json that the
model bench read at another frequency fails, so a 17 GHz run needs SIGNOFF_BAND=17 here too.
"""

import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

from . import model
from .band import band_ghz, center, ghz
from .intermod import band_tones
from .wrdata import DataError

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
STAGE_ROWS = [
    ("stage1_gain_db", "Stage-1 voltage gain to the stage-2 pins (dB)"),
    ("stage1_ac_gain_db", "Same, from AC (dB)"),
    ("stage1_available_gain_db", "Stage-1 available gain (dB)"),
    ("stage1_nf_db", "Stage-1 NF from 100 Ω (dB)"),
    ("stage1_iip3_dbm", "Stage-1 IIP3 (dBm)"),
    ("stage2_gain_db", "Stage-2 voltage gain into 100 Ω (dB)"),
    ("stage2_ac_gain_db", "Same, from AC (dB)"),
    ("stage2_nf_db", "Stage-2 NF from the stage-1 output impedance (dB)"),
    ("stage2_iip3_v", "Stage-2 input intercept, differential peak (V)"),
    ("zout1_real_ohm", "Stage-1 output impedance, real (Ω)"),
    ("zout1_imag_ohm", "Stage-1 output impedance, imaginary (Ω)"),
]
CASCADE_ROWS = [
    ("s21_db", "Sdd21, model (dB)"),
    ("s21_transistor_db", "Sdd21, transistors, AC (dB)"),
    ("s21_error_db", "Model against transistors (dB)"),
    ("nf_db", "NF, Friis (dB)"),
    ("nf_transistor_db", "NF, transistors, .noise (dB)"),
    ("iip3_dbm", "IIP3, model (dBm)"),
    ("iip3_transistor_dbm", "IIP3, cubic fit of the whole LNA (dBm)"),
]


def read_model(folder, corner):
    path = Path(folder) / "sim" / "spec" / "model" / corner / "model.json"
    if not path.is_file():
        raise DataError(f"{path} not found")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: {error}") from None
    frequency = result.get("frequency_hz")
    if frequency != center():
        read = "no frequency" if frequency is None else f"{ghz(frequency)} GHz"
        raise DataError(f"{path}: the model bench read {read}, where the band is {ghz(center())} GHz (SIGNOFF_BAND)")
    return result


def read_intermod(folder, corner):
    path = Path(folder) / "two_tone" / "spec" / "two_tone" / corner / "intermod.csv"
    if not path.is_file():
        raise DataError(f"{path} not found")
    with open(path, newline="") as stream:
        rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(stream)]
    if not rows:
        raise DataError(f"{path} holds no steps")
    return rows


def stages(result):
    pair = []
    for name in ("stage1", "stage2"):
        entry = result["stages"][name]
        pair.append(model.Stage(complex(*entry["gain"]), complex(*entry["cubic"]), entry["noise_factor"]))
    return pair


def table(results, rows):
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for key, label in rows:
        lines.append(f"| {label} | " + " | ".join(f"{results[corner]['figures'][key]:.3g}" for corner in CORNERS) + " |")
    return lines


def summary(results, intermod):
    low, high = band_tones()
    lines = [f"# Friis model of Aqunel at {ghz(center())} GHz", "",
             "Made by make model from the model bench of signoff/aqunel.toml, with all four cells extracted from "
             "their layouts, and the two-tone bench of corners/model.toml at every corner.", "",
             "## Stages", "", *table(results, STAGE_ROWS), "", "## Cascade", "", *table(results, CASCADE_ROWS), "",
             f"## Two tones at {ghz(low)} and {ghz(high)} GHz, transistors", "",
             "| Corner | Power per tone (dBm) | Output per tone (dBm) | Third-order product (dBm) | IIP3 (dBm) |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        for row in intermod[corner]:
            lines.append(f"| {corner} | {row['input_dbm']:g} | {row['output_dbm']:.2f} | {row['im3_dbm']:.2f} | {row['iip3_dbm']:.2f} |")
    return "\n".join(lines) + "\n"


def single_tone_points(result):
    emf = np.array([complex(*pair) for pair in result["sweep"]["emf"]])
    out = np.array([complex(*pair) for pair in result["sweep"]["out"]])
    return (10 * np.log10(np.abs(emf) ** 2 / (8 * model.SOURCE_RESISTANCE) / 1e-3),
            10 * np.log10(np.abs(out) ** 2 / (2 * model.SOURCE_RESISTANCE) / 1e-3))


def plot(results, intermod, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4.2))
    levels = np.linspace(-60, -5, 111)
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        first, second = stages(results[corner])
        fundamental, third = model.output_powers_dbm(first, second, levels)
        # the describing function holds only over the fitted steps, so past them the gain line runs on
        fitted = levels <= max(results[corner]["levels_dbm"])
        axes.plot(levels[fitted], fundamental[fitted], color=colour, lw=1.2, label=f"{corner}")
        axes.plot(levels, levels + model.s21_db(first, second), color=colour, lw=0.6, ls=":")
        axes.plot(levels, third, color=colour, lw=1.2, ls="--")
        axes.plot(*single_tone_points(results[corner]), "o", color=colour, ms=4, mfc="none")
        rows = intermod[corner]
        axes.plot([row["input_dbm"] for row in rows], [row["im3_dbm"] for row in rows], "^", color=colour, ms=4)
    axes.plot([], [], "k-", lw=1.2, label="model, fundamental")
    axes.plot([], [], "k:", lw=0.6, label="model, small-signal gain")
    axes.plot([], [], "k--", lw=1.2, label="model, third order")
    axes.plot([], [], "ko", ms=4, mfc="none", label="transistors, one tone")
    axes.plot([], [], "k^", ms=4, label="transistors, two tones")
    axes.set_xlim(levels[0], levels[-1])
    axes.set_ylim(-120, 20)
    axes.set_xlabel("Input power per tone, available (dBm)")
    axes.set_ylabel("Output power per tone (dBm)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    figure.suptitle(f"Aqunel at {ghz(center())} GHz: Friis model and extracted core (make model)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": "aqunel.model_report, generated by make model"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aqunel.model_report")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--png", type=Path, help="default FOLDER/im3.png")
    args = parser.parse_args(argv)
    try:
        band_ghz()
        results = {corner: read_model(args.folder, corner) for corner in CORNERS}
        intermod = {corner: read_intermod(args.folder, corner) for corner in CORNERS}
        text = summary(results, intermod)
    except (DataError, KeyError, ValueError, OSError) as error:
        print(f"aqunel.model_report: error: {error}", file=sys.stderr)
        return 1
    (args.folder / "summary.md").write_text(text)
    plot(results, intermod, args.png or args.folder / "im3.png")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
