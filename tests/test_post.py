import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from aqunel import post, read_ac_setting, read_wrdata, report
from aqunel.sparams import PORTS

PAD_DB = 20 * math.log10(2)
ROOT = Path(__file__).resolve().parent.parent


def figures_of(output):
    """Parse ``name = value`` lines; every line with '=' must be one."""
    values = {}
    for line in output.splitlines():
        if "=" in line:
            name, _, number = line.partition(" = ")
            assert name and " " not in name, line
            values[name] = float(number)
    return values


def run_post(capsys, *argv):
    status = post.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


@pytest.fixture
def two_settings(ngspice, tmp_path):
    folder = ngspice("ac4port.cir", "straight", tmp_path / "sp")
    weak = ngspice("ac4port.cir", "weak", tmp_path / "weak")
    for port in PORTS:
        (weak / f"ac_agc0_{port}.txt").replace(folder / f"ac_agc1_{port}.txt")
    return folder


def test_lna_sp(capsys, two_settings):
    status, out, err = run_post(capsys, "lna_sp", two_settings)
    assert status == 0, err
    values = figures_of(out)
    assert values["s21_db"] == pytest.approx(-PAD_DB, abs=0.01)
    assert values["s21_agc0_db"] == pytest.approx(-PAD_DB, abs=0.01)
    assert values["s21_agc1_db"] == pytest.approx(-2 * PAD_DB, abs=0.01)
    assert values["agc_range_db"] == pytest.approx(PAD_DB, abs=0.01)
    assert values["s12_db"] == pytest.approx(-PAD_DB, abs=0.01)
    assert values["scc21_db"] == pytest.approx(-PAD_DB, abs=0.01)
    assert values["s11_db"] < -40
    assert values["k_min"] == pytest.approx(2.125, abs=1e-3)
    assert values["delta_max"] == pytest.approx(0.25, abs=1e-3)


def test_lna_sp_needs_all_four_drives(capsys, two_settings):
    (two_settings / "ac_agc1_out_n.txt").unlink()
    status, out, err = run_post(capsys, "lna_sp", two_settings)
    assert status == 1
    assert out == ""
    assert "ac_agc1_out_n.txt" in err


def test_lna_sp_refuses_garbled_file(capsys, two_settings):
    path = two_settings / "ac_agc1_in_p.txt"
    path.write_text(path.read_text().replace("e+00", "e+0x", 1))
    status, out, err = run_post(capsys, "lna_sp", two_settings)
    assert status == 1
    assert out == ""
    assert "ac_agc1_in_p.txt" in err and "not a number" in err


def test_lna_noise(capsys, ngspice):
    status, out, err = run_post(capsys, "lna_noise", ngspice("noise.cir"))
    assert status == 0, err
    assert figures_of(out)["nf_db"] == pytest.approx(PAD_DB, abs=0.02)
    assert "uncorrelated base and collector shot noise" in out


def test_lna_noise_missing_file(capsys, tmp_path):
    status, out, err = run_post(capsys, "lna_noise", tmp_path)
    assert status == 1
    assert "noise.txt: file not found" in err


def test_lna_tone(capsys, ngspice):
    status, out, err = run_post(capsys, "lna_tone", ngspice("tone.cir"))
    assert status == 0, err
    values = figures_of(out)
    assert values["gain_db"] == pytest.approx(-PAD_DB, abs=0.02)
    assert values["power_mw"] == pytest.approx(7.2, rel=1e-4)
    assert values["iref_headroom_v"] == pytest.approx(0.4, rel=1e-4)
    assert values["stage1_ma"] == pytest.approx(2.0, rel=1e-4)
    assert values["stage2_ma"] == pytest.approx(3.0, rel=1e-4)


def test_lna_tone_refuses_negative_supply_current(capsys, ngspice, wrdata_writer):
    folder = ngspice("tone.cir")
    path = folder / "tone.txt"
    table = read_wrdata(path)
    columns = [(name, table.vector(name)) for name in table.names()]
    columns = [(name, -values if name == "vdd_current" else values) for name, values in columns]
    wrdata_writer(path, "time", table.scale, columns)
    status, out, err = run_post(capsys, "lna_tone", folder)
    assert status == 1
    assert "positive" in err


def test_lna_tone_missing_column(capsys, ngspice, wrdata_writer):
    folder = ngspice("tone.cir")
    path = folder / "tone.txt"
    table = read_wrdata(path)
    columns = [(name, table.vector(name)) for name in table.names() if name != "i_stage2"]
    wrdata_writer(path, "time", table.scale, columns)
    status, out, err = run_post(capsys, "lna_tone", folder)
    assert status == 1
    assert "i_stage2" in err


