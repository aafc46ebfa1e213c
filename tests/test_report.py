# ------------------------------------------------------------------
# test_report.py    datasheet figures from sign-off runs
# ------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from sugra import ROOT, report

SAMPLE = ROOT / "tests" / "cases" / "bank_ramp_tt_sample.txt"


def runs(tmp_path, count=report.SAMPLES):
    for seed in range(1, count + 1):
        folder = tmp_path / f"tt_sample_{seed}"
        folder.mkdir()
        shutil.copy(SAMPLE, folder / "bank_ramp.txt")
    return tmp_path


def test_figures_of_thirty_runs(tmp_path):
    ramps = report.tables(runs(tmp_path), "tt", 1.8)
    values = report.offsets(ramps)
    assert values.shape == (30, 31)
    assert np.all(values == values[0])
    report.main(["--runs", str(tmp_path), "--run", "test", "--out", str(tmp_path / "figures")])
    assert (tmp_path / "figures" / "sflash_offsets.png").stat().st_size > 0
    assert (tmp_path / "figures" / "sflash_transfer.png").stat().st_size > 0


def test_missing_sample_fails(tmp_path):
    folder = runs(tmp_path)
    shutil.rmtree(folder / "tt_sample_17")
    with pytest.raises(report.ReportError, match="sample 17"):
        report.tables(folder, "tt", 1.8)


def test_garbled_table_fails(tmp_path):
    folder = runs(tmp_path)
    path = folder / "tt_sample_3" / "bank_ramp.txt"
    path.write_text(path.read_text().replace("0.784", "O.784", 1))
    with pytest.raises(SystemExit):
        report.main(["--runs", str(folder), "--run", "test", "--out", str(tmp_path / "figures")])
