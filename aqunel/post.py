"""Figures from one bench's ngspice output, printed as ``name = value`` lines.

Usage, from the project root::

    python3 -m aqunel.post lna_sp <folder>
    python3 -m aqunel.post lna_mismatch <folder>
    python3 -m aqunel.post lna_noise <folder> [--freq HZ]
    python3 -m aqunel.post lna_tone <folder> [--freq HZ] [--window SECONDS] [--levels DBM,... --segment SECONDS]
    python3 -m aqunel.post bias_step <folder> [--edge SECONDS] [--final START STOP]
    python3 -m aqunel.post bias_loop <folder>
    python3 -m aqunel.post power_up <folder>

Numbers take SPICE suffixes (24g, 100n). Every frequency left out is the band centre, 24 GHz, or
17 GHz where SIGNOFF_BAND=17 (see :mod:`aqunel.band`); the match band is the centre +-0.5 GHz. Any
other SIGNOFF_BAND fails every bench. Files and columns read, by name:

lna_sp
    ``ac_<setting>_<port>.txt`` for every setting agcN and every port in_p,
    in_n, out_p, out_n. Scale ``frequency``, complex ``v(in_p) v(in_n)
    v(out_p) v(out_n)``. agc0 is maximum gain, the highest N minimum gain.

lna_mismatch
    ``ac_agc0_<port>.txt`` as for lna_sp, maximum gain only. Prints the
    rejection under mode conversion (Sdd21 less Sdc21), Sdd21 and the output
    imbalance of a differential drive, |S31 - S32| against |S41 - S42|.

lna_noise
    ``noise.txt``: scale ``frequency``, real ``inoise_spectrum`` in V/sqrt(Hz).

lna_tone
    ``tone.txt``, scale ``time`` and the columns of TONE_COLUMNS:

    - ``v(out_p)``, ``v(out_n)``: LNA outputs
    - ``v(src_p)``, ``v(src_n)``: source EMF nodes, ahead of the 50 ohm resistors
    - ``vdd_current``: current drawn from the supply, positive
    - ``v(vdd)``: supply voltage at the pin
    - ``v(iref)``: reference current node
    - ``i_stage1``, ``i_stage2``: load inductor currents, both halves summed, in A

    Averages and the gain use the last ``--window`` seconds (1 ns by default).
    stage1_ma and stage2_ma are the first sample, the operating point at rest.

    With ``--levels -40,-30,-25 --segment 16n`` the tone steps through those
    available powers, one segment each, and every figure is read over the last
    window of its segment. The first level gives gain_db, power and headroom;
    each later level gives its gain, its stage currents and its gain drop
    against the first (``drop_30_db`` for -30 dBm). The source amplitude of
    each window must match its level within 0.1 dB.

bias_step
    ``step.txt``: scale ``time``, ``vdd_current``, positive
    supply current, and ``v(xdut.vbias)``, the bias line ahead of the base feeds. The edge time comes from ``--edge`` or else from
    ``edge.txt`` in the folder (one number in seconds). The final window
    defaults to the last 10 ns of the record.

bias_loop
    ``loop.txt``: scale ``frequency``, complex ``v(xdut.vbias)`` and
    ``v(xdut.vbias2)`` for an AC current of 1 A into the iref pin. vbias2 is the
    stage-2 line, whose leg copies the reference through vbias, so its response
    holds both loops. See :mod:`aqunel.loop`.

power_up
    ``terminals.txt``: scale ``time`` and the voltage of every net that a
    transistor of :mod:`aqunel.powerup` touches. Prints the largest of each
    quantity over the devices and writes ``peaks.csv`` with every device's
    figures. ``vdd_current`` gives the
    supply current at the end of the record, which shows the start-up.

Any failure prints a message on stderr and exits with status 1.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import figures
from .band import band_ghz, center
from .loop import closed_loop_peaking, phase_margin_bound_deg
from .powerup import peak_voltages
from .noise import SHOT_NOISE_NOTE, noise_figure_db, read_noise
from .sparams import load_settings, value_at
from .step import step_figures
from .tone import gain_db, tone_phasor, window_mean
from .wrdata import DataError, read_wrdata

TONE_COLUMNS = {
    "out_p": ("v(out_p)",),
    "out_n": ("v(out_n)",),
    "src_p": ("v(src_p)",),
    "src_n": ("v(src_n)",),
    "supply_current": ("vdd_current",),
    "supply_voltage": ("v(vdd)",),
    "iref": ("v(iref)",),
    "stage1": ("i_stage1",),
    "stage2": ("i_stage2",),
}
STEP_COLUMNS = {"current": ("vdd_current",), "vbias": ("v(xdut.vbias)",)}
LOOP_LINES = {"leg1": "v(xdut.vbias)", "leg2": "v(xdut.vbias2)"}
LEVEL_TOLERANCE_DB = 0.1

TONE_WINDOW = 1e-9
STEP_FINAL_WINDOW = 10e-9

_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """Parse '24g', '100n', '1.5e-9' and the like."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\s*", text.lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: '{text}'")
    value = float(match.group(1))
    if match.group(2):
        value *= _SUFFIXES[match.group(2)]
    return value


