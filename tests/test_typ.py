import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from aqunel import PORTS, load_setting, post, report, typ

from conftest import GRID


def spike(value, frequency, base=0.1):
    values = np.full(len(GRID), base, dtype=complex)
    values[int(np.flatnonzero(np.isclose(GRID, frequency))[0])] = value
    return values


def output_match(folder, writer, balanced, two_port, s22):
    """Four AGC settings whose Sdd22 is {setting: array}; every other entry is the same."""
    for index, setting in enumerate(("agc0", "agc1", "agc2", "agc3")):
        dd = two_port(s11=0.05, s21=0.5 / 2**index, s12=0.01, s22=s22.get(setting, 0.1))
        writer(folder, setting, balanced(dd, two_port(s11=0.05, s21=0.2, s12=0.01, s22=0.05)))
    return folder


def figures_and_places(output):
    figures = {}
    places = {}
    for line in output.splitlines():
        if " = " in line:
            name, _, number = line.partition(" = ")
            figures[name] = float(number)
        elif " worst in " in line:
            name, _, place = line.partition(" worst in ")
            places[name] = place
    return figures, places


# the worst output match at maximum gain against the worst over every setting, in both orders
@pytest.mark.parametrize("top, last", [(0.6, 0.3), (0.3, 0.6)])
def test_output_match_at_maximum_gain_and_every_setting(capsys, tmp_path, ac_setting, balanced, make_two_port,
                                                        top, last):
    s22 = {"agc0": spike(top, 24e9) + spike(0.9, 40e9, 0.0), "agc3": spike(last, 23.5e9)}
    folder = output_match(tmp_path / "sp", ac_setting, balanced, make_two_port, s22)
    assert post.main(["lna_sp", str(folder)]) == 0
    figures, places = figures_and_places(capsys.readouterr().out)

    assert figures["s22_max_gain_db"] == pytest.approx(20 * math.log10(top), abs=1e-3)
    assert figures["s22_db"] == pytest.approx(20 * math.log10(max(top, last)), abs=1e-3)
    assert places["s22_max_gain_db"] == "agc0 (dd) at 24.000 GHz"
    assert places["s22_db"] == ("agc0 (dd) at 24.000 GHz" if top > last else "agc3 (dd) at 23.500 GHz")


@pytest.mark.parametrize("top, last", [(0.6, 0.3), (0.3, 0.6)])
def test_report_prints_both_output_matches(tmp_path, ac_setting, balanced, make_two_port, top, last):
    s22 = {"agc0": spike(top, 24.5e9), "agc3": spike(last, 23.5e9)}
    folder = output_match(tmp_path / "sp", ac_setting, balanced, make_two_port, s22)
    _, lines = report.build_report(folder)
    rows = {line.split("  ")[1].strip(): line for line in lines if line.startswith("  Sdd22 worst")}
    assert f"{20 * math.log10(top):.2f} dB  in agc0 at 24.500 GHz" in rows["Sdd22 worst, agc0"]
    worst = f"{20 * math.log10(max(top, last)):.2f} dB"
    assert worst in rows["Sdd22 worst, any AGC"]
    assert ("in agc0" if top > last else "in agc3") in rows["Sdd22 worst, any AGC"]


def test_report_refuses_a_folder_without_maximum_gain(tmp_path, ac_setting, balanced, make_two_port):
    dd = make_two_port()
    ac_setting(tmp_path, "agc1", balanced(dd, dd))
    with pytest.raises(ValueError, match="agc0"):
        report.build_report(tmp_path)


def test_touchstone_names_its_ports(tmp_path, ac_setting):
    # one distinct transmission from each port to every other, so a swapped pair shows
    s = np.zeros((len(GRID), 4, 4), dtype=complex)
    for row in range(4):
        for column in range(4):
            s[:, row, column] = 0.01 * (1 + 4 * row + column) * (1 + 0.1j)
    ac_setting(tmp_path / "sp", "agc0", s)
    portset = load_setting(tmp_path / "sp", "agc0")
    path = report.write_touchstone(portset, tmp_path / "aqunel_tt.s4p", source="unit test")

    header = [line for line in path.read_text().splitlines() if line.startswith("!")]
    assert "! Aqunel, ports 1 to 4 are in_p, in_n, out_p, out_n, single-ended, 50 ohm, maximum gain (agc0)" in header

    network = skrf.Network(str(path))
    assert network.port_names == list(PORTS)
    assert "ports 1 to 4 are in_p, in_n, out_p, out_n" in network.comments
    assert np.allclose(network.z0, 50)
    assert np.allclose(network.f, GRID)
    assert np.allclose(network.s, s, atol=1e-9)
    assert network.s[0, 2, 0] == pytest.approx(0.09 * (1 + 0.1j))


