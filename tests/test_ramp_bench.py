# ------------------------------------------------------------------
# test_ramp_bench.py    bank_ramp input plan, deck and table
# ------------------------------------------------------------------

import re

import numpy as np
import pytest

from sugra import ROOT
from sugra.analysis import ramp
from sugra.sflash import ramp_bench as bench

CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------

def test_short_form_keeps_the_step_limits():
    steps = bench.steps("short") * 1e3
    gaps = np.diff(steps)
    assert steps[0] == pytest.approx(-130) and steps[-1] == pytest.approx(130)
    inner = gaps[(steps[:-1] >= -60) & (steps[1:] <= 60)]
    assert inner.max() <= 8 + 1e-9
    assert gaps.max() <= 16 + 1e-9
    assert 24 <= len(steps) <= 27
    assert np.allclose(steps, -steps[::-1])


def test_long_form_steps_one_millivolt():
    steps = bench.steps("long") * 1e3
    assert np.allclose(np.diff(steps), 1.0)
    assert len(steps) == 261


def test_sample_runs_ramp_up_only():
    cycles = bench.plan(nominal=False)
    assert {kind for kind, _ in cycles} == {"up"}
    assert len(cycles) == len(bench.steps())


def test_nominal_run_retraces_and_then_toggles_every_hit():
    cycles = bench.plan()
    up = [v for kind, v in cycles if kind == "up"]
    down = [v for kind, v in cycles if kind == "down"]
    power = [v for kind, v in cycles if kind == "power"]
    assert np.allclose(down, up[::-1][1:])
    assert len(power) == bench.POWER_CYCLES
    assert np.allclose(np.abs(np.array(power) - bench.VREF), bench.POWER_SWING)

    # the down ramp ends low, so the first power cycle must decide 1
    assert down[-1] < bench.VREF < power[0]
    assert all((a > bench.VREF) != (b > bench.VREF) for a, b in zip(power, power[1:]))


def test_input_moves_during_reset():
    values = [float(v) for v in bench.pwl(bench.plan()).split()]
    times = np.array(values[0::2])
    assert np.all(np.diff(times) > 0)
    phase = (times[1:] % bench.PERIOD) * 1e9
    assert np.all((phase > 0.5) & (phase < 4.5))


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def parameters(text):
    return {line.split()[1]: float(line.split()[3]) for line in text.splitlines()
            if line.startswith(".csparam")}


def test_deck_takes_the_includes_after_its_title():
    text = bench.deck(bench.plan(), [".include header.spice", ".include cells.spice"])
    lines = text.splitlines()
    assert lines[0].startswith("offset ramp")
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert "RAMP" not in text


def test_nominal_deck_measures_power_over_the_ten_toggling_cycles():
    values = parameters(bench.deck(bench.plan(), []))
    assert values["samples"] == 61
    assert values["power_from"] == pytest.approx(51 * bench.PERIOD + bench.POWER_SHIFT)
    assert values["power_to"] - values["power_from"] == pytest.approx(10 * bench.PERIOD)
    assert values["tstop"] >= values["power_to"]
    assert values["tstep"] == pytest.approx(bench.TSTEP)


def test_sample_deck_has_no_power_window():
    values = parameters(bench.deck(bench.plan(nominal=False), [], tstep=200e-12))
    assert values["samples"] == 26
    assert values["power_from"] == values["power_to"] == 0
    assert values["tstep"] == pytest.approx(200e-12)
    # the last evaluation is read 0.1 ns before the edge after it
    assert values["tstop"] >= (values["samples"] + 1) * bench.PERIOD


# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

def write(path, rows):
    header = "cycle vin " + " ".join(f"h{k}" for k in range(bench.UNITS))
    path.write_text("\n".join([header, *rows]) + "\n")


def rows_of(cycles, offsets, shift=0):
    rows = []
    for k, (_, vin) in enumerate(cycles):
        read = cycles[min(k + shift, len(cycles) - 1)][1]
        hits = ["1.8" if vin > bench.VREF + offset else "0" for offset in offsets]
        rows.append(" ".join([str(k), f"{read:.6f}", *hits]))
    return rows


def test_table_feeds_the_ramp_analysis(tmp_path):
    cycles = bench.plan()
    path = tmp_path / "bank_ramp.txt"
    write(path, rows_of(cycles, np.linspace(-30e-3, 30e-3, bench.UNITS)))
    values, _ = ramp.figures(ramp.parse(bench.table(path, cycles), 1.8), bench.VREF)
    figures = dict(values)
    assert abs(figures["mean_offset_mv"]) < 2.0
    assert figures["censored_units"] == 0


