"""The band as a parameter: SIGNOFF_BAND in the posts, .param band in the decks."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aqunel import band, backoff, datasheet, intermod, model_bench, model_report, post, report, strong
from aqunel.band import BandError

from conftest import CASES, GRID

ROOT = Path(__file__).resolve().parent.parent
PAD_DB = 20 * math.log10(2)
# the top level of each band and the names of its subcircuits, as the decks instantiate them
TOPS = {"spice/aqunel.spice": ("aqunel", "aqunel_front", "aqunel_back"),
        "spice/aqunel17.spice": ("aqunel17", "aqunel17_front", "aqunel17_back")}
# every deck that instantiates the top level or its halves; the stage-level block benches stay at 24 GHz
TOP_DECKS = ["lna_sp", "lna_noise", "lna_noise_band", "lna_tone", "lna_mismatch", "bias_step", "bias_loop",
             "power_up", "lna_strong", "two_tone", "backoff"]
MODEL_DECKS = ["back_small", "back_tone", "front_small", "front_tone", "lna_small"]


# reading the band

def test_unset_is_24(monkeypatch):
    monkeypatch.delenv(band.VARIABLE, raising=False)
    assert band.band_ghz() == 24
    # exactly the figures of the 24 GHz constants that the band replaced
    assert band.center() == 24e9
    assert band.match_band() == (23.5e9, 24.5e9)
    assert band.top_level() == ("spice/aqunel.spice", "aqunel")


@pytest.mark.parametrize("text, ghz", [("24", 24), ("17", 17), ("17.0", 17), (" 24 ", 24)])
def test_known_bands(monkeypatch, text, ghz):
    monkeypatch.setenv(band.VARIABLE, text)
    assert band.band_ghz() == ghz
    assert band.center() == ghz * 1e9
    assert band.match_band() == (ghz * 1e9 - 0.5e9, ghz * 1e9 + 0.5e9)


def test_17_reads_the_17_ghz_top_level(monkeypatch):
    monkeypatch.setenv(band.VARIABLE, "17")
    assert band.match_band() == (16.5e9, 17.5e9)
    assert band.top_level() == ("spice/aqunel17.spice", "aqunel17")
    assert intermod.band_tones() == (16.9e9, 17.1e9)
    assert datasheet.noise_band() == (13e9, 21e9)


def test_a_mapping_can_stand_for_the_environment():
    assert band.band_ghz({}) == 24
    assert band.band_ghz({band.VARIABLE: "17"}) == 17


@pytest.mark.parametrize("text", ["20", "240", "-24", "", "24GHz", "17g", "nan", "inf", "twenty-four"])
def test_unknown_band_fails(monkeypatch, text):
    monkeypatch.setenv(band.VARIABLE, text)
    with pytest.raises(BandError, match=band.VARIABLE):
        band.band_ghz()
    for read in (band.center, band.match_band, band.top_level):
        with pytest.raises(BandError):
            read()


def test_band_error_is_a_data_error():
    # the posts turn DataError (a ValueError) into a message and exit status 1
    assert issubclass(BandError, ValueError)


# every post and command fails on an unknown band, those that read no frequency too

@pytest.fixture
def bad_band(monkeypatch):
    monkeypatch.setenv(band.VARIABLE, "20")


@pytest.mark.parametrize("argv", [["lna_sp"], ["lna_noise"], ["lna_tone"], ["lna_mismatch"], ["bias_loop"],
                                  ["power_up"], ["bias_step", "--edge", "100n"]])
def test_every_post_fails_on_an_unknown_band(bad_band, capsys, tmp_path, argv):
    status = post.main([argv[0], str(tmp_path), *argv[1:]])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert "SIGNOFF_BAND=20 is no band" in captured.err


@pytest.mark.parametrize("main, argv", [
    (strong.main, ["{folder}"]),
    (intermod.main, ["{folder}", "--levels=-40,-30", "--segment", "13n", "--window", "10n"]),
    (backoff.main, ["point", "{folder}"]),
    (datasheet.main, ["{folder}", "--noise-band"]),
    (model_bench.main, ["{folder}"]),
    (model_report.main, ["{folder}"]),
])
def test_other_readers_fail_on_an_unknown_band(bad_band, capsys, tmp_path, main, argv, wrdata_writer):
    # a folder that the reader would take at 24 GHz, so only the band can fail it
    grid = np.linspace(20e9, 28e9, 33)
    wrdata_writer(tmp_path / "noise.txt", "frequency", grid, [("inoise_spectrum", np.full(grid.size, 1e-9)),
                                                             ("onoise_spectrum", np.full(grid.size, 1e-8))])
    assert main([word.format(folder=tmp_path) for word in argv]) == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_BAND=20 is no band" in captured.err or "SIGNOFF_BAND=20 is no band" in captured.out


# posts reading a 17 GHz run at 17 GHz

def run_at_band(deck, folder, ghz=None):
    """Run a deck of tests/cases as signoff runs a bench: a corner's band goes after the deck's own .param."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("tpad.inc", "resonant.inc"):
        shutil.copy(CASES / name, folder / name)
    text = (CASES / deck).read_text()
    if ghz is not None:
        text = re.sub(r"^\.end\s*\Z", f".param band={ghz}\n.end\n", text, flags=re.M)
        assert f".param band={ghz}\n.end" in text
    (folder / deck).write_text(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, f"ngspice {deck} failed:\n{done.stdout}\n{done.stderr}"
    return folder


def figures_of(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_noise_post_reads_a_17_ghz_run_at_17_ghz(monkeypatch, capsys, tmp_path):
    folder = run_at_band("band_noise.cir", tmp_path / "noise17", 17)
    monkeypatch.setenv(band.VARIABLE, "17")
    assert post.main(["lna_noise", str(folder)]) == 0
    # the resonant stand-in of 17 GHz is transparent at 17 GHz, so only the pad is left
    assert figures_of(capsys.readouterr().out)["nf_db"] == pytest.approx(PAD_DB, abs=0.01)


def test_a_17_ghz_run_is_not_read_at_24_ghz(capsys, tmp_path):
    folder = run_at_band("band_noise.cir", tmp_path / "noise17", 17)
    assert post.main(["lna_noise", str(folder)]) == 1
    assert "outside the grid" in capsys.readouterr().err


def test_the_deck_default_is_24_ghz(capsys, tmp_path):
    folder = run_at_band("band_noise.cir", tmp_path / "noise24")
    assert post.main(["lna_noise", str(folder)]) == 0
    assert figures_of(capsys.readouterr().out)["nf_db"] == pytest.approx(PAD_DB, abs=0.01)


def test_tone_post_reads_a_17_ghz_tone_at_17_ghz(monkeypatch, capsys, tmp_path):
    folder = run_at_band("band_tone.cir", tmp_path / "tone17", 17)
    monkeypatch.setenv(band.VARIABLE, "17")
    assert post.main(["lna_tone", str(folder)]) == 0
    assert figures_of(capsys.readouterr().out)["gain_db"] == pytest.approx(-PAD_DB, abs=0.02)


def at(frequency):
    return int(np.flatnonzero(np.isclose(GRID, frequency))[0])


@pytest.fixture
def band_edges(tmp_path, ac_setting, balanced, make_two_port):
    """Two settings whose Sdd21 is 4 at 17 GHz and 2 elsewhere, with an Sdd11 peak of 0.5 at 16.5 GHz."""
    gain = np.full(len(GRID), 2.0, dtype=complex)
    gain[at(17e9)] = 4.0
    match = np.full(len(GRID), 0.1, dtype=complex)
    match[at(16.5e9)] = 0.5
    for index, setting in enumerate(("agc0", "agc1")):
        dd = make_two_port(s11=match, s21=gain / 2**index, s12=0.01)
        cc = make_two_port(s11=0.1, s21=0.05, s12=0.01)
        ac_setting(tmp_path, setting, balanced(dd, cc))
    return tmp_path


def test_lna_sp_reads_the_17_ghz_match_band(monkeypatch, capsys, band_edges):
    monkeypatch.setenv(band.VARIABLE, "17")
    assert post.main(["lna_sp", str(band_edges)]) == 0
    out = capsys.readouterr().out
    values = figures_of(out)
    assert values["s21_db"] == pytest.approx(20 * math.log10(4))
    assert values["s11_db"] == pytest.approx(20 * math.log10(0.5))
    assert "s11_db worst in agc0 (dd) at 16.500 GHz" in out


def test_lna_sp_at_24_ghz_misses_the_17_ghz_band(capsys, band_edges):
    assert post.main(["lna_sp", str(band_edges)]) == 0
    values = figures_of(capsys.readouterr().out)
    assert values["s21_db"] == pytest.approx(20 * math.log10(2))
    assert values["s11_db"] == pytest.approx(20 * math.log10(0.1))


def test_report_names_the_17_ghz_band(monkeypatch, band_edges):
    monkeypatch.setenv(band.VARIABLE, "17")
    _, lines = report.build_report(band_edges)
    assert lines[0] == "Aqunel, setting agc0, at 17.000 GHz (worst Sdd22 over 16.5 to 17.5 GHz)"


# the decks

@pytest.mark.parametrize("path", [ROOT / "benches" / f"{name}.sp" for name in TOP_DECKS]
                         + [ROOT / "benches" / "model" / f"{name}.sp" for name in MODEL_DECKS], ids=lambda path: path.stem)
def test_deck_takes_the_band(path):
    text = path.read_text()
    lines = text.splitlines()
    for top in TOPS:
        assert f".include $ROOT/{top}" in lines, f"{path.name} does not include {top}"
    # the default band, ahead of every instance
    default = lines.index(".param band=24")
    instances = [index for index, line in enumerate(lines)
                 if re.match(r"^x\S+ .* aqunel(17)?(_front|_back)?\b", line, re.I)]
    assert instances and default < min(instances)
    # every instance of a top level stands in a .if on the band, 24 GHz first so that its mismatch draws
    # come first, and 17 GHz after .else
    for index in instances:
        line = lines[index]
        if re.search(r" aqunel17(_front|_back)?\b", line):
            assert lines[index - 1] == ".else" and lines[index + 1] == ".endif"
        else:
            assert lines[index - 1] == ".if (band != 17)" and lines[index + 1] == ".else"
            twin = lines[index + 2]
            assert twin == re.sub(r" aqunel(_front|_back)?\b", lambda found: f" aqunel17{found[1] or ''}", line)
    # tones follow the band inside the B-source expression
    for tone in re.findall(r"sin\(2\*pi\*(.*?)\*time\)", text):
        assert "band*1e9" in tone, f"{path.name}: a tone at {tone}"
    # no frequency of the 24 GHz band is left written out, comments apart
    code = "\n".join(line for line in lines if not line.startswith("*"))
    for number in ("24G", "24e9", "23.5G", "24.5G", "23.9e9", "24.1e9", "20G", "28G"):
        assert not re.search(rf"(?<![\w.]){re.escape(number)}\b", code, re.I), f"{path.name} holds {number}"


def test_block_benches_stay_as_they_are():
    for name in ("stage1_block", "stage2_block", "agc_block", "bias_block"):
        assert "band" not in (ROOT / "benches" / f"{name}.sp").read_text()


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


@pytest.mark.parametrize("ghz", [None, "17", "24"])
def test_model_deck_carries_the_band_last(signoff_files, monkeypatch, ghz):
    if ghz is not None:
        monkeypatch.setenv(band.VARIABLE, ghz)
    text = model_bench.deck_text("front_tone", {"seg": 6e-9})
    assert "$ROOT" not in text
    assert f".include {ROOT}/spice/aqunel17.spice" in text
    tail = text.rstrip().splitlines()[-3:]
    assert tail == [f".param band={ghz or 24}", ".param seg=6e-09", ".end"]
    assert text.index(".param band=24") < text.index(f".param band={ghz or 24}\n.param seg")


def test_each_band_names_its_configuration(monkeypatch):
    monkeypatch.delenv("SIGNOFF_BAND", raising=False)
    assert band.configuration() == "signoff/aqunel.toml"
    monkeypatch.setenv("SIGNOFF_BAND", "17")
    assert band.configuration() == "signoff/aqunel17.toml"
    for path in band.CONFIGS.values():
        assert (Path(__file__).resolve().parent.parent / path).is_file()
