"""Datasheet plots of the extracted core, drawn from the signoff sim runs of lna_sp and lna_noise_band.

Usage, from the project root after `signoff sim corners/datasheet.toml lna_sp lna_noise_band --out FOLDER`::

    python3 -m aqunel.datasheet FOLDER --out doc/
    python3 -m aqunel.datasheet RUN --noise-band      (the post of lna_noise_band, one run folder)

Every corner of CORNERS must have both runs, and each run must read the drawn cells extracted.
A missing corner, file or cell, or a garbled file, fails with a message and writes no plot.

Every figure, label and the noise sweep (the centre +-4 GHz) follow the band of SIGNOFF_BAND
(:mod:`aqunel.band`), 24 GHz when unset, so plots of a 17 GHz run need SIGNOFF_BAND=17 here too.
"""

import argparse
import io
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import figures
from .band import band_ghz, center, ghz, match_band
from .config import MODELS, ROOT, drawn_cells, limit, project_limit
from .noise import SHOT_NOISE_NOTE, noise_figure_db, read_noise
from .sparams import band_mask, db, load_settings, rollett, value_at
from .typ import check_log
from .wrdata import DataError

# the configuration and make command of each band, for the captions
CONFIGS = {24: ("corners/datasheet.toml", "make datasheet"), 17: ("corners/datasheet17.toml", "make datasheet BAND=17")}
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
SP_BENCH = "lna_sp"
NOISE_BENCH = "lna_noise_band"
# the noise sweep of lna_noise_band reaches 4 GHz either side of the band centre
NOISE_SPAN = 4e9
COLOURS = {"tt": "tab:blue", "slow_hot": "tab:red", "slow_cold": "tab:purple", "fast_cold": "tab:green"}
MODE_STYLES = {"dd": "-", "cc": "--"}
PLOT_SIZE = (6, 4)
PLOT_DPI = 90


@dataclass(frozen=True)
class Corner:
    name: str
    portsets: dict
    settings: list
    noise_frequency: np.ndarray
    nf_db: np.ndarray


# reading

def run_folder(root, bench, corner):
    folder = Path(root) / "spec" / bench / corner
    if not folder.is_dir():
        raise DataError(f"{folder}: no {bench} run at corner {corner}")
    return folder


def check_extracted(folder, drawn):
    """Refuse a run whose netlist reads a drawn cell as its schematic."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise DataError(f"{path}: not found, so the run's netlist is unknown")
    extracted = set(re.findall(r"^\*\s*(\S+), extracted\b", path.read_text(), re.M))
    missing = [cell for cell in drawn if cell not in extracted]
    if missing:
        raise DataError(f"{path}: {', '.join(missing)} not extracted; the datasheet shows the extracted core")


def common_grid(portsets, where):
    """The frequency grid that every setting shares, every mode too."""
    grid = None
    for setting, portset in portsets.items():
        for network in (portset.dd, portset.cc):
            if grid is None:
                grid = network.f
            elif network.f.shape != grid.shape or not np.allclose(network.f, grid, rtol=1e-9, atol=0):
                raise DataError(f"{where}: setting {setting} has another frequency grid")
    return grid


def read_noise_band(folder):
    path = Path(folder) / "noise.txt"
    frequency, density = read_noise(path)
    band_mask(frequency, *noise_band(), where=str(path))
    return frequency, noise_figure_db(density)


def load_corner(root, corner, drawn):
    sp_folder = run_folder(root, SP_BENCH, corner)
    noise_folder = run_folder(root, NOISE_BENCH, corner)
    for folder in (sp_folder, noise_folder):
        check_log(folder)
        check_extracted(folder, drawn)

    portsets = load_settings(sp_folder)
    settings = figures.agc_order(portsets)
    if len(settings) < 2:
        raise DataError(f"{sp_folder}: {len(settings)} AGC setting found, at least two expected")
    common_grid(portsets, str(sp_folder))

    frequency, nf = read_noise_band(noise_folder)
    return Corner(corner, portsets, settings, frequency, nf)


def load_corners(root, corners=CORNERS, drawn=None):
    """Every corner's runs, in the order given; all corners must hold the same AGC settings."""
    drawn = drawn_cells() if drawn is None else drawn
    if not drawn:
        raise DataError(f"{MODELS} reads no cell from its layout")
    loaded = [load_corner(root, corner, drawn) for corner in corners]
    first = loaded[0]
    for corner in loaded[1:]:
        if corner.settings != first.settings:
            raise DataError(
                f"corner {corner.name} has settings {', '.join(corner.settings)}, "
                f"corner {first.name} has {', '.join(first.settings)}"
            )
    return loaded


# figures

def noise_band():
    """The span of the noise sweep: 20 to 28 GHz, or 13 to 21 GHz."""
    middle = center()
    return (middle - NOISE_SPAN, middle + NOISE_SPAN)


