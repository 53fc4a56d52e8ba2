import csv

import numpy as np
import pytest

from aqunel import DataError, backoff
from aqunel.noise import BOLTZMANN, SOURCE_RESISTANCE, T0
from aqunel.report import run_folder

LENGTHS = ("1000u", "1100u", "1200u")
MATCH_GRID = np.linspace(23.5e9, 24.5e9, 11)


def rows_with(lossless):
    return [{"length_um": 1000 + 100 * index, "nf_db": 4.0 - 0.1 * index, "nf_lossless_db": value}
            for index, value in enumerate(lossless)]


@pytest.mark.parametrize("lossless, expected", [([1.5, 1.7, 1.9], 1000), ([1.9, 1.7, 1.5], 1200)])
def test_nfmin_length_is_the_least_lossless_nf(lossless, expected):
    rows = rows_with(lossless)
    best, picked = backoff.mark(rows, 1100)
    assert best["length_um"] == expected
    assert picked["mark"] == "chosen"
    assert [row["mark"] for row in rows].count("nfmin") == 1


def test_chosen_length_must_be_on_the_sweep():
    with pytest.raises(DataError):
        backoff.mark(rows_with([1.5, 1.7, 1.9]), 1150)


def test_chosen_length_read_from_the_top_level(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt aqunel rfin_p rfin_n\n+ len1=1450u q1=7\n.ends\n")
    assert backoff.chosen_length_um(top) == 1450
    top.write_text(".subckt aqunel rfin_p rfin_n\n.ends\n")
    with pytest.raises(DataError):
        backoff.chosen_length_um(top)


@pytest.mark.parametrize("word, expected", [("600u", 600.0), ("1100u", 1100.0), ("1250.5u", 1250.5)])
def test_length_words(word, expected):
    assert backoff.length_um(word) == expected


@pytest.mark.parametrize("word", ["1100", "1.1m", "u", ""])
def test_length_words_need_micrometres(word):
    with pytest.raises(DataError):
        backoff.length_um(word)


# names as signoff sim left them for --at len1=600u --at q1=7, q1=1e9, and power_up's --at vdd=1.89 --at ref=0
@pytest.mark.parametrize("bench, corner, at, name", [
    ("backoff", "tt", {"len1": "600u", "q1": 7}, "tt_len1_600u_q1_7.0"),
    ("backoff", "slow_hot", {"q1": 7, "len1": "1100u"}, "slow_hot_len1_1100u_q1_7.0"),
    ("backoff", "tt", {"len1": "2000u", "q1": 1e9}, "tt_len1_2000u_q1_1000000000.0"),
    ("power_up", "fast_cold", {"vdd": 1.89, "ref": "0"}, "fast_cold_ref_0.0_vdd_1.89"),
    ("lna_sp", "tt", {}, "tt"),
])
def test_run_folder_names(tmp_path, bench, corner, at, name):
    assert run_folder(tmp_path, bench, corner, **at) == tmp_path / "spec" / bench / name


def density_for(nf_db):
    return np.sqrt((10 ** (nf_db / 10) - 1) * 4 * BOLTZMANN * T0 * SOURCE_RESISTANCE)


def write_point(out, length, corner, q, nf_db, s11_db, writer):
    """One run folder as the backoff deck leaves it, with a known NF and worst reflection."""
    folder = run_folder(out / backoff.RUNS[q], backoff.BENCH, corner, len1=length, q1=q)
    folder.mkdir(parents=True)
    reflection = np.full(len(MATCH_GRID), 0.05 + 0.0j)
    reflection[3] = 10 ** (s11_db / 20) * np.exp(0.7j)
    writer(folder / "match.txt", "frequency", MATCH_GRID,
           [("v(in_p)", (1 + reflection) / 2), ("v(in_n)", -(1 + reflection) / 2)])
    writer(folder / "noise.txt", "frequency", [24e9],
           [("inoise_spectrum", [density_for(nf_db)]), ("onoise_spectrum", [1e-8])])
    return folder


@pytest.fixture
def sweep_folder(tmp_path, wrdata_writer, monkeypatch):
    """Three lengths: 1100u (chosen) beats the lossless optimum at 1200u on NF at Q = 7."""
    monkeypatch.setattr(backoff, "chosen_length_um", lambda: 1100.0)
    nf = {"1000u": 3.5, "1100u": 3.3, "1200u": 3.4}
    lossless = {"1000u": 3.2, "1100u": 3.1, "1200u": 3.0}
    for index, length in enumerate(LENGTHS):
        for number, corner in enumerate(backoff.CORNERS):
            write_point(tmp_path, length, corner, backoff.Q, nf[length], -12.0 + index + 0.25 * number, wrdata_writer)
        write_point(tmp_path, length, "tt", backoff.LOSSLESS_Q, lossless[length], -30.0, wrdata_writer)
    return tmp_path


def run(capsys, *argv):
    status = backoff.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_sweep_reads_every_point(sweep_folder):
    rows = backoff.sweep(sweep_folder, LENGTHS)
    assert [row["length_um"] for row in rows] == [1000, 1100, 1200]
    assert [row["nf_db"] for row in rows] == pytest.approx([3.5, 3.3, 3.4], abs=1e-6)
    assert [row["nf_lossless_db"] for row in rows] == pytest.approx([3.2, 3.1, 3.0], abs=1e-6)
    assert rows[1]["s11_tt_db"] == pytest.approx(-11.0, abs=1e-6)
    assert rows[1]["s11_fast_cold_db"] == pytest.approx(-10.25, abs=1e-6)


def test_sweep_writes_table_and_plot(capsys, sweep_folder):
    status, out, err = run(capsys, "sweep", sweep_folder, "--lengths", ",".join(LENGTHS))
    assert status == 0, err
    with open(sweep_folder / "backoff.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert [row["mark"] for row in rows] == ["", "chosen", "nfmin"]
    assert [row["length_um"] for row in rows] == ["1000", "1100", "1200"]
    assert float(rows[1]["nf_db"]) == pytest.approx(3.3, abs=1e-3)
    assert (sweep_folder / "backoff.png").stat().st_size > 0
    assert "chosen" in out and "nfmin" in out


@pytest.mark.parametrize("chosen_nf, passes", [(3.3, True), (3.45, False)])
def test_chosen_length_must_beat_the_nfmin_match(capsys, sweep_folder, wrdata_writer, chosen_nf, passes):
    noise = run_folder(sweep_folder / "q7", "backoff", "tt", len1="1100u", q1=7) / "noise.txt"
    wrdata_writer(noise, "frequency", [24e9], [("inoise_spectrum", [density_for(chosen_nf)]), ("onoise_spectrum", [1e-8])])
    status, out, err = run(capsys, "sweep", sweep_folder, "--lengths", ",".join(LENGTHS))
    assert status == (0 if passes else 1)
    assert ("not less than 3.40 dB at the NFmin-matched 1200 um" in err) != passes


def test_chosen_length_must_meet_s11_at_every_corner(capsys, sweep_folder, wrdata_writer):
    folder = run_folder(sweep_folder / "q7", "backoff", "slow_cold", len1="1100u", q1=7)
    (folder / "match.txt").unlink()
    (folder / "noise.txt").unlink()
    folder.rmdir()
    write_point(sweep_folder, "1100u", "slow_cold", backoff.Q, 3.3, -7.5, wrdata_writer)
    status, out, err = run(capsys, "sweep", sweep_folder, "--lengths", ",".join(LENGTHS))
    assert status == 1
    assert "misses S11 of -8.0 dB at slow_cold" in err


def test_a_missing_point_fails(capsys, sweep_folder):
    folder = run_folder(sweep_folder / "lossless", "backoff", "tt", len1="1000u", q1=1e9)
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    status, out, err = run(capsys, "sweep", sweep_folder, "--lengths", ",".join(LENGTHS))
    assert status == 1
    assert "tt_len1_1000u_q1_1000000000.0" in err
    assert not (sweep_folder / "backoff.csv").exists()


def test_a_length_outside_the_runs_fails(capsys, sweep_folder):
    status, out, err = run(capsys, "sweep", sweep_folder, "--lengths", "1000u,1100u,1300u")
    assert status == 1
    assert "len1=1300u" in err


def test_a_garbled_noise_file_fails(capsys, sweep_folder):
    path = run_folder(sweep_folder / "q7", "backoff", "tt", len1="1200u", q1=7) / "noise.txt"
    path.write_text(path.read_text().replace("e-", "e-x", 1))
    status, out, err = run(capsys, "sweep", sweep_folder, "--lengths", ",".join(LENGTHS))
    assert status == 1
    assert "noise.txt" in err and "not a number" in err
    assert not (sweep_folder / "backoff.csv").exists()


def test_point_prints_its_figures(capsys, tmp_path, wrdata_writer):
    folder = write_point(tmp_path, "1100u", "tt", backoff.Q, 3.25, -10.5, wrdata_writer)
    status, out, err = run(capsys, "point", folder)
    assert status == 0, err
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["nf_db"]) == pytest.approx(3.25, abs=1e-4)
    assert float(figures["s11_db"]) == pytest.approx(-10.5, abs=1e-4)


def test_point_without_match_file_fails(capsys, tmp_path, wrdata_writer):
    folder = write_point(tmp_path, "1100u", "tt", backoff.Q, 3.25, -10.5, wrdata_writer)
    (folder / "match.txt").unlink()
    status, out, err = run(capsys, "point", folder)
    assert status == 1
    assert out == ""
    assert "match.txt: file not found" in err