def test_vin_read_one_cycle_late_fails(tmp_path):
    cycles = bench.plan(nominal=False)
    path = tmp_path / "bank_ramp.txt"
    write(path, rows_of(cycles, np.zeros(bench.UNITS), shift=1))
    with pytest.raises(bench.BenchError, match="the plan has cycle 0 at 0.770000"):
        bench.table(path, cycles)


def test_missing_sample_fails(tmp_path):
    cycles = bench.plan(nominal=False)
    path = tmp_path / "bank_ramp.txt"
    write(path, rows_of(cycles, np.zeros(bench.UNITS))[:-1])
    with pytest.raises(bench.BenchError, match="25 samples, the plan has 26"):
        bench.table(path, cycles)


def test_garbled_or_missing_table_fails(tmp_path):
    cycles = bench.plan()
    with pytest.raises(bench.BenchError, match="not written"):
        bench.table(tmp_path / "none.txt", cycles)
    path = tmp_path / "short.txt"
    rows = rows_of(cycles, np.zeros(bench.UNITS))
    write(path, [rows[0][:20], *rows[1:]])
    with pytest.raises(bench.BenchError, match="columns"):
        bench.table(path, cycles)
    write(path, [rows[0].replace("0.770000", "O.77"), *rows[1:]])
    with pytest.raises(bench.BenchError, match="a cycle and a vin"):
        bench.table(path, cycles)
    path.write_text("garbage\n")
    with pytest.raises(bench.BenchError, match="header"):
        bench.table(path, cycles)


@pytest.mark.parametrize("stuck", [0, 30])
def test_power_cycles_count_the_hits_that_toggle(tmp_path, stuck):
    cycles = bench.plan()
    path = tmp_path / "bank_ramp.txt"
    rows = rows_of(cycles, np.zeros(bench.UNITS))
    write(path, rows)
    assert bench.followers(path, cycles, 1.8) == bench.UNITS

    # one unit whose hit stays at 1 through the power cycles
    first = len(cycles) - bench.POWER_CYCLES
    for k in range(first, len(cycles)):
        fields = rows[k].split()
        fields[2 + stuck] = "1.8"
        rows[k] = " ".join(fields)
    write(path, rows)
    assert bench.followers(path, cycles, 1.8) == bench.UNITS - 1


def test_power_cycles_missing_fail(tmp_path):
    cycles = bench.plan(nominal=False)
    path = tmp_path / "bank_ramp.txt"
    write(path, rows_of(cycles, np.zeros(bench.UNITS)))
    with pytest.raises(bench.BenchError, match="no power cycle"):
        bench.followers(path, cycles, 1.8)


# ------------------------------------------------------------------
# Real runs
# ------------------------------------------------------------------
# Deck outputs of the extracted bank at tt, written by the runs that
# tests/cases/bank_ramp_runs.txt names.

def test_real_sample_run_pairs_each_hit_with_its_own_vin():
    cycles = bench.plan(nominal=False)
    text = bench.table(CASES / "bank_ramp_tt_sample.txt", cycles)
    figures = dict(ramp.figures(ramp.parse(text, 1.8), bench.VREF)[0])
    assert figures["censored_units"] == 0
    assert 5 < figures["sigma_mv"] < 30
    assert "memory_mv_worst" not in figures


def test_real_nominal_run_trips_every_unit_at_one_sample():
    cycles = bench.plan()
    path = CASES / "bank_ramp_tt_nominal.txt"
    text = bench.table(path, cycles)
    figures = dict(ramp.figures(ramp.parse(text, 1.8), bench.VREF)[0])
    assert figures["sigma_mv"] == 0
    assert figures["censored_units"] == 0
    assert abs(figures["mean_offset_mv"]) <= 4.0
    assert "fit_sigma_mv" not in figures
    assert bench.followers(path, cycles, 1.8) == bench.UNITS


# ------------------------------------------------------------------
# Loads by hit
# ------------------------------------------------------------------

def test_deck_takes_a_load_for_each_hit():
    loads = [(2.0 + 0.1 * bit) * 1e-15 for bit in range(31)]
    text = bench.deck(bench.plan("short", True), ["* header"], loads=loads)
    assert "{hit_load}" not in text
    assert re.search(r"^ch0\s+h0\s+0 2\.0000f$", text, re.MULTILINE)
    assert re.search(r"^ch30\s+h30\s+0 5\.0000f$", text, re.MULTILINE)


def test_deck_refuses_a_short_list_of_loads():
    with pytest.raises(bench.BenchError, match="30 hit loads, 31 expected"):
        bench.deck(bench.plan("short", True), ["* header"], loads=[4e-15] * 30)