def nf_at(corner, frequency=None):
    frequency = center() if frequency is None else frequency
    return float(value_at(corner.noise_frequency, corner.nf_db, frequency, where=f"{corner.name} NF"))


def worst_nf(frequency, nf, band=None, where="NF"):
    """Largest NF in the band (default the match band) and the frequency where it occurs."""
    band = match_band() if band is None else band
    mask = band_mask(frequency, *band, where=where)
    index = int(np.argmax(nf[mask]))
    return float(nf[mask][index]), float(frequency[mask][index])


def stability_envelope(portsets, mode):
    """Least K and greatest |delta| over the AGC settings at each frequency of one mode."""
    grid = common_grid(portsets, f"{mode} stability")
    k, delta = zip(*(rollett(getattr(portset, mode)) for portset in portsets.values()))
    least_k = np.min(k, axis=0)
    greatest_delta = np.max(delta, axis=0)
    if np.isnan(least_k).any() or np.isnan(greatest_delta).any():
        raise DataError(f"{mode} stability: NaN in K or |delta|")
    return grid, least_k, greatest_delta


def common_mode_peak(portset, low, high):
    """Largest Scc21 in dB between low and high, and its frequency in GHz."""
    network = portset.cc
    mask = band_mask(network.f, low, high, where=f"{network.name} Scc21")
    gain = db(network.s[mask, 1, 0])
    index = int(np.argmax(gain))
    return float(gain[index]), float(network.f[mask][index] / 1e9)


def sheet_figures(corner):
    """The figures that repeat a row of the specification, by row name."""
    top = corner.portsets[corner.settings[0]]
    low, high = match_band()
    nf_worst, _ = worst_nf(corner.noise_frequency, corner.nf_db, where=f"{corner.name} NF")
    return {
        "s21": figures.transmission_db(top),
        "nf": nf_at(corner),
        "nf_band": nf_worst,
        "s11": figures.worst_reflection_db(corner.portsets).value,
        "scc11": figures.worst_reflection_db(corner.portsets, mode="cc").value,
        "cm_peak_below": common_mode_peak(top, 1e9, low),
        "cm_peak_above": common_mode_peak(top, high, 60e9),
        "stability_k": figures.min_k(corner.portsets).value,
        "stability_delta": figures.max_delta(corner.portsets).value,
    }


# {centre} and {band} name the band centre and the match band of the run
SHEET_ROWS = {
    "s21": ("Sdd21 at {centre} GHz, maximum gain (dB)", "{:.2f}"),
    "nf": ("NF at {centre} GHz (dB)", "{:.2f}"),
    "nf_band": ("Worst NF, {band} GHz (dB)", "{:.2f}"),
    "s11": ("Worst Sdd11, {band} GHz, every AGC setting (dB)", "{:.2f}"),
    "scc11": ("Worst Scc11, {band} GHz, every AGC setting (dB)", "{:.2f}"),
    "cm_peak_below": ("Common-mode gain peak below the band, Scc21 at maximum gain", "{:.1f} dB at {:.2f} GHz"),
    "cm_peak_above": ("Common-mode gain peak above the band, Scc21 at maximum gain", "{:.1f} dB at {:.2f} GHz"),
    "stability_k": ("Least K, 1 to 60 GHz, dd and cc", "{:.2f}"),
    "stability_delta": ("Greatest \\|Δ\\|, 1 to 60 GHz, dd and cc", "{:.4f}"),
}


def sheet_table(corners):
    values = {corner.name: sheet_figures(corner) for corner in corners}
    lines = [
        "| Row | Figure | " + " | ".join(values) + " |",
        "|---|---|" + "---|" * len(values),
    ]
    low, high = match_band()
    names = {"centre": ghz(center()), "band": f"{ghz(low)} to {ghz(high)}"}
    for row, (label, style) in SHEET_ROWS.items():
        label = label.format(**names)
        cells = [style.format(*value) if isinstance(value, tuple) else style.format(value)
                 for value in (values[name][row] for name in values)]
        lines.append(f"| {row} | {label} | " + " | ".join(cells) + " |")
    return lines


# plots

def library_cells():
    with open(ROOT / MODELS, "rb") as stream:
        return tomllib.load(stream).get("library", {}).get("cells", [])


def caption(bench, corners):
    drawn = drawn_cells()
    schematic = [cell for cell in library_cells() if cell not in drawn]
    cells = f"extracted core ({', '.join(drawn)})"
    if schematic:
        cells += f" with {', '.join(schematic)} as schematic"
    config, command = CONFIGS[band_ghz()]
    return (f"{command}: signoff sim {config} {bench}, {cells},\n"
            f"corners {', '.join(corner.name for corner in corners)}")


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def new_figure(rows=1):
    size = PLOT_SIZE if rows < 3 else (PLOT_SIZE[0], PLOT_SIZE[1] * 1.4)
    figure, axes = pyplot().subplots(rows, 1, figsize=size, sharex=True, squeeze=False)
    return figure, list(axes[:, 0])