def dbm_list(text):
    try:
        levels = [float(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of dBm: '{text}'") from None
    if len(levels) < 2:
        raise argparse.ArgumentTypeError("give at least two levels")
    return levels


class Lines(list):
    """Output collected first, so a failure half-way prints no figures at all."""

    def figure(self, name, value):
        value = float(value)
        if not np.isfinite(value):
            raise DataError(f"{name} is {value}")
        self.append(f"{name} = {value:.6g}")

    def where(self, name, pick):
        self.append(f"{name} worst in {pick.setting} ({pick.mode}) at {pick.frequency / 1e9:.3f} GHz")


# S-parameters
def post_lna_sp(folder):
    lines = Lines()
    portsets = load_settings(folder)
    order = figures.agc_order(portsets)
    if len(order) < 2:
        raise DataError(f"{folder}: lna_sp needs at least two AGC settings, found {', '.join(order)}")
    top = portsets[order[0]]

    s11 = figures.worst_reflection_db(portsets, port=1)
    s22 = figures.worst_reflection_db(portsets, port=2)
    s22_top = figures.worst_reflection_db({order[0]: top}, port=2)
    s12 = figures.worst_transmission_db(portsets, to_port=1, from_port=2)
    k_dd = figures.min_k(portsets, modes=("dd",))
    k_cc = figures.min_k(portsets, modes=("cc",))
    delta_dd = figures.max_delta(portsets, modes=("dd",))
    delta_cc = figures.max_delta(portsets, modes=("cc",))
    k = min(k_dd, k_cc, key=lambda pick: pick.value)
    delta = max(delta_dd, delta_cc, key=lambda pick: pick.value)

    lines.figure("s21_db", figures.transmission_db(top))
    lines.figure("s11_db", s11.value)
    lines.figure("s12_db", s12.value)
    lines.figure("k_min", k.value)
    lines.figure("delta_max", delta.value)
    lines.figure("agc_range_db", figures.agc_range_db(portsets))
    lines.figure("cmrr_db", figures.rejection_db(top))

    # informative
    for setting in order:
        lines.figure(f"s21_{setting}_db", figures.transmission_db(portsets[setting]))
    lines.figure("s22_max_gain_db", s22_top.value)
    lines.figure("s22_db", s22.value)
    lines.figure("scc21_db", figures.transmission_db(top, mode="cc"))
    lines.figure("k_min_dd", k_dd.value)
    lines.figure("k_min_cc", k_cc.value)
    lines.figure("delta_max_dd", delta_dd.value)
    lines.figure("delta_max_cc", delta_cc.value)
    lines.where("s11_db", s11)
    lines.where("k_min", k)
    lines.where("delta_max", delta)
    lines.where("s22_max_gain_db", s22_top)
    lines.where("s22_db", s22)
    return lines


# mismatch
def post_lna_mismatch(folder, frequency=None):
    lines = Lines()
    frequency = center() if frequency is None else frequency
    portset = load_settings(folder, ["agc0"])["agc0"]
    se = portset.se
    where = f"{folder} (agc0)"
    out_p = value_at(se.f, se.s[:, 2, 0] - se.s[:, 2, 1], frequency, where)
    out_n = value_at(se.f, se.s[:, 3, 0] - se.s[:, 3, 1], frequency, where)
    lines.figure("cmrr_mismatch_db", figures.conversion_rejection_db(portset, frequency))
    lines.figure("gain_db", figures.transmission_db(portset, frequency=frequency))
    lines.figure("imbalance_db", 20 * np.log10(abs(out_p) / abs(out_n)))
    return lines


# noise
def post_lna_noise(folder, frequency):
    lines = Lines()
    path = Path(folder) / "noise.txt"
    grid, density = read_noise(path)
    lines.figure("nf_db", noise_figure_db(value_at(grid, density, frequency, where=str(path))))
    lines.append(SHOT_NOISE_NOTE)
    return lines


# tone
def level_name(level_dbm):
    return f"{abs(level_dbm):g}".replace(".", "p")


def available_power_dbm(source_amplitude, resistance=100.0):
    """Power available from a differential EMF of peak ``source_amplitude`` behind ``resistance``."""
    return 10 * np.log10(abs(source_amplitude) ** 2 / (8 * resistance) / 1e-3)


def post_lna_tone(folder, frequency, window, levels=None, segment=None):
    lines = Lines()
    path = Path(folder) / "tone.txt"
    table = read_wrdata(path, scale="time")
    time = table.scale
    columns = {role: table.first_of(names, is_complex=False) for role, names in TONE_COLUMNS.items()}

    if levels:
        if not segment or segment <= window:
            raise DataError("--levels needs a --segment longer than the window")
        ends = [segment * (index + 1) for index in range(len(levels))]
        if ends[-1] > time[-1] * (1 + 1e-9):
            raise DataError(f"{path}: record ends at {time[-1]:.6g} s, before the last segment at {ends[-1]:.6g} s")
    else:
        ends = [time[-1]]

    def read(stop):
        start = stop - window
        output = tone_phasor(time, columns["out_p"] - columns["out_n"], frequency, (start, stop))
        source = tone_phasor(time, columns["src_p"] - columns["src_n"], frequency, (start, stop))
        return output, source, (lambda wave: window_mean(time, wave, start, stop))

    output, source, mean = read(ends[0])
    if levels:
        _check_level(path, source, levels[0])
    current = mean(columns["supply_current"])
    if current <= 0:
        raise DataError(
            f"{path}: mean supply current is {current:.6g} A; the column must be the current "
            "drawn from the supply, positive"
        )

    reference_gain = gain_db(output, source)
    lines.figure("gain_db", reference_gain)
    lines.figure("power_mw", 1e3 * mean(columns["supply_voltage"] * columns["supply_current"]))
    lines.figure("iref_headroom_v", mean(columns["supply_voltage"] - columns["iref"]))
    # The stage currents are judged at rest, from the operating point the transient starts from.
    # A tone that drives a stage into large signal lifts its mean current, which is printed apart.
    lines.figure("stage1_ma", 1e3 * columns["stage1"][0])
    lines.figure("stage2_ma", 1e3 * columns["stage2"][0])
    lines.figure("stage1_tone_ma", 1e3 * mean(columns["stage1"]))
    lines.figure("stage2_tone_ma", 1e3 * mean(columns["stage2"]))
    lines.figure("supply_ma", 1e3 * current)
    lines.figure("vdd_pin_v", mean(columns["supply_voltage"]))
    lines.figure("output_amplitude_v", abs(output))

    for level, stop in zip(levels[1:] if levels else [], ends[1:]):
        output, source, mean = read(stop)
        _check_level(path, source, level)
        name = level_name(level)
        gain = gain_db(output, source)
        lines.figure(f"gain_{name}_db", gain)
        lines.figure(f"drop_{name}_db", reference_gain - gain)
        lines.figure(f"stage1_{name}_ma", 1e3 * mean(columns["stage1"]))
        lines.figure(f"stage2_{name}_ma", 1e3 * mean(columns["stage2"]))
    return lines


def _check_level(path, source, level):
    power = available_power_dbm(source)
    if abs(power - level) > LEVEL_TOLERANCE_DB:
        raise DataError(f"{path}: the source gives {power:.2f} dBm where the schedule says {level:g} dBm")


# bias step
def _edge_time(folder, edge):
    if edge is not None:
        return edge
    path = Path(folder) / "edge.txt"
    if not path.is_file():
        raise DataError(f"no --edge given and {path} not found")
    text = path.read_text().strip()
    try:
        return spice_number(text)
    except argparse.ArgumentTypeError:
        raise DataError(f"{path}: '{text}' is not a time") from None


def post_bias_step(folder, edge, final):
    lines = Lines()
    path = Path(folder) / "step.txt"
    table = read_wrdata(path, scale="time")
    time = table.scale
    current = table.first_of(STEP_COLUMNS["current"], is_complex=False)

    edge = _edge_time(folder, edge)
    if final is None:
        final = (time[-1] - STEP_FINAL_WINDOW, time[-1])
    result = step_figures(time, current, edge, final)
    vbias = step_figures(time, table.first_of(STEP_COLUMNS["vbias"], is_complex=False), edge, final)

    lines.figure("overshoot_pct", result.overshoot_pct)
    lines.figure("thermal_drift_pct", result.thermal_drift_pct)
    lines.figure("initial_ma", 1e3 * result.initial)
    lines.figure("final_ma", 1e3 * result.final)
    lines.figure("vbias_overshoot_pct", vbias.overshoot_pct)
    return lines


def post_bias_loop(folder):
    lines = Lines()
    path = Path(folder) / "loop.txt"
    table = read_wrdata(path, scale="frequency")
    bounds = {}
    for leg, column in LOOP_LINES.items():
        peak, where = closed_loop_peaking(table.scale, table.vector(column, is_complex=True))
        bounds[leg] = phase_margin_bound_deg(peak)
        lines.figure(f"peaking_{leg}_db", 20 * np.log10(peak))
        lines.figure(f"peak_{leg}_hz", where)
        lines.figure(f"pm_bound_{leg}_deg", bounds[leg])
    lines.figure("pm_bound_deg", min(bounds.values()))
    return lines


def post_power_up(folder):
    lines = Lines()
    rows = peak_voltages(Path(folder) / "terminals.txt")
    with open(Path(folder) / "peaks.csv", "w") as stream:
        stream.write("device,quantity,peak_v,time_s\n")
        for row in rows:
            stream.write("{},{},{:.4f},{:.4g}\n".format(*row))
    for quantity in sorted({row[1] for row in rows}):
        worst = max((row for row in rows if row[1] == quantity), key=lambda row: row[2])
        lines.figure(f"peak_{quantity}_v", worst[2])
        lines.append(f"peak_{quantity}_v at {worst[0]}, t = {worst[3] * 1e9:.0f} ns")
    # start-up: the supply current at the end of the record
    table = read_wrdata(Path(folder) / "terminals.txt", scale="time")
    final = 1e3 * table.first_of(("vdd_current",), is_complex=False)[-1]
    lines.figure("final_supply_ma", final)
    return lines


def parse_args(argv):
    parser = argparse.ArgumentParser(prog="python3 -m aqunel.post", description="Print figures of one bench.")
    benches = parser.add_subparsers(dest="bench", required=True)

    sp = benches.add_parser("lna_sp", help="S-parameters, stability and AGC range")
    sp.add_argument("folder")

    mismatch = benches.add_parser("lna_mismatch", help="rejection under mode conversion and output imbalance")
    mismatch.add_argument("folder")
    mismatch.add_argument("--freq", type=spice_number, help="default the band centre, 24g or 17g")

    noise = benches.add_parser("lna_noise", help="noise figure")
    noise.add_argument("folder")
    noise.add_argument("--freq", type=spice_number, help="default the band centre, 24g or 17g")

    tone = benches.add_parser("lna_tone", help="transient gain, power and bias currents")
    tone.add_argument("folder")
    tone.add_argument("--freq", type=spice_number, help="tone frequency, default the band centre, 24g or 17g")
    tone.add_argument("--window", type=spice_number, default=TONE_WINDOW, help="averaging window at the end, default 1n")
    tone.add_argument("--levels", type=dbm_list, help="available powers of the segments, first is the reference")
    tone.add_argument("--segment", type=spice_number, help="length of each level's segment")

    step = benches.add_parser("bias_step", help="supply current overshoot and drift")
    step.add_argument("folder")
    step.add_argument("--edge", type=spice_number, help="edge time; default read from edge.txt")
    step.add_argument(
        "--final", type=spice_number, nargs=2, metavar=("START", "STOP"), help="final window; default the last 10n"
    )

    power = benches.add_parser("power_up", help="worst terminal voltages of every transistor")
    power.add_argument("folder")

    loop = benches.add_parser("bias_loop", help="closed-loop peaking of the bias loop and its phase-margin bound")
    loop.add_argument("folder")

    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    try:
        # every bench refuses a band that no top level is drawn for, those that read no frequency too
        band_ghz()
        frequency = getattr(args, "freq", None)
        if frequency is None:
            frequency = center()
        if args.bench == "lna_sp":
            lines = post_lna_sp(args.folder)
        elif args.bench == "lna_mismatch":
            lines = post_lna_mismatch(args.folder, frequency)
        elif args.bench == "lna_noise":
            lines = post_lna_noise(args.folder, frequency)
        elif args.bench == "lna_tone":
            lines = post_lna_tone(args.folder, frequency, args.window, args.levels, args.segment)
        elif args.bench == "bias_step":
            lines = post_bias_step(args.folder, args.edge, args.final)
        elif args.bench == "power_up":
            lines = post_power_up(args.folder)
        else:
            lines = post_bias_loop(args.folder)
    except (ValueError, OSError) as error:
        print(f"aqunel.post {args.bench}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
