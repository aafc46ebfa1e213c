# ------------------------------------------------------------------
# test_array_benches.py    cap_array and res_array testbenches
# ------------------------------------------------------------------

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sugra import ROOT
from sugra.analysis.noise import NoiseError, read_figures
from sugra.analysis.passives import unit_capacitance, unit_resistance

CAP_DECK = ROOT / "benches" / "cap_array.sp"
RES_DECK = ROOT / "benches" / "res_array.sp"
ARRAYS   = ROOT / "tests" / "cases" / "arrays"
LIMITS   = ROOT / "signoff" / "primitives.limits.toml"
LIBRARY  = Path("libs.tech/combined/sky130.lib.spice")

CAP_FIGURES = ["unit_ff", "ratio_error_pct", "ratio_ab_pct"]
RES_FIGURES = ["unit_ohm", "tap_error_pct", "mid_tap_pct"]
UNIT_FF     = 34.445
UNIT_OHM    = 1428.2


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def simulate(deck, cells, folder, header):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, and the array benches need it")
    title, body = deck.read_text().split("\n", 1)
    lines = [title, *header, ".include cells.spice", body]
    (folder / "run.sp").write_text("\n".join(lines))
    shutil.copy(cells, folder / "cells.spice")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return result


def ideal(params):
    return [".temp 25", ".param vdd=1.8", ".param " + " ".join(f"{k}={v}" for k, v in params.items())]


def figures(result, names):
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return read_figures(result.stdout, names)


def no_figures(result, names):
    assert result.returncode != 0
    with pytest.raises(NoiseError, match="no line for"):
        read_figures(result.stdout, names)


# ------------------------------------------------------------------
# cap_array
# ------------------------------------------------------------------
# Groups a to d are set as multiples of four 34.445 fF units. With
# a = 1.06 and d = 0.98 the mean is 1.01, so a departs by +4.950% and
# d by -2.970%. With a = 1.02 and d = 0.94 the mean is 0.99, so a
# departs by +3.030% and d by -5.051%. Each pair is also run with a
# and d swapped.

def groups(a, d):
    return {"ga": a, "gb": 1.0, "gc": 1.0, "gd": d}


@pytest.mark.parametrize("a, d, worst, ab", [
    (1.06, 0.98, 4.9505, 6.0),
    (0.98, 1.06, 4.9505, -2.0),
    (1.02, 0.94, -5.0505, 2.0),
    (0.94, 1.02, -5.0505, -6.0),
])
def test_worst_group_keeps_its_sign(tmp_path, a, d, worst, ab):
    values = figures(simulate(CAP_DECK, ARRAYS / "cap_groups.spice", tmp_path, ideal(groups(a, d))),
                     CAP_FIGURES)
    assert values["ratio_error_pct"] == pytest.approx(worst, abs=1e-3)
    assert values["ratio_ab_pct"] == pytest.approx(ab, abs=1e-3)
    assert values["unit_ff"] == pytest.approx(UNIT_FF * (a + d + 2) / 4, rel=1e-5)


# A group is taken as unconnected under half the mean, which with
# three full groups falls at d = 3/7 = 0.4286.

def test_group_just_over_half_the_mean(tmp_path):
    # mean (3 + 0.44) / 4 = 0.86, and 0.44 / 0.86 - 1 = -48.837%
    values = figures(simulate(CAP_DECK, ARRAYS / "cap_groups.spice", tmp_path, ideal(groups(1, 0.44))),
                     CAP_FIGURES)
    assert values["ratio_error_pct"] == pytest.approx(-48.837, abs=1e-3)


def test_group_just_under_half_the_mean_fails(tmp_path):
    result = simulate(CAP_DECK, ARRAYS / "cap_groups.spice", tmp_path, ideal(groups(1, 0.42)))
    no_figures(result, CAP_FIGURES)
    assert "under half the mean" in result.stdout


def test_unconnected_group_fails(tmp_path):
    result = simulate(CAP_DECK, ARRAYS / "cap_group_open.spice", tmp_path, ideal({}))
    no_figures(result, CAP_FIGURES)
    assert "under half the mean" in result.stdout


def test_array_without_a_group_port_fails(tmp_path):
    no_figures(simulate(CAP_DECK, ARRAYS / "cap_three_groups.spice", tmp_path, ideal({})), CAP_FIGURES)


