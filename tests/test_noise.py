# ------------------------------------------------------------------
# test_noise.py    noise bench arithmetic
# ------------------------------------------------------------------

import math
import shutil
import subprocess

import numpy as np
import pytest
from scipy import stats

from sugra.analysis.noise import (MULTIPLES, NoiseError, band_power, count_hits,
                                  integration_time, main, noise_ratio, probit_fit,
                                  probit_levels, read_figures, read_table,
                                  relative_error_pct, simulate, trnoise_amplitude)

GRID = np.logspace(3, 11, 401)


def drawn(sigma, offset, cycles, seed):
    levels = [offset + multiple * sigma for multiple in MULTIPLES]
    rng = np.random.default_rng(seed)
    hits = rng.binomial(cycles, stats.norm.cdf((np.array(levels) - offset) / sigma))
    return levels, hits


# ------------------------------------------------------------------
# Band power
# ------------------------------------------------------------------

def test_flat_density_over_one_gigahertz():
    # t_int = 0.5 ns, band 1 / (2 * 0.5 ns) = 1 GHz
    # 1e-12 V^2/Hz * (1 GHz - 1 kHz) = 0.999999e-3 V^2, 31.6228 mV rms
    t_int = 0.5e-9
    power = band_power(GRID, np.full(GRID.size, 1e-12), 1e3, 1 / (2 * t_int))
    assert power == pytest.approx(0.999999e-3, rel=1e-9)
    assert math.sqrt(power) * 1e3 == pytest.approx(31.6228, abs=1e-4)


def test_flicker_density_between_grid_points():
    # 1e-9 / f from 1 kHz to 0.6 GHz is 1e-9 * ln(6e5) = 1.33047e-8 V^2
    power = band_power(GRID, 1e-9 / GRID, 1e3, 0.6e9)
    assert power == pytest.approx(1.33047e-8, rel=1e-5)


def test_band_edge_at_the_last_frequency():
    assert band_power(GRID, np.full(GRID.size, 1e-12), 1e3, 1e11) == pytest.approx(1e-1, rel=1e-6)


def test_band_just_past_the_density_fails():
    with pytest.raises(NoiseError, match="outside"):
        band_power(GRID, np.full(GRID.size, 1e-12), 1e3, 1.0001e11)
    with pytest.raises(NoiseError, match="outside"):
        band_power(GRID, np.full(GRID.size, 1e-12), 0.999e3, 1e9)


def test_missing_or_bad_density_fails():
    with pytest.raises(NoiseError, match="no density"):
        band_power([], [], 1e3, 1e9)
    density = np.full(GRID.size, 1e-12)
    density[100] = np.nan
    with pytest.raises(NoiseError, match="positive"):
        band_power(GRID, density, 1e3, 1e9)
    with pytest.raises(NoiseError, match="positive"):
        band_power(GRID, np.zeros(GRID.size), 1e3, 1e9)


# ------------------------------------------------------------------
# Integration time
# ------------------------------------------------------------------

def window(first, second):
    # clk rises from 0 at 1 ns to 1.8 V at 1.05 ns, through 0.9 V at
    # 1.025 ns. The latch outputs fall from 2.1 V at 1.1 ns at 1 V/ns
    # and 0.8 V/ns, so the faster one reaches 1.8 - 0.66 = 1.14 V at
    # 1.1 + 0.96 = 2.06 ns, and t_int is 1.035 ns.
    time = np.linspace(0, 4e-9, 4001)
    clk = np.clip((time - 1e-9) / 50e-12, 0, 1) * 1.8
    fall = lambda rate: np.where(time < 1.1e-9, 2.1, 2.1 - rate * (time - 1.1e-9) * 1e9)
    outputs = {"fast": fall(1.0), "slow": fall(0.8)}
    return time, clk, outputs[first], outputs[second]


def test_window_from_the_first_output_to_fall():
    assert integration_time(*window("fast", "slow"), 1.8, 0.66) == pytest.approx(1.035e-9, abs=1e-15)


def test_window_either_output_first():
    assert integration_time(*window("slow", "fast"), 1.8, 0.66) == pytest.approx(1.035e-9, abs=1e-15)


def test_window_without_a_fall_fails():
    time, clk, outp, outn = window("fast", "slow")
    with pytest.raises(NoiseError, match="falls"):
        integration_time(time, clk, np.full(time.size, 1.8), np.full(time.size, 1.8), 1.8, 0.66)
    with pytest.raises(NoiseError, match="clk"):
        integration_time(time, np.zeros(time.size), outp, outn, 1.8, 0.66)
    with pytest.raises(NoiseError, match="threshold"):
        integration_time(time, clk, outp, outn, 1.8, 1.8)
    with pytest.raises(NoiseError, match="waveform"):
        integration_time([], [], [], [], 1.8, 0.66)


# ------------------------------------------------------------------
# Probit fit
# ------------------------------------------------------------------

