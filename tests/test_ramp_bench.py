# ------------------------------------------------------------------
# test_ramp_bench.py    bank_ramp input plan, deck and table
# ------------------------------------------------------------------

import numpy as np
import pytest

from sugra.analysis import ramp
from sugra.sflash import ramp_bench as bench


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


def test_plan_retraces_and_then_alternates():
    cycles = bench.plan()
    up = [v for kind, v in cycles if kind == "up"]
    down = [v for kind, v in cycles if kind == "down"]
    power = [v for kind, v in cycles if kind == "power"]
    assert np.allclose(down, up[::-1][1:])
    assert len(power) == bench.POWER_CYCLES
    assert np.allclose(np.abs(np.array(power) - bench.VREF), bench.POWER_SWING)
    assert all(a != b for a, b in zip(power, power[1:]))


def test_input_moves_during_reset():
    cycles = bench.plan()
    values = [float(v) for v in bench.pwl(cycles).split()]
    times = np.array(values[0::2])
    assert np.all(np.diff(times) > 0)
    phase = (times[1:] % bench.PERIOD) * 1e9
    assert np.all((phase > 0.5) & (phase < 4.5))


def test_deck_takes_the_includes_after_its_title(tmp_path):
    text = bench.deck(bench.plan(), [".include header.spice", ".include cells.spice"])
    lines = text.splitlines()
    assert lines[0].startswith("offset ramp")
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert "RAMP" not in text and ".csparam samples = 51" in text


def write(path, rows):
    header = "cycle vin " + " ".join(f"h{k}" for k in range(bench.UNITS))
    path.write_text("\n".join([header, *rows]) + "\n")


def test_table_feeds_the_ramp_analysis(tmp_path):
    cycles = bench.plan()
    offsets = np.linspace(-30e-3, 30e-3, bench.UNITS)
    rows = []
    for k, (kind, vin) in enumerate(cycles[:51]):
        hits = ["1.8" if vin > bench.VREF + offset else "0" for offset in offsets]
        rows.append(" ".join([str(k), f"{vin:.6f}", *hits]))
    path = tmp_path / "bank_ramp.txt"
    write(path, rows)
    values, _ = ramp.figures(ramp.parse(bench.table(path, cycles), 1.8), bench.VREF)
    figures = dict(values)
    assert abs(figures["mean_offset_mv"]) < 2.0
    assert figures["censored_units"] == 0


def test_garbled_or_missing_table_fails(tmp_path):
    cycles = bench.plan()
    with pytest.raises(bench.BenchError, match="not written"):
        bench.table(tmp_path / "none.txt", cycles)
    path = tmp_path / "short.txt"
    write(path, ["0 0.77 1.8"])
    with pytest.raises(bench.BenchError, match="columns"):
        bench.table(path, cycles)
    path.write_text("garbage\n")
    with pytest.raises(bench.BenchError, match="header"):
        bench.table(path, cycles)