def finish(figure, axes, title, note, bottom=0.07):
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, note, fontsize=6.5, color="0.3", va="bottom")
    figure.tight_layout(rect=(0, bottom, 1, 1))


def plot_sparams(corners):
    figure, axes = new_figure(3)
    gain_axis, rejection_axis, match_axis = axes
    for corner in corners:
        top = corner.portsets[corner.settings[0]]
        dd, cc = top.dd, top.cc
        frequency = dd.f / 1e9
        colour = COLOURS[corner.name]
        gain_axis.plot(frequency, db(dd.s[:, 1, 0]), color=colour, lw=1.2, label=corner.name)
        gain_axis.plot(frequency, db(cc.s[:, 1, 0]), color=colour, lw=1.0, ls=":")
        rejection_axis.plot(frequency, db(dd.s[:, 1, 0]) - db(cc.s[:, 1, 0]), color=colour, lw=1.2)
        match_axis.plot(frequency, db(dd.s[:, 0, 0]), color=colour, lw=1.2)
        match_axis.plot(frequency, db(dd.s[:, 1, 1]), color=colour, lw=1.0, ls="--")
        match_axis.plot(frequency, db(cc.s[:, 0, 0]), color=colour, lw=0.8, ls=":")

    low, high = match_band()
    for axis in axes:
        axis.axvspan(low / 1e9, high / 1e9, color="0.88", zorder=0)
    gain_axis.plot([center() / 1e9], [limit("s21", "min")], "kv", ms=5, label="specification")
    gain_axis.plot([], [], "k:", lw=1.0, label="Scc21")
    rejection_axis.plot([center() / 1e9], [project_limit("cmrr", "min")], "k^", ms=5, label="project row")
    match_axis.hlines(limit("s11", "max"), low / 1e9, high / 1e9, colors="k", lw=3, label="Sdd11 specification")
    match_axis.plot([], [], "k-", lw=1.2, label="Sdd11")
    match_axis.plot([], [], "k--", lw=1.0, label="Sdd22")
    match_axis.plot([], [], "k:", lw=0.8, label="Scc11")
    gain_axis.set_ylabel("Sdd21, Scc21 (dB)", fontsize=9)
    gain_axis.set_ylim(-40, 35)
    rejection_axis.set_ylabel("Sdd21 - Scc21 (dB)", fontsize=9)
    rejection_axis.set_ylim(-10, 60)
    match_axis.set_ylabel("Sdd11, Sdd22, Scc11 (dB)", fontsize=9)
    match_axis.set_xlabel("Frequency (GHz)", fontsize=9)
    match_axis.set_xlim(0, 60)
    gain_axis.legend(fontsize=7, ncol=3, loc="lower right")
    rejection_axis.legend(fontsize=7, loc="upper right")
    match_axis.legend(fontsize=7, ncol=3, loc="lower right")
    finish(figure, axes, "Aqunel mixed-mode S-parameters at maximum gain (agc0)", caption(SP_BENCH, corners))
    return figure


def plot_nf_band(corners):
    figure, axes = new_figure()
    axis = axes[0]
    for corner in corners:
        axis.plot(corner.noise_frequency / 1e9, corner.nf_db, ".-", color=COLOURS[corner.name], lw=1.2, ms=3,
                  label=corner.name)
    low, high = match_band()
    axis.axvspan(low / 1e9, high / 1e9, color="0.9", zorder=0, label=f"{ghz(low)} to {ghz(high)} GHz")
    axis.plot([center() / 1e9], [limit("nf", "max")], "k^", ms=5, label=f"specification, {ghz(center())} GHz")
    axis.set_xlabel("Frequency (GHz)", fontsize=9)
    axis.set_ylabel("Differential NF (dB)", fontsize=9)
    low, high = noise_band()
    axis.set_xlim(low / 1e9, high / 1e9)
    axis.legend(fontsize=7, ncol=3)
    note = caption(NOISE_BENCH, corners) + ", maximum gain\n" + SHOT_NOISE_NOTE.removeprefix("note: ")
    finish(figure, axes, "Aqunel noise figure, 100 Ω differential source", note, bottom=0.1)
    return figure


