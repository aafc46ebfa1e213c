# ------------------------------------------------------------------
# test_ramp.py    bank ramp figures on model banks
# ------------------------------------------------------------------

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erfinv

from cases import banks
from sugra import ROOT
from sugra.analysis import ramp
from sugra.analysis.ramp import RampError

RECORDS = Path(banks.__file__).parent / "ramp"
SEEDS   = range(200)


def measure(tmp_path, offsets, steps=None, **options):
    path = banks.write(tmp_path / "bank_ramp.txt", offsets, steps, **options)
    values, notes = ramp.analyse(path, banks.VREF, banks.VDD)
    return dict(values), notes


def record(name):
    values, notes = ramp.analyse(RECORDS / name, banks.VREF, banks.VDD)
    return dict(values), notes


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "sugra.analysis.ramp", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def printed(output):
    figures = {}
    for line in output.splitlines():
        if not line.startswith("note:"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def on_grid(offsets):
    # Halfway between 1 mV samples, so the midpoint rule reads them exactly
    return (np.floor(np.asarray(offsets) * 1e3) + 0.5) * 1e-3


def loaded(tmp_path):
    return ramp.read(tmp_path / "bank_ramp.txt", banks.VDD)


# ------------------------------------------------------------------
# Table shapes
# ------------------------------------------------------------------

def test_sample_run_has_no_falling_figures(tmp_path):
    values, _ = measure(tmp_path, banks.drawn(5))
    assert not loaded(tmp_path).falling
    assert list(values)[:4] == ["sigma_mv", "mean_offset_mv", "censored_units", "toggled_units"]
    assert not {"mean_offset_down_mv", "memory_mv_worst"} & set(values)
    assert "fit_sigma_mv" in values


def test_nominal_run_adds_the_falling_figures(tmp_path):
    values, _ = measure(tmp_path, banks.drawn(5), falling=True)
    table = loaded(tmp_path)
    assert table.falling
    assert np.allclose(table.down_vin, table.up_vin[-2::-1])
    assert {"mean_offset_down_mv", "memory_mv_worst"} <= set(values)


# ------------------------------------------------------------------
# Midpoint rule
# ------------------------------------------------------------------
# The short form puts 8 mV between samples near vref, so the first
# sample at 1 would read 4 mV high on every unit.

@pytest.mark.parametrize("mean, steps", [
    (0.0, banks.short_ramp()),
    (0.005, banks.short_ramp()),
    (-0.005, banks.short_ramp()),
    (0.0, np.arange(-130, 131, 5) * 1e-3),
])
def test_offset_bias_over_many_banks(tmp_path, mean, steps):
    path = tmp_path / "bank_ramp.txt"
    rising, falling = [], []
    for seed in range(300):
        offsets = banks.drawn(seed, mean=mean)
        table = ramp.read(banks.write(path, offsets, steps, falling=True), banks.VDD)
        rising.append(ramp.rising_trips(table).points - banks.VREF - offsets)
        falling.append(ramp.falling_trips(table).points - banks.VREF - offsets)
    assert abs(np.mean(rising)) < 1e-4
    assert abs(np.mean(falling)) < 1e-4

    # The quantisation is still there, unit by unit
    assert np.std(rising) > 1e-3


@pytest.mark.parametrize("mean", [0.005, -0.005])
def test_mean_offset_keeps_its_sign(tmp_path, mean):
    draws = banks.drawn(7)
    offsets = on_grid(draws - np.mean(draws) + mean)
    values, _ = measure(tmp_path, offsets, banks.long_ramp())
    assert values["mean_offset_mv"] == pytest.approx(np.mean(offsets) * 1e3, abs=1e-6)
    assert values["sigma_mv"] == pytest.approx(np.std(offsets, ddof=1) * 1e3, abs=1e-6)
    assert math.copysign(1, values["mean_offset_mv"]) == math.copysign(1, mean)


@pytest.mark.parametrize("offset, up, down", [
    (0.0005, 3.5, -2.5),
    (-0.0005, 2.5, -3.5),
    (-0.0055, -2.5, -8.5),
    (0.0055, 8.5, 2.5),
])
def test_mean_offset_is_the_rising_mean(tmp_path, offset, up, down):
    # Rows one and three have the worse mean on the falling ramp
    offsets = np.full(banks.UNITS, offset)
    values, _ = measure(tmp_path, offsets, banks.long_ramp(), memory=0.006, falling=True)
    assert values["mean_offset_mv"] == pytest.approx(up, abs=1e-6)
    assert values["mean_offset_down_mv"] == pytest.approx(down, abs=1e-6)


# ------------------------------------------------------------------
# Censored units
# ------------------------------------------------------------------

def test_units_beyond_both_ends(tmp_path):
    offsets = banks.drawn(3)
    offsets[4] = -0.140
    offsets[20] = 0.150
    values, notes = measure(tmp_path, offsets)
    assert values["censored_units"] == 2
    assert notes[0] == "units beyond the ramp, placed at its ends: 4, 20"

    # Placed at the ends and the run goes on
    placed = ramp.rising_trips(loaded(tmp_path)).points - banks.VREF
    assert placed[4] == pytest.approx(-0.130)
    assert placed[20] == pytest.approx(0.130)
    assert values["sigma_mv"] == pytest.approx(np.std(placed, ddof=1) * 1e3)
    assert "fit_sigma_mv" in values
    assert "threshold_error_sigma" in values


def test_units_just_inside_both_ends(tmp_path):
    offsets = banks.drawn(3)
    offsets[4] = -0.125
    offsets[20] = 0.125
    values, notes = measure(tmp_path, offsets)
    assert values["censored_units"] == 0
    assert notes == []
    placed = ramp.rising_trips(loaded(tmp_path)).points - banks.VREF
    assert placed[4] == pytest.approx(-0.123)
    assert placed[20] == pytest.approx(0.123)


def test_unit_that_never_trips_has_no_memory():
    # Unit 12 lies at +150 mV in a nominal record without memory
    values, notes = record("never_trips.txt")
    assert values["memory_mv_worst"] == 0
    assert values["censored_units"] == 1
    assert notes[0] == "units beyond the ramp, placed at its ends: 12"
    table = ramp.read(RECORDS / "never_trips.txt", banks.VDD)
    assert ramp.rising_trips(table).points[12] - banks.VREF == pytest.approx(0.130)
    assert ramp.falling_trips(table).points[12] - banks.VREF == pytest.approx(0.130)


def test_unit_tripping_in_the_top_step():
    # Unit 20 trips at +125 mV, between the top sample and the first falling one
    values, notes = record("top_step.txt")
    assert values["memory_mv_worst"] == 0
    assert values["censored_units"] == 0
    assert notes == []
    table = ramp.read(RECORDS / "top_step.txt", banks.VDD)
    assert ramp.falling_trips(table).points[20] - banks.VREF == pytest.approx(0.123)


def test_unit_below_the_window_in_both_directions(tmp_path):
    offsets = banks.drawn(3)
    offsets[7] = -0.140
    values, _ = measure(tmp_path, offsets, falling=True)
    table = loaded(tmp_path)
    assert ramp.rising_trips(table).points[7] - banks.VREF == pytest.approx(-0.130)
    assert ramp.falling_trips(table).points[7] - banks.VREF == pytest.approx(-0.130)
    assert values["censored_units"] == 1
    assert values["memory_mv_worst"] == 0


def test_unit_censored_on_the_falling_ramp_only(tmp_path):
    # A memory of 20 mV moves the falling trip of a unit at -125 mV below
    # the window, and that unit is left out of memory_mv_worst
    offsets = banks.drawn(3)
    offsets[9] = -0.125
    memory = np.zeros(banks.UNITS)
    memory[9] = 0.020
    values, _ = measure(tmp_path, offsets, memory=memory, falling=True)
    assert values["censored_units"] == 1
    assert values["memory_mv_worst"] == 0


def test_every_unit_beyond_the_ramp(tmp_path):
    values, notes = measure(tmp_path, np.full(banks.UNITS, 0.150), falling=True)
    assert values["censored_units"] == banks.UNITS
    assert values["sigma_mv"] == 0
    assert values["mean_offset_mv"] == pytest.approx(130)
    assert "memory_mv_worst" not in values
    assert "memory_mv_worst is left out" in notes[1]
    assert "sigma_mv is 0" in notes[2]


def test_bank_split_beyond_both_ends(tmp_path):
    # n_H stays at 15 over the whole ramp, so the likelihood widens the
    # normal until it meets its bound, and the run still gives figures
    offsets = np.concatenate([np.full(15, -0.200), np.full(16, 0.200)])
    values, notes = measure(tmp_path, offsets)
    assert values["censored_units"] == banks.UNITS
    assert values["sigma_mv"] == pytest.approx(np.std([-130] * 15 + [130] * 16, ddof=1))
    assert abs(values["fit_sigma_error_pct"]) < 6
    assert notes[-1] == "the fit of Eq. 5 stopped at a bound of its centre or sigma"


# ------------------------------------------------------------------
# Toggles
# ------------------------------------------------------------------
# Unit 5 trips at +10 mV, between the short-form samples 13 (+4 mV)
# and 14 (+12 mV).

def toggled_bank(tmp_path, toggles):
    offsets = banks.drawn(11)
    offsets[5] = 0.010
    values, notes = measure(tmp_path, offsets, toggles=toggles, falling=True)
    trip = ramp.rising_trips(loaded(tmp_path)).points[5] - banks.VREF
    return values, notes, trip


def test_unit_changing_once_is_not_toggled(tmp_path):
    values, notes, trip = toggled_bank(tmp_path, [])
    assert values["toggled_units"] == 0
    assert trip == pytest.approx(0.008)


def test_unit_toggling_twice(tmp_path):
    values, notes, trip = toggled_bank(tmp_path, [("up", 0, 5)])
    assert values["toggled_units"] == 1
    assert values["censored_units"] == 0
    assert notes[0] == "units that change more than once in a direction: 5"
    assert trip == pytest.approx(0.008)


def test_unit_with_a_glitch_below_its_trip(tmp_path):
    values, _, trip = toggled_bank(tmp_path, [("up", 8, 5)])
    assert values["toggled_units"] == 1
    assert trip == pytest.approx(0.008)


def test_unit_toggling_in_both_directions_counts_once(tmp_path):
    values, _, _ = toggled_bank(tmp_path, [("up", 8, 5), ("down", 20, 5), ("down", 3, 12)])
    assert values["toggled_units"] == 2


def test_fit_takes_a_count_that_falls(tmp_path):
    # Unit 5 is 1 at sample 6 only, below every trip of the bank, so n_H
    # falls back to 0 at sample 7. The pooled count leaves half a unit at
    # -52 mV, 3.5 sigma out, which widens the fit by about 5%.
    base, _, _ = toggled_bank(tmp_path, [])
    values, _, _ = toggled_bank(tmp_path, [("up", 6, 5)])
    counts = np.count_nonzero(loaded(tmp_path).up_hits, axis=1)
    assert np.any(np.diff(counts) < 0)
    assert values["sigma_mv"] == base["sigma_mv"]
    assert values["fit_sigma_mv"] == pytest.approx(base["fit_sigma_mv"], rel=0.1)
    assert math.isfinite(values["threshold_error_sigma"])


def test_monotone_count_pools_a_fall():
    counts = np.array([0, 1, 3, 2, 2, 5, 4, 6])
    assert np.allclose(ramp.monotone(counts), [0, 1, 7 / 3, 7 / 3, 7 / 3, 4.5, 4.5, 6])


# ------------------------------------------------------------------
# Polarity
# ------------------------------------------------------------------

def test_inverted_record_is_refused():
    with pytest.raises(RampError, match="hit falls as vin rises on 31 of 31 units"):
        record("inverted.txt")


@pytest.mark.parametrize("inverted, refused", [(15, False), (16, True)])
def test_inverted_units_against_half_the_bank(tmp_path, inverted, refused):
    offsets = banks.drawn(4)
    if refused:
        with pytest.raises(RampError, match=f"on {inverted} of 31 units, the hit polarity"):
            measure(tmp_path, offsets, inverted=range(inverted))
    else:
        values, _ = measure(tmp_path, offsets, inverted=range(inverted))
        assert values["censored_units"] == inverted


# A glitch at each end puts a unit at 1 on the first sample and at 0 on
# the last, which those two samples alone read as an inverted hit

def glitches(units):
    last = len(banks.short_ramp()) - 1
    return [("up", sample, unit) for unit in units for sample in (0, last)]


def test_glitch_at_both_ends_keeps_the_polarity(tmp_path):
    values, _ = measure(tmp_path, banks.drawn(4), toggles=glitches(range(16)))
    table = loaded(tmp_path)
    assert np.all(table.up_hits[0, :16] & ~table.up_hits[-1, :16])
    ramp.polarity(table)
    assert values["toggled_units"] == 16


def test_inverted_record_with_glitches_at_both_ends_is_refused(tmp_path):
    # 0 at the first sample and 1 at the last on every unit, 1 to 0 between
    with pytest.raises(RampError, match="on 31 of 31 units, the hit polarity is inverted"):
        measure(tmp_path, banks.drawn(4), toggles=glitches(range(banks.UNITS)),
                inverted=range(banks.UNITS))


@pytest.mark.parametrize("inverted, refused", [(15, False), (16, True)])
def test_glitched_units_against_half_the_bank(tmp_path, inverted, refused):
    # Every unit glitches at both ends, so the normal ones read 1 first and 0 last
    options = dict(toggles=glitches(range(banks.UNITS)), inverted=range(inverted))
    if refused:
        with pytest.raises(RampError, match=f"on {inverted} of 31 units, the hit polarity"):
            measure(tmp_path, banks.drawn(4), **options)
    else:
        values, _ = measure(tmp_path, banks.drawn(4), **options)
        assert values["toggled_units"] == banks.UNITS


def test_command_refuses_an_inverted_record():
    run = command(RECORDS / "inverted.txt", "--vref", banks.VREF, "--vdd", banks.VDD)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "polarity is inverted" in run.stderr


# ------------------------------------------------------------------
# Spread floor
# ------------------------------------------------------------------
# Two samples a step s apart inside the 8 mV step below vref. Unit 0
# trips in the first, the others in the second, so sigma_mv is
# s / sqrt(31). Steps this fine are not a bench grid, only a probe of
# the floor.

@pytest.mark.parametrize("ratio, zero", [(0.98, True), (1.02, False)])
def test_spread_floor(tmp_path, ratio, zero):
    step = ratio * ramp.SPREAD_FLOOR * math.sqrt(banks.UNITS)
    start = -0.004
    steps = np.sort(np.concatenate([banks.short_ramp(), [start + step, start + 2 * step]]))
    offsets = np.full(banks.UNITS, start + 1.5 * step)
    offsets[0] = start + 0.5 * step
    values, notes = measure(tmp_path, offsets, steps)
    if zero:
        assert values["sigma_mv"] == 0
        assert "sigma_mv is 0" in notes[0]
    else:
        assert values["sigma_mv"] == pytest.approx(ratio * ramp.SPREAD_FLOOR * 1e3, rel=1e-3)
        assert "too few for the fit" in notes[0]


# ------------------------------------------------------------------
# Nominal run
# ------------------------------------------------------------------

def test_every_unit_at_one_sample(tmp_path):
    values, notes = measure(tmp_path, np.zeros(banks.UNITS), falling=True)
    assert values["sigma_mv"] == 0
    assert values["mean_offset_mv"] == pytest.approx(0, abs=1e-9)
    assert values["memory_mv_worst"] == 0
    assert not {"fit_sigma_mv", "fit_normal_sigma_mv", "fit_centre_mv", "fit_sigma_error_pct",
                "threshold_error_sigma"} & set(values)
    assert "sigma_mv is 0" in notes[0]


def test_every_unit_at_a_sample_far_from_vref():
    # Every unit trips at +67 mV, where 31 equal offsets give np.std 2.8e-17
    values, notes = record("one_sample.txt")
    assert values["sigma_mv"] == 0
    assert values["mean_offset_mv"] == pytest.approx(67)
    assert values["censored_units"] == 0
    assert notes == ["every unit trips at the same rising sample, so sigma_mv is 0 and "
                     "the fit of Eq. 5 and its figures are left out"]


def test_nominal_command_exits_zero(tmp_path):
    path = banks.write(tmp_path / "bank_ramp.txt", np.full(banks.UNITS, 0.002), falling=True)
    run = command(path, "--vref", banks.VREF, "--vdd", banks.VDD)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[:3] == ["sigma_mv = 0.0000", "mean_offset_mv = 0.0000", "censored_units = 0"]
    assert "fit_sigma_mv" not in run.stdout
    assert lines[-1].startswith("note: every unit trips at the same rising sample")


@pytest.mark.parametrize("groups, fitted", [(2, False), (3, True)])
def test_fit_needs_two_samples_between_the_ends(tmp_path, groups, fitted):
    # Groups 8 mV apart leave groups - 1 samples with 0 < n_H < 31
    offsets = np.array_split(np.zeros(banks.UNITS), groups)
    offsets = np.concatenate([part + 0.008 * index for index, part in enumerate(offsets)])
    values, notes = measure(tmp_path, offsets - 0.008)
    assert values["sigma_mv"] > 0
    assert ("fit_sigma_mv" in values) == fitted
    assert any("too few for the fit" in note for note in notes) != fitted


# ------------------------------------------------------------------
# Memory
# ------------------------------------------------------------------

def test_memory_recovered(tmp_path):
    offsets = on_grid(banks.drawn(5))
    values, _ = measure(tmp_path, offsets, banks.long_ramp(), memory=0.006, falling=True)
    assert values["memory_mv_worst"] == pytest.approx(6, abs=1e-6)
    assert values["mean_offset_mv"] - values["mean_offset_down_mv"] == pytest.approx(6, abs=1e-6)
    assert values["mean_offset_mv"] == pytest.approx(np.mean(offsets) * 1e3 + 3, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.004, 0.008), (0.008, 0.004), (0.008, -0.010), (-0.010, 0.008)])
