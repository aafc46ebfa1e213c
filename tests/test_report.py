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


# ------------------------------------------------------------------
# Trend along the row
# ------------------------------------------------------------------

def synthetic(slope_mv, sigma_mv=14.0, banks=30, units=31, seed=7):
    """Offsets (V) of banks whose units drift slope_mv per place, with normal scatter."""
    rng = np.random.default_rng(seed)
    places = np.arange(units)
    values = 3.0 + slope_mv * places + rng.normal(0.0, sigma_mv, (banks, units))
    return values * 1e-3


def analytic_error(sigma_mv, banks=30, units=31):
    places = np.tile(np.arange(units), banks)
    return sigma_mv / np.sqrt(np.sum((places - places.mean()) ** 2))


def test_trend_finds_a_known_slope():
    result = report.trend(synthetic(0.1))
    assert result.points == 930
    assert abs(result.slope - 0.1) < 3 * result.error
    assert result.error == pytest.approx(analytic_error(14.0), rel=0.1)
    # intercept error sigma * sqrt(1/n + mean place^2 / Sxx), Sxx = 30 * 2480
    assert result.intercept == pytest.approx(3.0, abs=3 * 14.0 * np.sqrt(1 / 930 + 15 ** 2 / 74400))


def test_trend_finds_a_known_slope_over_seeds():
    # the slope found lies within 3 standard errors in every seed, and
    # the standard error within 10% of sigma / sqrt(Sxx) in every seed
    expected = analytic_error(14.0)
    for seed in range(20):
        result = report.trend(synthetic(0.1, seed=seed))
        assert abs(result.slope - 0.1) < 3 * result.error
        assert result.error == pytest.approx(expected, rel=0.1)


def test_trend_of_a_flat_row_is_zero():
    result = report.trend(synthetic(0.0, seed=11))
    assert abs(result.slope) < 3 * result.error
    assert abs(result.t) < 3


def test_place_trend_has_the_same_slope():
    values = synthetic(0.1)
    row, places = report.trend(values), report.place_trend(values)
    assert places.points == 31
    assert places.slope == pytest.approx(row.slope, rel=1e-9)
    assert places.intercept == pytest.approx(row.intercept, rel=1e-9)
    # the means scatter sigma / sqrt(30) about the line, so the error is alike
    assert places.error == pytest.approx(row.error, rel=0.35)


def test_trend_of_a_hand_worked_case():
    # offsets (mV) of 3 banks at places 0, 1, 2
    #   bank 1:  0  1  2
    #   bank 2:  1  1  4
    #   bank 3: -1  1  3
    # place means 0, 1, 3; mean place 1, mean offset 4/3
    # Sxx = 3 * (1 + 0 + 1) = 6, Sxy = 3 * (-1 * 0 + 0 * 1 + 1 * 3) = 9
    # slope = 9 / 6 = 1.5 mV per place, intercept = 4/3 - 1.5 = -1/6 mV
    # line at the places: -1/6, 4/3, 17/6; residuals (in 1/6 mV)
    #   bank 1:  1 -2 -5
    #   bank 2:  7 -2  7
    #   bank 3: -5 -2  1
    # SSR = (30 + 102 + 30) / 36 = 4.5, s^2 = 4.5 / (9 - 2) = 9/14
    # standard error = sqrt(s^2 / Sxx) = sqrt(3/28) = 0.327327 mV
    # Place means: residuals 1/6, -1/3, 1/6, SSR = 1/6, s^2 = 1/6 over
    # 3 - 2 = 1, Sxx = 2, standard error = sqrt(1/12) = 0.288675 mV
    values = np.array([[0, 1, 2], [1, 1, 4], [-1, 1, 3]]) * 1e-3
    result = report.trend(values)
    assert result.points == 9
    assert result.slope == pytest.approx(1.5)
    assert result.intercept == pytest.approx(-1 / 6)
    assert result.error == pytest.approx(np.sqrt(3 / 28))
    assert result.t == pytest.approx(1.5 / np.sqrt(3 / 28))
    places = report.place_trend(values)
    assert places.points == 3
    assert places.slope == pytest.approx(1.5)
    assert places.intercept == pytest.approx(-1 / 6)
    assert places.error == pytest.approx(np.sqrt(1 / 12))


@pytest.mark.parametrize("values", [
    np.array([]),                        # no input
    np.empty((0, 31)),                   # no banks
    np.empty((30, 0)),                   # no units
    np.zeros(31),                        # one row, not banks by units
    np.zeros((2, 3, 31)),                # one axis too many
    np.zeros((30, 1)),                   # one place, no slope
    np.array([[0.0, 1e-3]]),             # two offsets, no error
    np.array([[0.0, np.nan, 1e-3]]),     # a lost trip point
], ids=["empty", "no_banks", "no_units", "flat", "three_axes", "one_place",
        "two_offsets", "not_finite"])
def test_trend_of_a_missing_input_fails(values):
    with pytest.raises(report.ReportError):
        report.trend(values)


def test_place_trend_needs_three_places():
    with pytest.raises(report.ReportError):
        report.place_trend(np.zeros((30, 2)))


def test_trend_figure_and_line(tmp_path, capsys):
    report.main(["--runs", str(runs(tmp_path)), "--run", "test", "--out", str(tmp_path / "figures")])
    assert (tmp_path / "figures" / "sflash_offset_trend.png").stat().st_size > 0
    printed = capsys.readouterr().out
    assert "trend over 930 units: slope " in printed
    assert "trend of the 31 place means: slope " in printed


def test_trend_resolves_a_slope_above_its_scatter():
    # at 2 mV scatter the error is 2 / sqrt(74400) = 0.0073 mV, so 0.1 mV
    # per place stands some 14 errors clear of zero
    result = report.trend(synthetic(0.1, sigma_mv=2.0))
    assert abs(result.slope - 0.1) < 3 * result.error
    assert result.error == pytest.approx(analytic_error(2.0), rel=0.1)
    assert result.t > 5