def plot_agc_steps(corners):
    import matplotlib

    figure, axes = new_figure()
    axis = axes[0]
    settings = corners[0].settings
    palette = matplotlib.colormaps["viridis"].resampled(len(settings) + 1)
    for corner in corners:
        typical = corner.name == "tt"
        for index, setting in enumerate(settings):
            dd = corner.portsets[setting].dd
            axis.plot(dd.f / 1e9, db(dd.s[:, 1, 0]), color=palette(index), lw=1.5 if typical else 0.7,
                      alpha=1.0 if typical else 0.45, label=setting if typical else None, zorder=3 if typical else 2)
    others = [corner.name for corner in corners if corner.name != "tt"]
    if others:
        axis.plot([], [], color="0.5", lw=0.7, alpha=0.6, label="faint: " + ", ".join(others))
    axis.axvline(center() / 1e9, color="k", lw=0.6, ls=":")
    axis.set_xlabel("Frequency (GHz)", fontsize=9)
    axis.set_ylabel("Sdd21 (dB)", fontsize=9)
    axis.set_xlim(0, 60)
    axis.legend(fontsize=7, loc="lower right")
    finish(figure, axes, "Aqunel gain at each AGC setting (agc0 maximum gain, tt solid)", caption(SP_BENCH, corners))
    return figure


def plot_stability(corners):
    figure, axes = new_figure(2)
    k_axis, delta_axis = axes
    for corner in corners:
        for mode, style in MODE_STYLES.items():
            frequency, k, delta = stability_envelope(corner.portsets, mode)
            colour = COLOURS[corner.name]
            label = corner.name if mode == "dd" else None
            k_axis.plot(frequency / 1e9, k, color=colour, ls=style, lw=1.0, label=label)
            delta_axis.plot(frequency / 1e9, delta, color=colour, ls=style, lw=1.0)
    k_axis.axhline(limit("stability_k", "min"), color="k", lw=0.8, ls=":")
    delta_axis.axhline(limit("stability_delta", "max"), color="k", lw=0.8, ls=":")
    for mode, style in MODE_STYLES.items():
        delta_axis.plot([], [], color="k", ls=style, lw=1.0, label=mode)
    # K runs to 1e9 at 1 GHz, so the axis is cut to show the region near its minimum
    k_axis.set_yscale("log")
    k_axis.set_ylim(0.5, 1e5)
    k_axis.set_ylabel("Least K", fontsize=9)
    delta_axis.set_ylabel("Greatest |Δ|", fontsize=9)
    delta_axis.set_xlabel("Frequency (GHz)", fontsize=9)
    delta_axis.set_xlim(0, 60)
    k_axis.legend(fontsize=7, ncol=4, loc="upper right")
    delta_axis.legend(fontsize=7, ncol=2, loc="lower right")
    finish(figure, axes, "Aqunel stability, worst over the AGC settings at each frequency", caption(SP_BENCH, corners))
    return figure


PLOTS = {
    "sparams": plot_sparams,
    "nf_band": plot_nf_band,
    "agc_steps": plot_agc_steps,
    "stability": plot_stability,
}


def write_plots(corners, out):
    # Every plot is drawn before any file is written, so a failure leaves the old set whole.
    images = {}
    for name, draw in PLOTS.items():
        figure = draw(corners)
        buffer = io.BytesIO()
        figure.savefig(buffer, format="png", dpi=PLOT_DPI,
                       metadata={"Software": "python3 -m aqunel.datasheet (make datasheet)",
                                 "Description": "Generated file, redrawn by make datasheet"})
        images[name] = buffer.getvalue()
        pyplot().close(figure)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, data in images.items():
        path = out / f"{name}.png"
        path.write_bytes(data)
        paths.append(path)
    return paths


# the post of lna_noise_band

def noise_band_lines(folder):
    frequency, nf = read_noise_band(folder)
    where = str(Path(folder) / "noise.txt")
    worst, at = worst_nf(frequency, nf, where=where)
    return [
        f"nf_db = {float(value_at(frequency, nf, center(), where=where)):.6g}",
        f"nf_band_worst_db = {worst:.6g}",
        f"nf_band_worst_ghz = {at / 1e9:.6g}",
        SHOT_NOISE_NOTE,
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aqunel.datasheet")
    parser.add_argument("folder", type=Path, help="signoff sim output folder, or one run with --noise-band")
    parser.add_argument("--out", type=Path, help="folder for the PNGs")
    parser.add_argument("--noise-band", action="store_true", help="print the figures of one lna_noise_band run")
    args = parser.parse_args(argv)
    if not args.noise_band and args.out is None:
        parser.error("--out is needed to draw the plots")

    try:
        if args.noise_band:
            lines = noise_band_lines(args.folder)
        else:
            corners = load_corners(args.folder)
            lines = sheet_table(corners)
            paths = write_plots(corners, args.out)
            lines += ["", "wrote " + ", ".join(str(path) for path in paths)]
    except (ValueError, OSError, KeyError) as error:
        print(f"aqunel.datasheet: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