def test_worst_memory_of_one_unit(tmp_path, first, second):
    # Falling trips taken from a second bank, so that one may lie above the rising trip
    rising = on_grid(banks.drawn(5))
    falling = rising.copy()
    falling[[3, 17]] -= first, second
    up, up_hits, _, _ = banks.decisions(rising, banks.long_ramp(), falling=True)
    _, _, down, down_hits = banks.decisions(falling, banks.long_ramp(), falling=True)
    path = tmp_path / "bank_ramp.txt"
    path.write_text(banks.table(up, up_hits, down, down_hits))
    values = dict(ramp.analyse(path, banks.VREF, banks.VDD)[0])
    assert values["memory_mv_worst"] == pytest.approx(max(abs(first), abs(second)) * 1e3, abs=1e-6)


# ------------------------------------------------------------------
# Fit of Eq. 5
# ------------------------------------------------------------------
# Thirty banks per case, each case with its own block of seeds

BIAS_CASES = {
    "15 mV":         (0.015,  0.000,   0),
    "10 mV":         (0.010,  0.000, 100),
    "25 mV":         (0.025,  0.000, 200),
    "15 mV, +4 mV":  (0.015,  0.004, 300),
    "15 mV, -3 mV":  (0.015, -0.003, 400),
}
GRIDS = {"short form": banks.short_ramp(), "1 mV": banks.long_ramp()}