@pytest.fixture
def step_folder(tmp_path, wrdata_writer):
    time = np.concatenate((np.linspace(0, 100e-9, 101), 100e-9 + np.geomspace(1e-12, 60e-9, 600), [101e-9]))
    time = np.unique(time)
    after = np.clip(time - 100e-9, 0, None)
    # 2 mA to 5 mA, 10 % overshoot
    current = np.where(
        after <= 1e-9,
        2e-3 + 3.3e-3 * after / 1e-9,
        5e-3 + 0.3e-3 * np.exp(-(after - 1e-9) / 2e-9),
    )
    wrdata_writer(tmp_path / "step.txt", "time", time, [("vdd_current", current), ("v(xdut.vbias)", 0.85 + current)])
    return tmp_path


def test_bias_step(capsys, step_folder):
    status, out, err = run_post(capsys, "bias_step", step_folder, "--edge", "100n")
    assert status == 0, err
    values = figures_of(out)
    assert values["overshoot_pct"] == pytest.approx(10.0, abs=0.05)
    assert values["vbias_overshoot_pct"] == pytest.approx(10.0, abs=0.05)
    assert abs(values["thermal_drift_pct"]) < 1e-3

    (step_folder / "edge.txt").write_text("1e-7\n")
    status, out, err = run_post(capsys, "bias_step", step_folder)
    assert status == 0, err
    assert figures_of(out)["overshoot_pct"] == pytest.approx(10.0, abs=0.05)


def test_bias_step_without_edge(capsys, step_folder):
    status, out, err = run_post(capsys, "bias_step", step_folder)
    assert status == 1
    assert "edge.txt" in err


def test_report(ngspice, tmp_path, capsys):
    folder = ngspice("ac4port.cir")
    ngspice("noise.cir", folder=folder)
    target = tmp_path / "typ.s4p"
    status = report.main([str(folder), str(target)])
    out = capsys.readouterr().out
    assert status == 0
    for label in ("Sdd11", "Sdd21", "Sdd12", "Sdd22", "Scc11", "Scc21", "K dd", "|delta| cc", "NF"):
        assert label in out
    assert "shot noise" in out

    written = skrf.Network(str(target))
    assert np.allclose(written.s, read_ac_setting(folder, "agc0").s, atol=1e-9)
    assert np.allclose(written.f, np.arange(2, 121) * 0.5e9)


def test_report_refuses_missing_folder(tmp_path, capsys):
    status = report.main([str(tmp_path / "absent"), str(tmp_path / "out.s4p")])
    assert status == 1
    assert "file not found" in capsys.readouterr().err
    assert not (tmp_path / "out.s4p").exists()


