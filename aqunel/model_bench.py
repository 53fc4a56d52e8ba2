"""The model bench: block sweeps at one corner, the Friis cascade, and the whole LNA beside it.

Run by signoff as a command bench, from the project root::

    python3 -m aqunel.model_bench $SIGNOFF_DIR

signoff sets SIGNOFF_HEADER (models, temperature, vdd) and SIGNOFF_NETLIST (the cells as
signoff reads them, extracted where drawn). Every deck of benches/model/ runs in that folder,
one after the other. The LNA is cut at the stage-2 input pins, with Trans2 on the stage-1 side.
The figures go to stdout as name = value and, with the sweeps, to model.json.

Each deck includes the passives and both top levels from $ROOT/spice/ and picks its instances
with the band parameter. The band comes from SIGNOFF_BAND (:mod:`aqunel.band`): it is appended to
every deck as its last ``.param band``, after the deck's default of 24 and after any copy in the
header, and every deck is read at that band's centre.
"""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model
from .band import band_ghz, center
from .noise import read_noise
from .sparams import value_at
from .tone import tone_phasor
from .wrdata import DataError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
LEVELS_DBM = (-50.0, -43.75, -37.5, -31.25, -25.0)
SEGMENT = 6e-9
WINDOW = 2e-9
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"cannot open|^undefined parameter|unable to open", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise SimulationError(f"{name} is not set to a file; run this bench through signoff")
    return Path(value)


def deck_text(name, params=None):
    """The deck of benches/model/ with the corner's header and the cells in front, $ROOT resolved.

    The band of the run and ``params`` go after the deck's own .params.
    """
    title, _, body = (DECKS / f"{name}.sp").read_text().partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    end = re.search(r"^\.end\s*\Z", body, re.M | re.I)
    if not end:
        raise SimulationError(f"{name}.sp: no .end on the last line")
    includes = [environment_path("SIGNOFF_HEADER"), environment_path("SIGNOFF_NETLIST")]
    # the last .param wins, so the run's values go after the deck's defaults
    extra = "".join(f".param {key}={value:.9g}\n" for key, value in ({"band": band_ghz()} | (params or {})).items())
    return "\n".join([title, *(f".include {path}" for path in includes)]) + "\n" + body[:end.start()] + extra + body[end.start():]


def simulate(folder, name, params=None):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(deck_text(name, params))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0 or (found := ERRORS.search(log)):
        reason = found[0].strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {reason}")


def differential(table, positive, negative):
    return table.vector(positive) - table.vector(negative)


def single_point(path, positive, negative, frequency=None):
    table = read_wrdata(path, scale="frequency")
    value = differential(table, positive, negative)
    return complex(value_at(table.scale, value, center() if frequency is None else frequency, where=str(path)))


def noise_density(path, frequency=None):
    grid, density = read_noise(path)
    return float(value_at(grid, density, center() if frequency is None else frequency, where=str(path)))


def zsource_text(impedance, frequency=None):
    """One side of the stage-1 output impedance as a parallel R and C, or R and L, at the band centre."""
    admittance = 1 / impedance
    if admittance.real <= 0:
        raise DataError(f"stage-1 output impedance {impedance:.4g} ohm has no positive real part")
    omega = 2 * np.pi * (center() if frequency is None else frequency)
    lines = [".subckt zsource a b", f"rpar a b {1 / admittance.real:.9g} noisy=0"]
    if admittance.imag >= 0:
        lines.append(f"cpar a b {admittance.imag / omega:.9g}")
    else:
        lines.append(f"lpar a b {-1 / (admittance.imag * omega):.9g}")
    return "\n".join(lines + [".ends zsource"]) + "\n"


def step_phasors(path, pairs, levels, segment=SEGMENT, window=WINDOW, frequency=None):
    """Phasor of each differential pair in the last window of every step."""
    frequency = center() if frequency is None else frequency
    table = read_wrdata(path, scale="time")
    time = table.scale
    ends = [segment * (index + 1) for index in range(len(levels))]
    if time[-1] < ends[-1] * (1 - 1e-9):
        raise DataError(f"{path}: record ends at {time[-1]:.6g} s, before the last step at {ends[-1]:.6g} s")
    return {name: np.array([tone_phasor(time, differential(table, *nodes), frequency, (stop - window, stop))
                            for stop in ends]) for name, nodes in pairs.items()}


def emf_per_side(level_dbm):
    """Peak EMF of each side for a power available from 100 ohm differential."""
    return np.sqrt(8 * model.SOURCE_RESISTANCE * 1e-3 * 10 ** (level_dbm / 10)) / 2


def level_params(amplitudes, segment):
    return {"seg": segment} | {f"amp{index + 1}": value for index, value in enumerate(amplitudes)}


def stage_fit(inputs, outputs, factor):
    c1, c3 = model.fit_cubic(inputs, outputs)
    return model.Stage(c1, c3, factor), model.fit_residual_db(inputs, outputs, c1, c3)


