import math

import numpy as np
import pytest

from aqunel import DataError, datasheet
from aqunel.noise import BOLTZMANN, SOURCE_RESISTANCE, T0

from conftest import GRID

NOISE_GRID = np.linspace(20e9, 28e9, 33)
SETTINGS = ("agc0", "agc1", "agc2", "agc3")
EXTRACTED = """* The cells of bench {bench}
* stage1, extracted by Magic
.subckt stage1 in_p in_n
.ends
* stage2, extracted by Magic
.subckt stage2 in_p in_n
.ends
* agc{agc_note}
.subckt agc col_p col_n
.ends
* bias, extracted by Magic
.subckt bias iref
.ends
"""
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def density_for(nf_db):
    """Input-referred density that gives ``nf_db`` from a noiseless 100 ohm source."""
    return np.sqrt(4 * BOLTZMANN * T0 * SOURCE_RESISTANCE * (10 ** (np.asarray(nf_db) / 10) - 1))


def at(frequency):
    return int(np.flatnonzero(np.isclose(GRID, frequency))[0])


def dip(value, frequency, base):
    values = np.full(len(GRID), base, dtype=complex)
    values[at(frequency)] = value
    return values


def write_cells(folder, bench, extracted=True):
    note = ", extracted by Magic" if extracted else ""
    (folder / "cells.spice").write_text(EXTRACTED.format(bench=bench, agc_note=note))
    (folder / "run.log").write_text("Note: done\n")


@pytest.fixture
def sim(tmp_path, ac_setting, balanced, make_two_port, wrdata_writer):
    """A signoff sim folder with both benches at every corner.

    Sdd21 of agcN is gain / 2**N, NF rises with frequency by ``slope`` dB/GHz from 3 dB at 24 GHz,
    and agc1 (dd) and agc2 (cc) each hold one dip of K.
    """

    def make(gain=10.0, slope=0.1, corners=datasheet.CORNERS):
        root = tmp_path / "sim"
        for corner in corners:
            sp = root / "spec" / "lna_sp" / corner
            for index, setting in enumerate(SETTINGS):
                dd = {"s11": 0.2, "s21": gain / 2**index, "s12": 0.01}
                cc = {"s11": 0.1, "s21": 0.5, "s12": 0.01}
                if setting == "agc1":
                    dd["s12"] = dip(0.04, 10e9, 0.01)
                if setting == "agc2":
                    cc["s12"] = dip(0.2, 40e9, 0.01)
                ac_setting(sp, setting, balanced(make_two_port(**dd), make_two_port(**cc)))
            write_cells(sp, "lna_sp")

            noise = root / "spec" / "lna_noise_band" / corner
            noise.mkdir(parents=True)
            nf = 3.0 + slope * (NOISE_GRID - 24e9) / 1e9
            density = density_for(nf)
            wrdata_writer(noise / "noise.txt", "frequency", NOISE_GRID,
                          [("inoise_spectrum", density), ("onoise_spectrum", 10 * density)])
            write_cells(noise, "lna_noise_band")
        return root

    return make


def k_of(s21, s12, s11=0.2, s22=0.0):
    delta = abs(s11 * s22 - s12 * s21)
    return (1 - s11**2 - s22**2 + delta**2) / (2 * abs(s12 * s21)), delta


@pytest.mark.parametrize("slope, worst_at", [(0.1, 24.5e9), (-0.1, 23.5e9)])
def test_corner_figures(sim, slope, worst_at):
    corners = datasheet.load_corners(sim(slope=slope))
    assert [corner.name for corner in corners] == list(datasheet.CORNERS)
    assert corners[0].settings == list(SETTINGS)

    values = datasheet.sheet_figures(corners[0])
    assert values["s21"] == pytest.approx(20.0, abs=1e-6)
    assert values["nf"] == pytest.approx(3.0, abs=1e-6)
    assert values["nf_band"] == pytest.approx(3.05, abs=1e-6)
    assert values["s11"] == pytest.approx(20 * math.log10(0.2), abs=1e-6)

    frequency, nf = corners[0].noise_frequency, corners[0].nf_db
    assert datasheet.worst_nf(frequency, nf)[1] == pytest.approx(worst_at)