# ------------------------------------------------------------------
# res_array
# ------------------------------------------------------------------
# One unit of 1 + x among eight moves tap k by -k x / (8 (8 + x)) of
# the span below it and by x (8 - k) / (8 (8 + x)) from it up. Unit 2
# high puts the worst at tap 2, positive, with tap 1 negative, and
# unit 7 high puts it at tap 6, negative, with tap 7 positive. A low
# unit turns both signs. The pairs of x fall either side of 0.5%.

def ladder(high, x):
    units = np.ones(8)
    units[high - 1] += x
    return units


def expected(units):
    fractions = np.cumsum(units) / units.sum()
    errors = (fractions - np.arange(1, 9) / 8)[:-1] * 100
    worst = errors[np.argmax(np.abs(errors))]
    return {"unit_ohm": UNIT_OHM * units.sum() / 8, "tap_error_pct": worst,
            "mid_tap_pct": (fractions[3] - 0.5) * 100}


@pytest.mark.parametrize("high, x, worst", [
    (2, 0.056, 0.5214),
    (7, 0.056, -0.5214),
    (2, 0.053, 0.4936),
    (7, 0.053, -0.4936),
    (2, -0.056, -0.5287),
    (7, -0.056, 0.5287),
    (2, -0.052, -0.4907),
    (7, -0.052, 0.4907),
])
def test_worst_tap_keeps_its_sign(tmp_path, high, x, worst):
    units = ladder(high, x)
    params = {f"u{k + 1}": value for k, value in enumerate(units)}
    values = figures(simulate(RES_DECK, ARRAYS / "res_ladder.spice", tmp_path, ideal(params)), RES_FIGURES)
    hand = expected(units)
    assert hand["tap_error_pct"] == pytest.approx(worst, abs=1e-4)
    assert values["tap_error_pct"] == pytest.approx(hand["tap_error_pct"], abs=1e-5)
    assert values["mid_tap_pct"] == pytest.approx(hand["mid_tap_pct"], abs=1e-5)
    assert values["unit_ohm"] == pytest.approx(hand["unit_ohm"], rel=1e-5)


def test_unconnected_tap_fails(tmp_path):
    result = simulate(RES_DECK, ARRAYS / "res_tap_open.spice", tmp_path, ideal({}))
    no_figures(result, RES_FIGURES)
    assert "do not rise" in result.stdout


def test_array_without_a_tap_port_fails(tmp_path):
    no_figures(simulate(RES_DECK, ARRAYS / "res_seven_taps.spice", tmp_path, ideal({})), RES_FIGURES)


# ------------------------------------------------------------------
# Kit devices at tt
# ------------------------------------------------------------------
# The stand-ins hold the kit's own devices and nothing else, so the
# decks must print the hand values to their six digits. A band of
# 0.1% catches a factor of 2 and also the body's temperature term at
# 25 C, which moves the unit resistance by 0.22%.

def typical():
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    return next(corner for corner in corners if corner["name"] == "tt")


# The section's lines go in with whole paths, as in the decks that
# signoff writes.
def kit_header(corner):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / LIBRARY
    lines = library.read_text().splitlines()
    process = corner["process"]
    first, last = lines.index(f".lib {process}"), lines.index(f".endl {process}")
    header = []
    for line in lines[first + 1:last]:
        words = line.split()
        if words and words[0].lower() == ".include":
            header.append(f".include {library.parent / words[1]}")
        elif words and not line.startswith("*"):
            header.append(line)
    return header + [".option seed=1 klu", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]


def test_capacitor_deck_against_the_hand_value(tmp_path):
    values = figures(simulate(CAP_DECK, ARRAYS / "cap_kit.spice", tmp_path, kit_header(typical())),
                     CAP_FIGURES)
    assert values["unit_ff"] == pytest.approx(unit_capacitance(4, 4) * 1e15, rel=1e-3)
    assert values["ratio_ab_pct"] == pytest.approx(0, abs=1e-6)
    assert values["ratio_error_pct"] == pytest.approx(0, abs=1e-6)


def test_resistor_deck_against_the_hand_value(tmp_path):
    corner = typical()
    values = figures(simulate(RES_DECK, ARRAYS / "res_kit.spice", tmp_path, kit_header(corner)),
                     RES_FIGURES)
    hand = unit_resistance(1.41, 5, corner["process"], corner["temp"])
    assert values["unit_ohm"] == pytest.approx(hand, rel=1e-3)
    assert values["mid_tap_pct"] == pytest.approx(0, abs=1e-6)
    assert values["tap_error_pct"] == pytest.approx(0, abs=1e-6)