@pytest.mark.parametrize("grid", GRIDS)
@pytest.mark.parametrize("case", BIAS_CASES)
def test_fit_is_unbiased_on_its_grid(tmp_path, case, grid):
    sigma, mean, first = BIAS_CASES[case]
    errors = [measure(tmp_path, banks.drawn(seed, sigma, mean), GRIDS[grid])[0]["fit_sigma_error_pct"]
              for seed in range(first, first + 30)]
    assert abs(np.mean(errors)) < 1.5


# Banks whose spread is not Gaussian, both at about 15 mV. Eq. 5 does
# not hold for them, so fit_recovery should leave +-6%. The likelihood
# fit matches the variance of the n_H histogram, which is the bank's
# own, so it reads near 0 (Design review, section 4.1, finding 13).
SPREADS = {
    "uniform": lambda rng: rng.uniform(-0.026, 0.026, banks.UNITS),
    "bimodal": lambda rng: rng.choice([-0.014, 0.014], banks.UNITS)
                           + rng.uniform(-0.0025, 0.0025, banks.UNITS),
}


@pytest.mark.xfail(strict=True, reason="listed miss: fit_recovery does not see a non-Gaussian "
                                       "spread (Design review, section 4.1, finding 13)")
@pytest.mark.parametrize("spread", SPREADS)
def test_fit_recovery_sees_a_spread_that_is_not_gaussian(tmp_path, spread):
    errors = [measure(tmp_path, SPREADS[spread](np.random.default_rng(seed)))[0]["fit_sigma_error_pct"]
              for seed in range(500, 530)]
    assert abs(np.mean(errors)) > 6