def test_stability_envelope_takes_each_frequency_from_its_worst_setting(sim):
    corner = datasheet.load_corners(sim())[0]

    frequency, k, delta = datasheet.stability_envelope(corner.portsets, "dd")
    assert np.allclose(frequency, GRID)
    # agc1 holds the dip at 10 GHz; elsewhere agc0, with the greatest gain, has the least K
    assert k[at(10e9)] == pytest.approx(k_of(5.0, 0.04)[0], rel=1e-6)
    assert k[at(30e9)] == pytest.approx(k_of(10.0, 0.01)[0], rel=1e-6)
    assert delta[at(10e9)] == pytest.approx(0.2, abs=1e-6)
    assert delta[at(30e9)] == pytest.approx(0.1, abs=1e-6)

    _, k_cc, _ = datasheet.stability_envelope(corner.portsets, "cc")
    assert k_cc[at(40e9)] == pytest.approx(k_of(0.5, 0.2, s11=0.1)[0], rel=1e-6)
    assert k_cc[at(10e9)] == pytest.approx(k_of(0.5, 0.01, s11=0.1)[0], rel=1e-6)

    # the dd dip (K = 2.5) lies below the cc one (K = 5)
    values = datasheet.sheet_figures(corner)
    assert values["stability_k"] == pytest.approx(2.5, rel=1e-6)
    assert values["stability_delta"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("bench", ["lna_sp", "lna_noise_band"])
def test_missing_corner_fails(sim, bench):
    root = sim()
    folder = root / "spec" / bench / "slow_cold"
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    with pytest.raises(DataError, match=f"no {bench} run at corner slow_cold"):
        datasheet.load_corners(root)


def test_missing_drive_fails(sim):
    root = sim()
    (root / "spec" / "lna_sp" / "fast_cold" / "ac_agc2_out_n.txt").unlink()
    with pytest.raises(DataError, match="agc2"):
        datasheet.load_corners(root)


@pytest.mark.parametrize("bench, name", [("lna_sp", "ac_agc3_in_p.txt"), ("lna_noise_band", "noise.txt")])
def test_garbled_file_fails(sim, bench, name):
    root = sim()
    path = root / "spec" / bench / "tt" / name
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="not a number"):
        datasheet.load_corners(root)


def test_truncated_noise_band_fails(sim):
    root = sim()
    path = root / "spec" / "lna_noise_band" / "slow_hot" / "noise.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:20]) + "\n")
    with pytest.raises(DataError, match="does not cover"):
        datasheet.load_corners(root)


def test_schematic_core_fails(sim):
    root = sim()
    write_cells(root / "spec" / "lna_sp" / "slow_hot", "lna_sp", extracted=False)
    with pytest.raises(DataError, match="agc not extracted"):
        datasheet.load_corners(root)


def test_corners_must_hold_the_same_settings(sim):
    root = sim()
    for path in (root / "spec" / "lna_sp" / "fast_cold").glob("ac_agc3_*.txt"):
        path.unlink()
    with pytest.raises(DataError, match="corner fast_cold has settings agc0, agc1, agc2"):
        datasheet.load_corners(root)


def test_main_writes_every_plot(sim, tmp_path, capsys):
    out = tmp_path / "doc"
    assert datasheet.main([str(sim()), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "| s21 | Sdd21 at 24 GHz, maximum gain (dB) | 20.00 | 20.00 | 20.00 | 20.00 |" in printed
    for name in datasheet.PLOTS:
        assert (out / f"{name}.png").read_bytes().startswith(PNG_SIGNATURE)


def test_main_fails_without_writing(sim, tmp_path, capsys):
    root = sim(corners=("tt", "slow_hot", "slow_cold"))
    out = tmp_path / "doc"
    assert datasheet.main([str(root), "--out", str(out)]) == 1
    assert "fast_cold" in capsys.readouterr().err
    assert not out.exists()


def test_noise_band_post(sim, capsys):
    folder = sim(slope=-0.2) / "spec" / "lna_noise_band" / "tt"
    assert datasheet.main([str(folder), "--noise-band"]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(values["nf_db"]) == pytest.approx(3.0, abs=1e-5)
    assert float(values["nf_band_worst_db"]) == pytest.approx(3.1, abs=1e-5)
    assert float(values["nf_band_worst_ghz"]) == pytest.approx(23.5)

    (folder / "noise.txt").unlink()
    assert datasheet.main([str(folder), "--noise-band"]) == 1


def test_row_bounds_come_from_their_own_files(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "cmrr"\nfigure = "lna_sp.cmrr_db"\nmin = 20.0\n')
    assert datasheet.limit("cmrr", "min", limits) == 20.0
    with pytest.raises(DataError, match="row cmrr has no max"):
        datasheet.limit("cmrr", "max", limits)
    with pytest.raises(DataError, match="row cmrr has no min"):
        datasheet.limit("cmrr", "min")


# the common-mode gain peaks either side of the band, with their frequencies, in both orders
@pytest.mark.parametrize("below, above", [(0.9, 0.4), (0.4, 0.9)])
def test_common_mode_peaks(tmp_path, ac_setting, balanced, make_two_port, below, above):
    cc_gain = np.full(len(GRID), 0.05, dtype=complex)
    cc_gain[np.isclose(GRID, 11e9)] = below
    cc_gain[np.isclose(GRID, 32e9)] = above
    cc_gain[np.isclose(GRID, 24e9)] = 2.0
    dd = make_two_port(s21=3.0, s12=0.01)
    ac_setting(tmp_path, "agc0", balanced(dd, make_two_port(s21=cc_gain, s12=0.01)))
    portset = datasheet.load_settings(tmp_path)["agc0"]
    level, where = datasheet.common_mode_peak(portset, 1e9, 23.5e9)
    assert level == pytest.approx(20 * np.log10(below), abs=1e-6) and where == pytest.approx(11.0)
    level, where = datasheet.common_mode_peak(portset, 24.5e9, 60e9)
    assert level == pytest.approx(20 * np.log10(above), abs=1e-6) and where == pytest.approx(32.0)


def test_failed_run_fails(sim):
    root = sim()
    (root / "spec" / "lna_sp" / "slow_hot" / "run.log").write_text(
        "Error: The operating point could not be simulated successfully.\n")
    with pytest.raises(DataError, match="the simulation failed"):
        datasheet.load_corners(root)