def test_touchstone_needs_an_s4p_name(tmp_path, ac_setting, balanced, make_two_port):
    dd = make_two_port()
    ac_setting(tmp_path / "sp", "agc0", balanced(dd, dd))
    with pytest.raises(ValueError, match="s4p"):
        report.write_touchstone(load_setting(tmp_path / "sp", "agc0"), tmp_path / "aqunel.s2p")


@pytest.fixture
def typ_runs(ngspice, tmp_path):
    """The two run folders of signoff sim at tt, from the test decks."""
    out = tmp_path / "signoff"
    ngspice("ac4port.cir", folder=out / "spec" / "lna_sp" / "tt")
    ngspice("noise.cir", folder=out / "spec" / "lna_noise" / "tt")
    return out


def test_typ_reads_the_signoff_runs(capsys, tmp_path, typ_runs):
    target = tmp_path / "aqunel_tt.s4p"
    assert typ.main([str(typ_runs), str(target)]) == 0
    out = capsys.readouterr().out
    for label in ("Sdd11", "Sdd21", "Sdd22 worst, agc0", "Sdd22 worst, any AGC", "K dd", "|delta| cc", "NF"):
        assert label in out
    assert skrf.Network(str(target)).port_names == list(PORTS)


@pytest.mark.parametrize("missing", ["lna_sp", "lna_noise"])
def test_typ_fails_without_a_run(capsys, tmp_path, typ_runs, missing):
    folder = typ_runs / "spec" / missing / "tt"
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    target = tmp_path / "aqunel_tt.s4p"
    assert typ.main([str(typ_runs), str(target)]) == 1
    assert missing in capsys.readouterr().err
    assert not target.exists()


def test_typ_fails_on_a_garbled_noise_file(capsys, tmp_path, typ_runs):
    path = typ_runs / "spec" / "lna_noise" / "tt" / "noise.txt"
    path.write_text(path.read_text().replace("e-", "e-x", 1))
    target = tmp_path / "aqunel_tt.s4p"
    assert typ.main([str(typ_runs), str(target)]) == 1
    assert "not a number" in capsys.readouterr().err
    assert not target.exists()


# a bench that failed still leaves its data files behind it, so the log decides
@pytest.mark.parametrize("bench", ["lna_sp", "lna_noise"])
def test_typ_fails_on_an_ngspice_error(capsys, tmp_path, typ_runs, bench):
    log = typ_runs / "spec" / bench / "tt" / "run.log"
    log.write_text(log.read_text() + "\nError: The operating point could not be simulated successfully.\n")
    target = tmp_path / "aqunel_tt.s4p"
    assert typ.main([str(typ_runs), str(target)]) == 1
    assert "operating point" in capsys.readouterr().err
    assert not target.exists()


def test_typ_fails_without_a_log(capsys, tmp_path, typ_runs):
    (typ_runs / "spec" / "lna_noise" / "tt" / "run.log").unlink()
    target = tmp_path / "aqunel_tt.s4p"
    assert typ.main([str(typ_runs), str(target)]) == 1
    assert "no ngspice log" in capsys.readouterr().err


@pytest.mark.parametrize("band, config, touchstone", [
    ("24", "signoff/aqunel.toml", "build/typ/aqunel_tt.s4p"),
    ("17", "signoff/aqunel17.toml", "build/typ/aqunel17_tt.s4p"),
])
def test_make_typ_follows_the_band(band, config, touchstone):
    root = Path(__file__).resolve().parent.parent
    done = subprocess.run(["make", "-n", "typ", f"BAND={band}"], cwd=root, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    assert f"signoff sim {config} lna_sp lna_noise" in done.stdout
    assert f"SIGNOFF_BAND={band} " in done.stdout and touchstone in done.stdout


def test_make_refuses_an_unknown_band():
    root = Path(__file__).resolve().parent.parent
    done = subprocess.run(["make", "-n", "typ", "BAND=9"], cwd=root, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "BAND is 24 or 17" in done.stderr
