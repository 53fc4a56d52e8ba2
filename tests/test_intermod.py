import math

import numpy as np
import pytest

from aqunel import intermod
from aqunel.wrdata import DataError

SEGMENT = 13e-9
WINDOW = 10e-9


def write_record(path, levels, a1=10.0, a3=-50.0, stop=None, step=1e-12):
    """Two tones per step through y = a1 x + a3 x^3, with x the matched input, half the EMF."""
    time = np.arange(0, (stop or SEGMENT * len(levels)) + step / 2, step)
    index = np.minimum((time // SEGMENT).astype(int), len(levels) - 1)
    emf = np.sqrt(8 * 100 * 1e-3 * 10 ** (np.asarray(levels, dtype=float)[index] / 10))
    tones = sum(np.sin(2 * np.pi * tone * time) for tone in intermod.band_tones())
    source = emf * tones
    x = source / 2
    output = a1 * x + a3 * x**3
    with open(path, "w") as stream:
        stream.write("time v(src_p) v(src_n) v(out_p) v(out_n)\n")
        for row in zip(time, source / 2, -source / 2, output / 2, -output / 2):
            stream.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_intercept_of_a_known_cubic(tmp_path):
    path = tmp_path / "two_tone.txt"
    write_record(path, [-40, -30])
    rows = intermod.step_rows(path, [-40, -30], SEGMENT, WINDOW)
    # intercept of the EMF: (E/2)^2 = 4/3 |a1/a3|
    expected = 10 * math.log10(4 * 4 / 3 * 10 / 50 / 800 / 1e-3)
    assert rows[0]["iip3_dbm"] == pytest.approx(expected, abs=0.02)
    assert rows[1]["im3_dbm"] - rows[0]["im3_dbm"] == pytest.approx(30, abs=0.05)
    assert rows[0]["output_dbm"] == pytest.approx(-40 + 20 * math.log10(10 / 2 * 2), abs=0.03)


def test_wrong_level_fails(tmp_path):
    path = tmp_path / "two_tone.txt"
    write_record(path, [-40, -30])
    with pytest.raises(DataError, match="step says"):
        intermod.step_rows(path, [-40, -35], SEGMENT, WINDOW)


def test_truncated_record_fails(tmp_path):
    path = tmp_path / "two_tone.txt"
    write_record(path, [-40, -30], stop=20e-9)
    with pytest.raises(DataError, match="record ends"):
        intermod.step_rows(path, [-40, -30], SEGMENT, WINDOW)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "two_tone.txt"
    write_record(path, [-40])
    text = path.read_text().replace("v(out_n)", "v(other)", 1)
    path.write_text(text)
    with pytest.raises(DataError, match="out_n"):
        intermod.step_rows(path, [-40], SEGMENT, WINDOW)


def test_main_writes_rows(tmp_path, capsys):
    write_record(tmp_path / "two_tone.txt", [-40, -30])
    assert intermod.main([str(tmp_path), "--levels=-40,-30", "--segment", "13n", "--window", "10n"]) == 0
    assert (tmp_path / "intermod.csv").read_text().startswith("input_dbm,output_dbm,im3_dbm,iip3_dbm")
    assert "iip3_dbm = " in capsys.readouterr().out
    assert intermod.main([str(tmp_path), "--levels=-40,-30", "--segment", "13n", "--window", "13n"]) == 1