def test_fit_recovers_a_known_sigma():
    levels, hits = drawn(0.8e-3, 0.8993, 500, seed=11)
    fit = probit_fit(levels, hits, [500] * 5)
    assert abs(fit.sigma - 0.8e-3) < 3 * fit.sigma_se
    assert abs(fit.offset - 0.8993) < 3 * fit.offset_se


def test_standard_errors_at_one_sigma_spacing():
    # Levels at z = -2 to 2. The Fisher information per cycle is
    # sum of phi^2 / (P (1 - P)), times z^2 for sigma:
    #   z = 0       0.636620
    #   z = +-1     0.438629 each
    #   z = +-2     0.131115 each
    # offset: 1.776108, sigma: 2 * (0.438629 + 4 * 0.131115) = 1.926178
    # With 10^6 cycles a level, se = sigma / sqrt(10^6 * information):
    # 0.750352e-3 sigma and 0.720529e-3 sigma.
    cycles = 10**6
    levels = [0.9 + multiple * 1e-3 for multiple in MULTIPLES]
    hits = np.round(cycles * stats.norm.cdf(np.array(MULTIPLES, dtype=float)))
    fit = probit_fit(levels, hits, [cycles] * 5)
    assert fit.offset_se == pytest.approx(0.750352e-6, rel=1e-3)
    assert fit.sigma_se == pytest.approx(0.720529e-6, rel=1e-3)


def test_fit_on_exact_fractions():
    cycles = 10**7
    levels = [0.9 + multiple * 1e-3 for multiple in MULTIPLES]
    hits = np.round(cycles * stats.norm.cdf((np.array(levels) - 0.9002) / 1.3e-3))
    fit = probit_fit(levels, hits, [cycles] * 5)
    assert fit.sigma == pytest.approx(1.3e-3, rel=1e-4)
    assert fit.offset == pytest.approx(0.9002, abs=1e-8)


def test_standard_error_matches_the_spread_of_draws():
    sigmas, errors = [], []
    for seed in range(100):
        levels, hits = drawn(1e-3, 0.9, 500, seed=seed)
        fit = probit_fit(levels, hits, [500] * 5)
        sigmas.append(fit.sigma)
        errors.append(fit.sigma_se)
    assert np.std(sigmas) == pytest.approx(np.mean(errors), rel=0.25)
    assert np.mean(sigmas) == pytest.approx(1e-3, rel=0.02)


def test_levels_in_both_orders():
    levels, hits = drawn(0.8e-3, 0.8993, 500, seed=5)
    forward = probit_fit(levels, hits, [500] * 5)
    backward = probit_fit(levels[::-1], hits[::-1], [500] * 5)
    assert backward.sigma == pytest.approx(forward.sigma, rel=1e-6)
    assert backward.offset == pytest.approx(forward.offset, abs=1e-9)


def test_fewer_than_five_levels_fails():
    levels, hits = drawn(0.8e-3, 0.9, 500, seed=3)
    probit_fit(levels, hits, [500] * 5)
    with pytest.raises(NoiseError, match="4 levels"):
        probit_fit(levels[:4], hits[:4], [500] * 4)


def test_all_zero_or_all_one_fails():
    levels = [0.9 + multiple * 1e-3 for multiple in MULTIPLES]
    for hits in ([0] * 5, [500] * 5, [0, 0, 0, 500, 500]):
        with pytest.raises(NoiseError, match="0 or 1 at every level"):
            probit_fit(levels, hits, [500] * 5)


def test_falling_fraction_fails():
    levels, hits = drawn(0.8e-3, 0.9, 500, seed=3)
    with pytest.raises(NoiseError, match="does not rise"):
        probit_fit(levels, hits[::-1], [500] * 5)


def test_counts_past_the_cycles_fail():
    levels = [0.9 + multiple * 1e-3 for multiple in MULTIPLES]
    with pytest.raises(NoiseError, match="outside"):
        probit_fit(levels, [10, 100, 250, 400, 501], [500] * 5)
    with pytest.raises(NoiseError, match="outside"):
        probit_fit(levels, [-1, 100, 250, 400, 490], [500] * 5)


# ------------------------------------------------------------------
# Levels, source and ratio
# ------------------------------------------------------------------

def test_levels_about_the_trip_point():
    assert probit_levels(0.8993, 0.75e-3) == pytest.approx(
        [0.8978, 0.89855, 0.8993, 0.90005, 0.9008], abs=1e-12)
    with pytest.raises(NoiseError):
        probit_levels(0.9, 0)


def test_trnoise_amplitude():
    # 6.4e-16 V^2/Hz at 50 ps: sqrt(6.4e-16 / 1e-10) = 2.5298 mV
    assert trnoise_amplitude(6.4e-16, 50e-12) == pytest.approx(2.5298e-3, rel=1e-4)
    with pytest.raises(NoiseError):
        trnoise_amplitude(0, 50e-12)