def run(folder, segment=SEGMENT, window=WINDOW):
    folder = Path(folder)
    frequency = center()
    result = {"band_ghz": band_ghz(), "frequency_hz": frequency, "levels_dbm": list(LEVELS_DBM)}

    # stage 1 open at the stage-2 pins: output impedance, open gain, noise
    simulate(folder, "front_small")
    open_gain = single_point(folder / "front_open.txt", "v(in2_p)", "v(in2_n)", frequency)
    zout = single_point(folder / "front_zout.txt", "v(in2_p)", "v(in2_n)", frequency)
    first_factor = model.noise_factor(noise_density(folder / "front_noise.txt", frequency), model.SOURCE_RESISTANCE)
    first_available = model.available_gain(open_gain, zout.real)

    # the whole LNA, small signal
    simulate(folder, "lna_small")
    sdd21 = 2 * single_point(folder / "lna_ac.txt", "v(out_p)", "v(out_n)", frequency)
    first_ac = single_point(folder / "lna_ac.txt", "v(xdut.in2_p)", "v(xdut.in2_n)", frequency)
    whole_factor = model.noise_factor(noise_density(folder / "lna_noise.txt", frequency), model.SOURCE_RESISTANCE)

    # stage 2 from the stage-1 output impedance, small signal
    (folder / "zsource.spice").write_text(zsource_text(zout / 2, frequency))
    simulate(folder, "back_small")
    input_share = single_point(folder / "back_ac.txt", "v(in2_p)", "v(in2_n)", frequency)
    second_ac = single_point(folder / "back_ac.txt", "v(out_p)", "v(out_n)", frequency) / input_share
    second_factor = model.noise_factor(noise_density(folder / "back_noise.txt", frequency), zout.real)

    # stage 1 sweep, stage 2 attached
    emf = [emf_per_side(level) for level in LEVELS_DBM]
    simulate(folder, "front_tone", level_params(emf, segment))
    front = step_phasors(folder / "front_tone.txt", {"emf": ("v(src_p)", "v(src_n)"),
                                                     "in2": ("v(xdut.in2_p)", "v(xdut.in2_n)"),
                                                     "out": ("v(out_p)", "v(out_n)")},
                         LEVELS_DBM, segment, window, frequency)

    # stage 2 sweep at the amplitudes that stage 1 delivers
    scale = abs(first_ac / input_share)
    simulate(folder, "back_tone", level_params([scale * value for value in emf], segment))
    back = step_phasors(folder / "back_tone.txt", {"in2": ("v(in2_p)", "v(in2_n)"),
                                                   "out": ("v(out_p)", "v(out_n)")}, LEVELS_DBM, segment, window,
                        frequency)

    first, first_residual = stage_fit(front["emf"], front["in2"], first_factor)
    second, second_residual = stage_fit(back["in2"], back["out"], second_factor)
    whole, whole_residual = stage_fit(front["emf"], front["out"], whole_factor)
    cascade = model.cascade(first, second, first_available)
    transistor_s21_db = 20 * np.log10(abs(sdd21))

    figures = {
        "s21_db": cascade.s21_db,
        "s21_transistor_db": transistor_s21_db,
        "s21_error_db": abs(cascade.s21_db - transistor_s21_db),
        "iip3_dbm": cascade.iip3_dbm,
        "iip3_transistor_dbm": model.available_power_dbm(whole.iip3_amplitude_sq),
        "nf_db": cascade.nf_db,
        "nf_transistor_db": 10 * np.log10(whole_factor),
        "stage1_gain_db": 20 * np.log10(abs(first.gain)),
        "stage1_ac_gain_db": 20 * np.log10(abs(first_ac)),
        "stage1_available_gain_db": 10 * np.log10(first_available),
        "stage1_nf_db": 10 * np.log10(first.noise_factor),
        "stage1_iip3_dbm": model.available_power_dbm(first.iip3_amplitude_sq),
        "stage1_fit_residual_db": first_residual,
        "stage2_gain_db": 20 * np.log10(abs(second.gain)),
        "stage2_ac_gain_db": 20 * np.log10(abs(second_ac)),
        "stage2_nf_db": 10 * np.log10(second.noise_factor),
        "stage2_iip3_v": np.sqrt(second.iip3_amplitude_sq),
        "stage2_fit_residual_db": second_residual,
        "whole_fit_residual_db": whole_residual,
        "zout1_real_ohm": zout.real,
        "zout1_imag_ohm": zout.imag,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise DataError(f"{name} is {value}")
    result["figures"] = {name: float(value) for name, value in figures.items()}
    result["stages"] = {name: {"gain": [stage.gain.real, stage.gain.imag], "cubic": [stage.cubic.real, stage.cubic.imag],
                               "noise_factor": stage.noise_factor} for name, stage in (("stage1", first), ("stage2", second))}
    result["sweep"] = {"emf": _pairs(front["emf"]), "in2": _pairs(front["in2"]), "out": _pairs(front["out"]),
                       "stage2_in": _pairs(back["in2"]), "stage2_out": _pairs(back["out"])}
    (folder / "model.json").write_text(json.dumps(result, indent=1) + "\n")
    return figures


def _pairs(phasors):
    return [[float(value.real), float(value.imag)] for value in phasors]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aqunel.model_bench")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--segment", type=float, default=SEGMENT, help="length of each tone step in seconds")
    parser.add_argument("--window", type=float, default=WINDOW, help="window read at the end of each step")
    args = parser.parse_args(argv)
    try:
        figures = run(args.folder, args.segment, args.window)
    except (SimulationError, DataError, OSError) as error:
        print(f"aqunel.model_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    print("note: model figures from the block sweeps; npn13G2 noise is uncorrelated base and collector shot noise")
    return 0


if __name__ == "__main__":
    sys.exit(main())