def test_command_line_from_project_root(two_settings):
    result = subprocess.run(
        [sys.executable, "-m", "aqunel.post", "lna_sp", str(two_settings)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["agc_range_db"] == pytest.approx(PAD_DB, abs=0.01)

    broken = subprocess.run(
        [sys.executable, "-m", "aqunel.post", "lna_sp", str(two_settings / "absent")],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert broken.returncode == 1
    assert "not a folder" in broken.stderr


def test_lna_tone_stage_currents_at_rest_and_under_tone(capsys, tmp_path, wrdata_writer):
    time = np.linspace(0, 3e-9, 3001)
    tone = np.sin(2 * np.pi * 24e9 * time)
    # stage 2 rectifies the tone: its mean current climbs from 1.75 mA at rest to 2.0 mA
    stage2 = 1.75e-3 + 0.25e-3 * np.clip(time / 1e-9, 0, 1)
    columns = [
        ("v(out_p)", 0.05 * tone), ("v(out_n)", -0.05 * tone),
        ("v(src_p)", 0.01 * tone), ("v(src_n)", -0.01 * tone),
        ("vdd_current", np.full_like(time, 9e-3)), ("v(vdd)", np.full_like(time, 1.8)),
        ("v(iref)", np.full_like(time, 0.9)), ("i_stage1", np.full_like(time, 5e-3)), ("i_stage2", stage2),
    ]
    wrdata_writer(tmp_path / "tone.txt", "time", time, columns)
    status, out, err = run_post(capsys, "lna_tone", tmp_path)
    assert status == 0, err
    values = figures_of(out)
    assert values["stage2_ma"] == pytest.approx(1.75, rel=1e-6)
    assert values["stage2_tone_ma"] == pytest.approx(2.0, rel=1e-6)
    assert values["gain_db"] == pytest.approx(20 * np.log10(0.1 / 0.01), abs=0.01)
    assert values["power_mw"] == pytest.approx(16.2, rel=1e-6)


def test_bias_loop_missing_file(capsys, tmp_path):
    status, out, err = run_post(capsys, "bias_loop", tmp_path)
    assert status == 1
    assert "loop.txt" in err
    assert out == ""


def _tone_levels(levels, gains_db, segment=4e-9, frequency=24e9):
    """Stepped tone: EMF per level from its available power, output scaled to each gain."""
    time = np.arange(0, segment * len(levels), 0.5e-12)
    index = np.minimum((time // segment).astype(int), len(levels) - 1)
    emf = np.sqrt(8 * 100 * 10 ** ((np.asarray(levels, dtype=float) - 30) / 10)) / 2
    gain = 10 ** (np.asarray(gains_db) / 20)
    tone = np.sin(2 * np.pi * frequency * time)
    source = emf[index] * tone
    output = gain[index] * emf[index] * tone
    stage2 = 4.2e-3 + 0.1e-3 * index
    return time, [
        ("v(out_p)", output / 2), ("v(out_n)", -output / 2),
        ("v(src_p)", source), ("v(src_n)", -source),
        ("vdd_current", np.full_like(time, 10e-3)), ("v(vdd)", np.full_like(time, 1.8)),
        ("v(iref)", np.full_like(time, 0.9)), ("i_stage1", np.full_like(time, 5e-3)), ("i_stage2", stage2),
    ]


@pytest.mark.parametrize("gains", [(20.0, 19.5, 18.0), (20.0, 18.0, 19.5)])
def test_lna_tone_levels_give_each_drop(capsys, tmp_path, wrdata_writer, gains):
    time, columns = _tone_levels((-40, -30, -25), gains)
    wrdata_writer(tmp_path / "tone.txt", "time", time, columns)
    status, out, err = run_post(capsys, "lna_tone", tmp_path, "--levels=-40,-30,-25", "--segment", "4n")
    assert status == 0, err
    values = figures_of(out)
    assert values["gain_db"] == pytest.approx(gains[0], abs=0.01)
    assert values["drop_30_db"] == pytest.approx(gains[0] - gains[1], abs=0.01)
    assert values["drop_25_db"] == pytest.approx(gains[0] - gains[2], abs=0.01)
    assert values["stage2_30_ma"] == pytest.approx(4.3, rel=1e-3)
    assert values["stage2_25_ma"] == pytest.approx(4.4, rel=1e-3)


def test_lna_tone_levels_refuse_a_wrong_schedule(capsys, tmp_path, wrdata_writer):
    time, columns = _tone_levels((-40, -30, -25), (20.0, 20.0, 20.0))
    wrdata_writer(tmp_path / "tone.txt", "time", time, columns)
    status, out, err = run_post(capsys, "lna_tone", tmp_path, "--levels=-40,-25,-30", "--segment", "4n")
    assert status == 1
    assert "schedule" in err
    assert out == ""


def test_lna_tone_levels_refuse_a_short_record(capsys, tmp_path, wrdata_writer):
    time, columns = _tone_levels((-40, -30), (20.0, 20.0))
    wrdata_writer(tmp_path / "tone.txt", "time", time, columns)
    status, out, err = run_post(capsys, "lna_tone", tmp_path, "--levels=-40,-30,-25", "--segment", "4n")
    assert status == 1
    assert "before the last segment" in err


def _loop_response(frequency, peak_db, where):
    """A second-order closed loop whose peak is peak_db at about ``where``."""
    from test_loop import two_pole_closed_loop

    margins = np.linspace(20, 89, 400)
    peaks = [20 * np.log10(np.abs(two_pole_closed_loop(frequency, where, m)).max()) for m in margins]
    margin = np.interp(peak_db, peaks[::-1], margins[::-1])
    return two_pole_closed_loop(frequency, where, margin)


@pytest.mark.parametrize("peaks", [(0.5, 3.0), (3.0, 0.5)])
def test_bias_loop_takes_the_weaker_leg(capsys, tmp_path, wrdata_writer, peaks):
    frequency = np.logspace(3, 10, 600)
    columns = [("v(xdut.vbias)", 2.0 * _loop_response(frequency, peaks[0], 1e6)),
               ("v(xdut.vbias2)", 5.0 * _loop_response(frequency, peaks[1], 2e6))]
    wrdata_writer(tmp_path / "loop.txt", "frequency", frequency, columns)
    status, out, err = run_post(capsys, "bias_loop", tmp_path)
    assert status == 0, err
    values = figures_of(out)
    assert values["peaking_leg1_db"] == pytest.approx(peaks[0], abs=0.05)
    assert values["peaking_leg2_db"] == pytest.approx(peaks[1], abs=0.05)
    weaker = min(values["pm_bound_leg1_deg"], values["pm_bound_leg2_deg"])
    assert values["pm_bound_deg"] == weaker
    assert weaker == pytest.approx(2 * np.degrees(np.arcsin(1 / (2 * 10 ** (3.0 / 20)))), abs=0.3)


def test_bias_loop_needs_both_lines(capsys, tmp_path, wrdata_writer):
    frequency = np.logspace(3, 10, 600)
    wrdata_writer(tmp_path / "loop.txt", "frequency", frequency, [("v(xdut.vbias)", _loop_response(frequency, 0.5, 1e6))])
    status, out, err = run_post(capsys, "bias_loop", tmp_path)
    assert status == 1
    assert "v(xdut.vbias2)" in err