def test_standard_error_as_a_percentage():
    assert relative_error_pct(0.0301, 0.7) == pytest.approx(4.3)
    assert relative_error_pct(0.7, 0.0301) == pytest.approx(2325.58, rel=1e-5)
    with pytest.raises(NoiseError):
        relative_error_pct(0.03, 0)


def test_ratio_of_the_two_figures():
    assert noise_ratio(0.9, 0.75) == pytest.approx(1.2)
    assert noise_ratio(0.75, 0.9) == pytest.approx(0.83333, rel=1e-5)
    with pytest.raises(NoiseError):
        noise_ratio(0.9, 0)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_trnoise_density_in_ngspice(tmp_path):
    # Means over 100 ps windows of white noise of one-sided density S
    # have a variance of S / (2 * 100 ps). 4000 windows hold that to
    # about 2%, so a factor of 2 in the sizing cannot pass. The samples
    # are 2 ps apart, because the straight lines between them lower
    # the variance of a window of only a few samples.
    density, spacing, span = 1e-12, 2e-12, 100e-12
    amplitude = trnoise_amplitude(density, spacing)
    (tmp_path / "check.sp").write_text(
        "trnoise density check\n"
        f"vnoise n 0 trnoise({amplitude} {spacing} 0 0)\n"
        "rload n 0 1k\n"
        ".control\nset num_threads=1\ntran 1p 400n 0 1p\nlinearize v(n)\n"
        "wrdata check.txt v(n)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, check=True,
                   capture_output=True)
    voltage = read_table(tmp_path / "check.txt", 2)[1:, 1]
    means = voltage[: voltage.size // 100 * 100].reshape(-1, 100).mean(axis=1)
    assert np.var(means) == pytest.approx(density / (2 * span), rel=0.15)


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def test_figures_from_the_log():
    text = "noise analysis\nsupply_v = 1.8\nvthp_v = 0.663032\ntrip_mv = -0.738525\n"
    assert read_figures(text, ["supply_v", "trip_mv"]) == {"supply_v": 1.8, "trip_mv": -0.738525}


def test_missing_or_garbled_figure_fails():
    with pytest.raises(NoiseError, match="no line for vthp_v"):
        read_figures("supply_v = 1.8\n", ["supply_v", "vthp_v"])
    with pytest.raises(NoiseError, match="not a number"):
        read_figures("trip_mv = -0.7x\n", ["trip_mv"])
    with pytest.raises(NoiseError, match="nan"):
        read_figures("trip_mv = nan\n", ["trip_mv"])


def test_garbled_table_line_fails(tmp_path):
    path = tmp_path / "unit_noise_density.txt"
    path.write_text(" 1.0e3 1.9e-6\n 1.05e3 1.8e-6 7\n")
    with pytest.raises(NoiseError, match="garbled line 2"):
        read_table(path, 2)
    path.write_text(" 1.0e3 1.9e-6\n 1.05e3 abc\n")
    with pytest.raises(NoiseError, match="garbled line 2"):
        read_table(path, 2)
    with pytest.raises(NoiseError, match="not written"):
        read_table(tmp_path / "absent.txt", 2)


def hit_table(cycles, fill=1.8):
    table = np.full((cycles + 2, 10), fill)
    table[:, 0::2] = (np.arange(cycles + 2) * 4e-9)[:, None]
    return table


def test_hits_counted_from_the_samples():
    table = hit_table(6)
    table[2:, 1] = [0, 0, 0, 0, 0, 1.8]
    table[2:, 3] = [0, 0.35, 1.8, 0, 1.8, 1.8]
    table[:2, 5] = 0
    assert count_hits(table, 6, 1.8) == ([1, 3, 6, 6, 6], [6, 6, 6, 6, 6])


def test_missing_level_or_cycle_fails():
    with pytest.raises(NoiseError, match="columns"):
        count_hits(hit_table(6)[:, :8], 6, 1.8)
    with pytest.raises(NoiseError, match="samples"):
        count_hits(hit_table(6)[:-1], 6, 1.8)


def test_unsettled_decisions_left_out_up_to_five_percent():
    # 40 cycles: 2 unsettled samples leave 38, exactly 95%, and 3 fail
    table = hit_table(40)
    table[2:4, 3] = 0.9
    table[10, 7] = 0.37
    assert count_hits(table, 40, 1.8) == ([40, 38, 40, 39, 40], [40, 38, 40, 39, 40])
    table[4, 3] = 1.44
    with pytest.raises(NoiseError, match="unsettled"):
        count_hits(table, 40, 1.8)


def test_bench_without_its_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["--cycles", "10"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nvin a 0 1\nrload a 0 1k\n"
                    ".control\nop\nwrdata out.txt v(absent)\n.endc\n.end\n")
    with pytest.raises(NoiseError, match="no such vector"):
        simulate(deck, tmp_path)

