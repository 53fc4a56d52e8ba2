import pytest

from aqunel import mismatch
from aqunel.wrdata import DataError


def lay_out(out, corner, rows, logs=None):
    """A signoff sim --out folder with values.csv and one clean log per sample."""
    spec = out / corner / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for (row, bench), values in rows.items():
        for index, value in enumerate(values, start=1):
            lines.append(f"{row},{corner} sample {index},{value},dB,schematic")
            folder = spec / bench / f"{corner}_sample_{index}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.log").write_text((logs or {}).get((bench, index), "Note: done\n"))
    (spec / "values.csv").write_text("\n".join(lines) + "\n")


@pytest.fixture
def runs(tmp_path):
    rejection = [float(value) for value in range(11, 31)]  # 11 .. 30 dB
    lay_out(tmp_path, "tt", {("cmrr_mismatch", "lna_mismatch"): rejection,
                             ("gain_mismatch", "lna_mismatch"): [20.0, 22.0] * 10})
    lay_out(tmp_path, "slow_hot", {("gain_mismatch", "lna_mismatch"): [17.0, 16.0, 18.0],
                                   ("nf_mismatch", "lna_noise"): [4.5, 4.3, 4.4]})
    return tmp_path


def test_table_of_known_samples(runs):
    text = "\n".join(mismatch.report(runs, 20, 3))
    assert "| Worst | 11.0 |" in text
    assert "| Median | 20.5 |" in text
    assert "| Tenth percentile | 12.9 |" in text
    assert "| Samples under 20 dB | 9 of 20 |" in text
    assert "| Sdd21 at 24 GHz, slow_hot | 16.00 | 17.00 | 18.00 | 1.00 | dB |" in text
    assert "| NF at 24 GHz, slow_hot | 4.30 | 4.40 | 4.50 | 0.10 | dB |" in text
    assert (runs / "table.md").is_file()


def test_missing_sample_fails(runs):
    with pytest.raises(DataError, match="no value for samples \\[21\\]"):
        mismatch.report(runs, 21, 3)


def test_failed_simulation_fails(runs):
    log = runs / "slow_hot" / "spec" / "lna_noise" / "slow_hot_sample_2" / "run.log"
    log.write_text("Error: The operating point could not be simulated successfully.\n")
    with pytest.raises(DataError, match="simulation failed"):
        mismatch.report(runs, 20, 3)
    assert mismatch.main([str(runs), "--samples", "20", "--hot-samples", "3"]) == 1