@pytest.fixture(scope="module")
def short_form_fits(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fits")
    fits = [measure(folder, banks.drawn(seed))[0] for seed in SEEDS]
    return {name: np.array([values[name] for values in fits])
            for name in ("fit_sigma_mv", "fit_normal_sigma_mv", "fit_sigma_error_pct", "sigma_mv")}


def test_fit_of_a_known_sigma_over_many_banks(short_form_fits):
    fitted = short_form_fits["fit_normal_sigma_mv"]
    assert abs(np.mean(fitted) - banks.SIGMA * 1e3) < 3 * np.std(fitted, ddof=1) / math.sqrt(len(fitted))

    # The fit_recovery row on ideal banks
    assert abs(np.mean(short_form_fits["fit_sigma_error_pct"])) < 6


@pytest.mark.parametrize("seed", [1000, 1001])
def test_fit_within_the_model_spread(tmp_path, short_form_fits, seed):
    values, _ = measure(tmp_path, banks.drawn(seed))
    fitted = short_form_fits["fit_sigma_mv"]
    assert abs(values["fit_sigma_mv"] - np.mean(fitted)) < 3 * np.std(fitted, ddof=1)
    error = short_form_fits["fit_sigma_error_pct"]
    assert abs(values["fit_sigma_error_pct"] - np.mean(error)) < 3 * np.std(error, ddof=1)
    assert values["fit_sigma_error_pct"] == pytest.approx(
        (values["fit_sigma_mv"] - values["sigma_mv"]) / values["sigma_mv"] * 100)


@pytest.mark.parametrize("sigma", [0.010, 0.025])
def test_fit_of_quantile_banks(tmp_path, short_form_fits, sigma):
    values, _ = measure(tmp_path, banks.quantiles(sigma))
    spread = np.std(short_form_fits["fit_normal_sigma_mv"], ddof=1) / (banks.SIGMA * 1e3)
    assert values["fit_normal_sigma_mv"] == pytest.approx(sigma * 1e3, rel=spread)
    assert values["fit_centre_mv"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("shift", [0.020, -0.020])
def test_fit_centre_follows_one_moved_unit(tmp_path, shift):
    base, _ = measure(tmp_path, banks.quantiles(), banks.long_ramp())
    offsets = banks.quantiles()
    offsets[banks.UNITS // 2] += shift + 0.0005
    moved, _ = measure(tmp_path, offsets, banks.long_ramp())
    change = moved["mean_offset_mv"] - base["mean_offset_mv"]
    assert change == pytest.approx((shift + 0.0005) * 1e3 / banks.UNITS, abs=1 / banks.UNITS)
    assert math.copysign(1, moved["fit_centre_mv"] - base["fit_centre_mv"]) == math.copysign(1, shift)
    assert abs(moved["fit_centre_mv"] - base["fit_centre_mv"]) > 0.1


def test_grid_sigma_adds_the_quantisation():
    # A uniform 8 mV grid adds 8^2 / 12 mV^2 to the variance of a 15 mV normal
    edges = np.arange(-200, 201, 8.0) + 0.3
    variance = ramp.grid_variance(edges, 0.0, 15.0)
    assert variance == pytest.approx(15.0 ** 2 + 8.0 ** 2 / 12, rel=1e-4)


# ------------------------------------------------------------------
# Thresholds against Eq. 7
# ------------------------------------------------------------------

def threshold_error(offsets, steps, values):
    ordered = np.sort(offsets)
    sigma = values["fit_normal_sigma_mv"] * 1e-3
    centre = values["fit_centre_mv"] * 1e-3
    worst = 0
    for nth in range(6, 27):
        trip = ordered[nth - 1]
        crossing = (steps[steps <= trip].max() + steps[steps > trip].min()) / 2
        expected = math.sqrt(2) * sigma * erfinv(2 * (nth / banks.UNITS - 0.5)) + centre
        worst = max(worst, abs(crossing - expected) / sigma)
    return worst


def test_threshold_error_of_a_quantile_bank(tmp_path):
    # n_H is a staircase that the fitted curve splits half a count from
    # each step, so even this bank reads about 0.09 sigma at the tails
    offsets = banks.quantiles()
    values, _ = measure(tmp_path, offsets, banks.long_ramp())
    assert values["threshold_error_sigma"] < 0.1
    assert values["threshold_error_sigma"] == pytest.approx(
        threshold_error(offsets, banks.long_ramp(), values), abs=1e-9)


@pytest.mark.parametrize("shift, above", [(0.0050, False), (0.0060, True)])
def test_threshold_error_near_the_limit(tmp_path, shift, above):
    offsets = banks.quantiles()
    offsets[banks.UNITS // 2 + 1:] += shift
    values, _ = measure(tmp_path, offsets, banks.long_ramp())
    assert (values["threshold_error_sigma"] > 0.2) == above
    assert values["threshold_error_sigma"] == pytest.approx(0.2, abs=0.015)
    assert values["threshold_error_sigma"] == pytest.approx(
        threshold_error(offsets, banks.long_ramp(), values), abs=1e-9)


# ------------------------------------------------------------------
# Damaged tables
# ------------------------------------------------------------------
# The good table is a nominal run on the short form: the header, 26
# rising samples and 25 falling ones.

def good_table(falling=True, steps=None):
    steps = banks.short_ramp() if steps is None else steps
    return banks.table(*banks.decisions(banks.drawn(2), steps, falling=falling))


def edit(line_index, change, **options):
    def damaged():
        lines = good_table(**options).splitlines()
        lines[line_index] = change(lines[line_index])
        return "\n".join(line for line in lines if line is not None) + "\n"
    return damaged


def drop_direction(direction):
    return lambda: "".join(line + "\n" for line in good_table().splitlines()
                           if not line.startswith(direction))


def keep_samples(count, falling=3):
    def damaged():
        header, *lines = good_table().splitlines()
        up = [line for line in lines if line.startswith("up")]
        kept = np.linspace(0, len(up) - 1, count).round().astype(int)
        rows = [up[index] for index in kept]
        rows += [line.replace("up", "down", 1) for line in rows[::-1][:falling]]
        return "\n".join([header] + rows) + "\n"
    return damaged


def swap_lines(first, second):
    def damaged():
        lines = good_table().splitlines()
        lines[first], lines[second] = lines[second], lines[first]
        return "\n".join(lines) + "\n"
    return damaged


def replace_field(line_index, field, text):
    return edit(line_index, lambda line: " ".join(
        text if index == field else value for index, value in enumerate(line.split())))


def split_blocks():
    header, *lines = good_table().splitlines()
    return "\n".join([header] + lines[:5] + lines[-1:] + lines[5:-1]) + "\n"


def falling_first():
    header, *lines = good_table().splitlines()
    return "\n".join([header] + [line for line in lines if line.startswith("down")]
                     + [line for line in lines if line.startswith("up")]) + "\n"


DAMAGED = {
    "empty":             (lambda: "", "missing header"),
    "missing header":    (lambda: good_table().split("\n", 1)[1], "missing header"),
    "hit out of order":  (replace_field(0, 4, "hit7"), "not hit0 to hit30"),
    "missing sample":    (edit(40, lambda line: None), "do not retrace"),
    "missing rising sample": (edit(10, lambda line: None, falling=False), "a sample is missing"),
    "missing long-form sample": (edit(100, lambda line: None, falling=False, steps=banks.long_ramp()),
                                 "a sample is missing"),
    "missing hit":       (edit(3, lambda line: line.rsplit(" ", 1)[0]), "32 columns"),
    "extra column":      (edit(3, lambda line: line + " 1.764"), "34 columns"),
    "garbled value":     (replace_field(7, 9, "1.76q"), "'1.76q' is not a number"),
    "garbled vin":       (replace_field(7, 1, "0.8.6"), "vin '0.8.6'"),
    "not a number":      (replace_field(7, 9, "nan"), "not a finite value"),
    "hit beyond the supply": (replace_field(40, 9, "17.64"),
                              "line 41: hit7 17.64 V lies outside the supply"),
    "bad direction":     (replace_field(7, 0, "dn"), "neither up nor down"),
    "no rising ramp":    (drop_direction("up"), "come before the up samples"),
    "two samples":       (keep_samples(2), "2 up samples"),
    "two falling samples": (keep_samples(3, falling=2), "2 down samples"),
    "rising out of order": (swap_lines(4, 5), "does not rise"),
    "falling out of order": (swap_lines(30, 31), "does not fall"),
    "split blocks":      (split_blocks, "split in two blocks"),
    "falling first":     (falling_first, "come before the up samples"),
}


@pytest.mark.parametrize("name", DAMAGED)
def test_damaged_table_fails(name):
    build, message = DAMAGED[name]
    with pytest.raises(RampError, match=message):
        ramp.parse(build(), banks.VDD)


def test_rising_ramp_alone_is_a_sample_run():
    table = ramp.parse(drop_direction("down")(), banks.VDD)
    assert not table.falling
    assert table.down_hits.shape == (0, banks.UNITS)


def test_three_samples_are_enough():
    table = ramp.parse(keep_samples(3)(), banks.VDD)
    assert len(table.up_vin) == len(table.down_vin) == 3


def test_falling_ramp_may_start_at_the_top():
    up, up_hits, _, _ = banks.decisions(banks.drawn(2), banks.short_ramp())
    text = banks.table(up, up_hits, up[::-1], up_hits[::-1])
    table = ramp.parse(text, banks.VDD)
    assert len(table.down_vin) == len(table.up_vin)
    assert np.allclose(ramp.falling_trips(table).points, ramp.rising_trips(table).points)


@pytest.mark.parametrize("fraction, accepted", [(0.09, True), (0.11, False)])
def test_falling_input_tolerance(fraction, accepted):
    # The smallest short-form step is 8 mV
    lines = good_table().splitlines()
    fields = lines[40].split()
    fields[1] = f"{float(fields[1]) + fraction * 0.008:.9f}"
    lines[40] = " ".join(fields)
    text = "\n".join(lines) + "\n"
    if accepted:
        ramp.parse(text, banks.VDD)
    else:
        with pytest.raises(RampError, match="do not retrace"):
            ramp.parse(text, banks.VDD)


@pytest.mark.parametrize("sample, message", [
    (0, "does not reach vref"),
    (25, "does not reach vref"),
    (6, "more than 8 mV"),
    (19, "more than 8 mV"),
])
def test_missing_rising_sample_against_vref(sample, message):
    # Samples 6 and 19 (-52 and +52 mV) leave a 16 mV step beside a 14 mV
    # one, which only the step limits about vref can tell
    lines = good_table(falling=False).splitlines()
    del lines[sample + 1]
    table = ramp.parse("\n".join(lines) + "\n", banks.VDD)
    with pytest.raises(RampError, match=message):
        ramp.figures(table, banks.VREF)


@pytest.mark.parametrize("grid", GRIDS)
def test_every_missing_rising_sample_fails(grid):
    lines = good_table(falling=False, steps=GRIDS[grid]).splitlines()
    for sample in range(len(GRIDS[grid])):
        damaged = lines[:sample + 1] + lines[sample + 2:]
        with pytest.raises(RampError, match="sample is missing"):
            ramp.figures(ramp.parse("\n".join(damaged) + "\n", banks.VDD), banks.VREF)


@pytest.mark.parametrize("level, hit", [(0.901, True), (0.900, False)])
def test_hit_threshold_at_half_vdd(level, hit):
    lines = good_table().splitlines()
    fields = lines[1].split()
    fields[2] = f"{level:.4f}"
    lines[1] = " ".join(fields)
    table = ramp.parse("\n".join(lines) + "\n", banks.VDD)
    assert table.up_hits[0, 0] == hit


@pytest.mark.parametrize("level, accepted", [
    (-ramp.RAIL - 1e-4, False),
    (-ramp.RAIL + 1e-4, True),
    (banks.VDD + ramp.RAIL - 1e-4, True),
    (banks.VDD + ramp.RAIL + 1e-4, False),
])
def test_hit_level_against_the_supply(level, accepted):
    # hit10 of the fifth rising sample, on line 6
    lines = good_table().splitlines()
    fields = lines[5].split()
    fields[12] = text = f"{level:.4f}"
    lines[5] = " ".join(fields)
    damaged = "\n".join(lines) + "\n"
    if accepted:
        table = ramp.parse(damaged, banks.VDD)
        assert table.up_hits[4, 10] == (level > banks.VDD / 2)
    else:
        with pytest.raises(RampError, match=f"line 6: hit10 {re.escape(text)} V lies outside"):
            ramp.parse(damaged, banks.VDD)


@pytest.mark.parametrize("vdd", [0.0, -1.8, float("nan")])
def test_supply_must_be_positive(vdd):
    with pytest.raises(RampError, match="not a positive supply"):
        ramp.parse(good_table(), vdd)


@pytest.mark.parametrize("vref", [0.77, 1.03, float("nan")])
def test_reference_outside_the_ramp(vref):
    with pytest.raises(RampError, match="vref"):
        ramp.figures(ramp.parse(good_table(), banks.VDD), vref)


def test_missing_file(tmp_path):
    with pytest.raises(RampError, match="no ramp table"):
        ramp.read(tmp_path / "absent.txt", banks.VDD)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

@pytest.mark.parametrize("falling", [False, True])
def test_command_prints_the_figures(tmp_path, falling):
    offsets = banks.drawn(21)
    path = banks.write(tmp_path / "bank_ramp.txt", offsets, falling=falling)
    run = command(path, "--vref", banks.VREF, "--vdd", banks.VDD)
    assert run.returncode == 0, run.stderr
    figures = printed(run.stdout)
    values, _ = ramp.analyse(path, banks.VREF, banks.VDD)
    assert list(figures) == [name for name, _ in values]
    assert ("memory_mv_worst" in figures) == falling
    for name, value in values:
        assert figures[name] == pytest.approx(value, abs=1e-4)


@pytest.mark.parametrize("name", ["missing sample", "garbled value", "missing hit", "missing header",
                                  "hit beyond the supply"])
def test_command_fails_on_a_damaged_table(tmp_path, name):
    build, message = DAMAGED[name]
    path = tmp_path / "bank_ramp.txt"
    path.write_text(build())
    run = command(path, "--vref", banks.VREF, "--vdd", banks.VDD)
    assert run.returncode != 0
    assert run.stdout == ""
    assert message in run.stderr


def test_command_fails_on_a_missing_file(tmp_path):
    run = command(tmp_path / "absent.txt", "--vref", banks.VREF, "--vdd", banks.VDD)
    assert run.returncode != 0
    assert "no ramp table" in run.stderr
