# ------------------------------------------------------------------
# test_kickback.py    peak input disturbance of the bank
# ------------------------------------------------------------------

import pytest

from cases.kickback import trace
from sugra.analysis import kickback
from sugra.analysis.kickback import KickbackError


def figures(tmp_path, text):
    path = tmp_path / "kickback.txt"
    path.write_text(text)
    return kickback.figures(kickback.read_trace(path))


# ------------------------------------------------------------------
# Peaks
# ------------------------------------------------------------------

def test_glitch_just_past_ten_millivolts(tmp_path):
    values = figures(tmp_path, trace(glitches=[(45.2e-9, 10.05e-3, 0.1e-9)]))
    assert values["kickback_mv"] == pytest.approx(10.05, abs=0.005)
    assert values["kickback_at_ns"] == pytest.approx(45.2, abs=0.05)


@pytest.mark.parametrize("first, second", [(-7e-3, 4e-3), (4e-3, -7e-3), (3e-3, 6e-3),
                                           (6e-3, 3e-3)])
def test_larger_of_two_glitches_in_either_order(tmp_path, first, second):
    values = figures(tmp_path, trace(glitches=[(25.1e-9, first, 0.1e-9),
                                               (65.1e-9, second, 0.1e-9)]))
    larger = first if abs(first) > abs(second) else second
    assert values["kickback_signed_mv"] == pytest.approx(larger * 1e3, abs=0.005)
    assert values["kickback_mv"] == pytest.approx(abs(larger) * 1e3, abs=0.005)


def test_glitch_in_the_settling_cycle_is_left_out(tmp_path):
    values = figures(tmp_path, trace(glitches=[(5.1e-9, 30e-3, 0.1e-9),
                                               (35.1e-9, 2e-3, 0.1e-9)]))
    assert values["kickback_mv"] == pytest.approx(2.0, abs=0.005)


def test_floating_input_against_its_level_before_the_window(tmp_path):
    values = figures(tmp_path, trace(floating=[(55.1e-9, -12e-3, 0.1e-9)]))
    assert values["kickback_float_mv"] == pytest.approx(12.0, abs=0.005)
    assert values["kickback_float_drift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert values["kickback_mv"] == pytest.approx(0.0, abs=1e-6)


def test_drift_of_the_floating_input(tmp_path):
    # a slow bump of 5 mV at 70 ns, 40 ns wide: 5 exp(-(44.9/40)^2) at
    # 114.9 ns less 5 exp(-(55.1/40)^2) at 14.9 ns, 1.4183 - 0.7498 mV
    values = figures(tmp_path, trace(floating=[(70e-9, 5e-3, 40e-9)]))
    assert values["kickback_float_drift_mv"] == pytest.approx(0.6686, abs=2e-4)


def test_step_in_the_settling_cycle_is_no_drift(tmp_path):
    values = figures(tmp_path, trace(step=(10e-9, -10e-3)))
    assert values["kickback_float_drift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert values["kickback_float_mv"] == pytest.approx(0.0, abs=1e-6)


# ------------------------------------------------------------------
# Refused traces
# ------------------------------------------------------------------

def test_missing_trace_fails(tmp_path):
    with pytest.raises(KickbackError, match="no trace"):
        kickback.read_trace(tmp_path / "kickback.txt")


def test_trace_without_the_floating_column_fails(tmp_path):
    text = "\n".join(" ".join(line.split()[:4]) for line in trace().splitlines())
    with pytest.raises(KickbackError, match="columns"):
        figures(tmp_path, text)


def test_garbled_line_fails(tmp_path):
    lines = trace().splitlines()
    lines[40] = lines[40].replace("0.900000", "0.9x0000", 1)
    with pytest.raises(KickbackError, match="line 41 does not parse"):
        figures(tmp_path, "\n".join(lines))


def test_trace_short_of_the_ten_cycles_fails(tmp_path):
    with pytest.raises(KickbackError, match="before the 10 cycles"):
        figures(tmp_path, trace(stop=110e-9))


def test_post_script_prints_the_figures(tmp_path, capsys):
    (tmp_path / "kickback.txt").write_text(trace(glitches=[(45.2e-9, 3e-3, 0.1e-9)]))
    assert kickback.main([str(tmp_path)]) == 0
    assert "kickback_mv = 3.0000" in capsys.readouterr().out
    assert kickback.main([str(tmp_path / "absent")]) == 1
