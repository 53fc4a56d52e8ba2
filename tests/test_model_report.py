import csv
import json

import pytest

from aqunel import model_report
from aqunel.wrdata import DataError

FIGURES = [key for key, _ in model_report.STAGE_ROWS + model_report.CASCADE_ROWS]


def write_corner(folder, corner, s21_error):
    place = folder / "sim" / "spec" / "model" / corner
    place.mkdir(parents=True)
    figures = {key: 1.0 for key in FIGURES} | {"s21_error_db": s21_error}
    result = {"figures": figures, "frequency_hz": 24e9, "levels_dbm": [-50, -37.5, -25],
              "stages": {"stage1": {"gain": [9.0, 0.0], "cubic": [-20.0, 0.0], "noise_factor": 2.0},
                         "stage2": {"gain": [0.6, 0.0], "cubic": [-0.2, 0.0], "noise_factor": 2.5}},
              "sweep": {"emf": [[0.01, 0.0], [0.02, 0.0], [0.04, 0.0]], "out": [[0.05, 0.0], [0.1, 0.0], [0.19, 0.0]]}}
    (place / "model.json").write_text(json.dumps(result))
    place = folder / "two_tone" / "spec" / "two_tone" / corner
    place.mkdir(parents=True)
    with open(place / "intermod.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["input_dbm", "output_dbm", "im3_dbm", "iip3_dbm"])
        writer.writerow([-40, -19, -70, -14.5])


def test_summary_and_plot(tmp_path):
    for index, corner in enumerate(model_report.CORNERS):
        write_corner(tmp_path, corner, 0.1 * (index + 1))
    assert model_report.main([str(tmp_path)]) == 0
    text = (tmp_path / "summary.md").read_text()
    assert "| Model against transistors (dB) | 0.1 | 0.2 | 0.3 | 0.4 |" in text
    assert (tmp_path / "im3.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_corner_fails(tmp_path):
    for corner in model_report.CORNERS[:-1]:
        write_corner(tmp_path, corner, 0.1)
    assert model_report.main([str(tmp_path)]) == 1
    assert not (tmp_path / "summary.md").exists()


def test_garbled_result_fails(tmp_path):
    for corner in model_report.CORNERS:
        write_corner(tmp_path, corner, 0.1)
    path = tmp_path / "sim" / "spec" / "model" / "tt" / "model.json"
    path.write_text(path.read_text()[:40])
    with pytest.raises(DataError):
        model_report.read_model(tmp_path, "tt")
