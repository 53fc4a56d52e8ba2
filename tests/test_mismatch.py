import pytest

from aqunel import mismatch
from aqunel.wrdata import DataError


def lay_out(out, corner, benches, failed=()):
    """A signoff sim --out folder: one run folder per sample with its log and post output."""
    for bench, figures in benches.items():
        count = len(next(iter(figures.values())))
        for index in range(1, count + 1):
            folder = out / corner / "spec" / bench / f"{corner}_sample_{index}"
            folder.mkdir(parents=True)
            if (bench, index) in failed:
                (folder / "run.log").write_text("Error: The operating point could not be simulated successfully.\n")
                continue
            (folder / "run.log").write_text("Note: done\n")
            (folder / "post.log").write_text("".join(f"{name} = {values[index - 1]}\n" for name, values in figures.items()))


def make_runs(tmp_path, failed=()):
    rejection = [float(value) for value in range(11, 31)]  # 11 .. 30 dB
    lay_out(tmp_path, "tt", {"lna_mismatch": {"cmrr_mismatch_db": rejection, "gain_db": [20.0, 22.0] * 10}})
    schematic = [float(value) for value in range(21, 41)]  # 21 .. 40 dB
    for index, value in enumerate(schematic, 1):
        folder = tmp_path / "tt_schematic" / "spec" / "lna_mismatch" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("Note: done\n")
        (folder / "post.log").write_text(f"cmrr_mismatch_db = {value}\n")
    lay_out(tmp_path, "slow_hot", {"lna_mismatch": {"cmrr_mismatch_db": [30.0] * 3, "gain_db": [17.0, 16.0, 18.0]},
                                   "lna_noise": {"nf_db": [4.5, 4.3, 4.4]}}, failed)
    return tmp_path


def test_table_of_known_samples(tmp_path):
    lines, failures = mismatch.report(make_runs(tmp_path), 20, 3)
    text = "\n".join(lines)
    assert "| Worst | 11.0 | 21.0 |" in text
    assert "| Median | 20.5 | 30.5 |" in text
    assert "| Tenth percentile | 12.9 | 22.9 |" in text
    assert "| Samples under 20 dB | 9 of 20 | 0 of 20 |" in text
    assert "| Sdd21 at 24 GHz, slow_hot | 16.00 | 17.00 | 18.00 | 1.00 | dB |" in text
    assert "| NF at 24 GHz, slow_hot | 4.30 | 4.40 | 4.50 | 0.10 | dB |" in text
    assert failures == []
    assert (tmp_path / "table.md").is_file()


def test_failed_sample_is_listed_and_fails(tmp_path):
    runs = make_runs(tmp_path, failed={("lna_noise", 2)})
    lines, failures = mismatch.report(runs, 20, 3)
    assert failures == ["lna_noise at slow_hot, sample 2"]
    assert "- lna_noise at slow_hot, sample 2" in lines
    assert "| NF at 24 GHz, slow_hot | 4.40 | 4.45 | 4.50 | 0.07 | dB |" in lines
    assert mismatch.main([str(runs), "--samples", "20", "--hot-samples", "3"]) == 1


def test_missing_sample_fails(tmp_path):
    with pytest.raises(DataError, match="no ngspice log"):
        mismatch.report(make_runs(tmp_path), 21, 3)


def test_missing_figure_fails(tmp_path):
    runs = make_runs(tmp_path)
    (runs / "tt" / "spec" / "lna_mismatch" / "tt_sample_4" / "post.log").write_text("gain_db = 20\n")
    with pytest.raises(DataError, match="no single cmrr_mismatch_db"):
        mismatch.report(runs, 20, 3)


def test_missing_schematic_run_fails(tmp_path):
    runs = make_runs(tmp_path)
    for folder in sorted((runs / "tt_schematic").rglob("*"), reverse=True):
        folder.unlink() if folder.is_file() else folder.rmdir()
    with pytest.raises(DataError, match="no ngspice log"):
        mismatch.report(runs, 20, 3)
