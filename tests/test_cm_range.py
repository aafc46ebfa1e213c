# ------------------------------------------------------------------
# test_cm_range.py    common-mode range arithmetic
# ------------------------------------------------------------------

import re
import tomllib

import pytest

from sugra import ROOT
from sugra.analysis.cm_range import (LEVELS, OPERATING, CmRangeError, Direction, figures,
                                     main, parse, parse_line, slower)

# With t(0.1 mV) - t(1 mV) = 50 ps the bound is t(1 mV) + 300 ps,
# since ln(10^6) / ln(10) = 6.
FAST = (500.0, 550.0)


def step_line(vref, trips=(-0.7, -0.7), rise=FAST, fall=(520.0, 570.0), errors=(0, 0, 0)):
    return (f"cm_step vref {vref} trip_prev0_mv {trips[0]} trip_prev1_mv {trips[1]}"
            f" rise_1mv_ps {rise[0]} rise_0p1mv_ps {rise[1]}"
            f" fall_1mv_ps {fall[0]} fall_0p1mv_ps {fall[1]}"
            f" preset_errors {errors[0]} bracket_errors {errors[1]} timing_errors {errors[2]}")


def run_line(first, last):
    return f"cm_sweep vref_from {first} vref_to {last}"


def sweep(levels=LEVELS, header=None, **changes):
    lines = ["ngspice output before the sweep", "supply = 1.8"]
    if header is not None:
        lines.append(header)
    for level in levels:
        lines.append(step_line(level, **changes.get(f"{level:.1f}", {})))
    return "\n".join(lines) + "\n"


def operating(**changes):
    return sweep(levels=(OPERATING,), header=run_line(0.9, 0.9), **changes)


def range_of(text):
    return figures(parse(text))


# ------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------

def test_tau_and_bound_of_the_schematic_fall():
    # Design review 3.2, hit falling: 692.7 ps and 782.5 ps.
    # tau = 89.8 / 2.302585 = 39.000 ps
    # bound = 692.7 + 39.000 * 13.815511 = 1231.5 ps
    fall = Direction("fall", 692.7, 782.5)
    assert fall.tau_ps == pytest.approx(39.000, abs=1e-3)
    assert fall.bound_ps == pytest.approx(1231.49, abs=0.01)


def test_whole_sweep_within_limits():
    values = range_of(sweep())
    assert values["cm_empty"] == 0
    assert values["cm_low_v"] == pytest.approx(0.5)
    assert values["cm_high_v"] == pytest.approx(1.4)
    assert values["decision_ns_at_0p9"] == pytest.approx(0.82)
    assert values["trip_error_mv_worst"] == pytest.approx(0.7)
    assert values["untripped_steps"] == 0
    assert values["untimed_steps"] == 0


# ------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------

def test_decision_just_past_the_share_breaks_the_run():
    # tau = 50 / ln 10 = 21.715 ps, bound = 3200.1 + 300.0 = 3500.1 ps
    values = range_of(sweep(**{"1.1": {"fall": (3200.1, 3250.1)}}))
    assert values["cm_low_v"] == pytest.approx(0.5)
    assert values["cm_high_v"] == pytest.approx(1.0)


def test_decision_just_within_the_share_holds():
    values = range_of(sweep(**{"1.1": {"fall": (3199.9, 3249.9)}}))
    assert values["cm_high_v"] == pytest.approx(1.4)


def test_trip_error_just_past_five_mv_breaks_the_run():
    values = range_of(sweep(**{"0.7": {"trips": (0.0, -5.001)}}))
    assert values["cm_low_v"] == pytest.approx(0.8)
    assert values["cm_high_v"] == pytest.approx(1.4)
    assert values["trip_error_mv_worst"] == pytest.approx(5.001)


def test_trip_error_just_within_five_mv_holds():
    values = range_of(sweep(**{"0.7": {"trips": (4.999, 0.0)}}))
    assert values["cm_low_v"] == pytest.approx(0.5)


# ------------------------------------------------------------------
# Worst and slower picks
# ------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [
    (Direction("rise", 600.0, 700.0), Direction("fall", 650.0, 700.0)),
    (Direction("fall", 650.0, 700.0), Direction("rise", 600.0, 700.0)),
])
def test_slower_direction_in_either_order(first, second):
    # rise bound 600 + 600 = 1200 ps, fall bound 650 + 300 = 950 ps
    assert slower(first, second).name == "rise"


@pytest.mark.parametrize("rise, fall, expected", [
    ((700.0, 750.0), (500.0, 550.0), 1.0),
    ((500.0, 550.0), (700.0, 750.0), 1.0),
])
def test_decision_at_0p9_takes_the_slower_direction(rise, fall, expected):
    values = range_of(sweep(**{"0.9": {"rise": rise, "fall": fall}}))
    assert values["decision_ns_at_0p9"] == pytest.approx(expected)


@pytest.mark.parametrize("trips", [(-3.5, 1.0), (1.0, -3.5)])
def test_worst_trip_error_from_either_previous_state(trips):
    values = range_of(sweep(**{"1.2": {"trips": trips}}))
    assert values["trip_error_mv_worst"] == pytest.approx(3.5)


@pytest.mark.parametrize("first, second", [("0.6", "1.3"), ("1.3", "0.6")])
def test_worst_trip_error_across_steps(first, second):
    values = range_of(sweep(**{first: {"trips": (2.0, 0.0)}, second: {"trips": (0.0, -4.0)}}))
    assert values["trip_error_mv_worst"] == pytest.approx(4.0)


# ------------------------------------------------------------------
# Contiguous run around 0.9 V
# ------------------------------------------------------------------

def test_run_broken_below_does_not_resume():
    values = range_of(sweep(**{"0.6": {"trips": (6.0, 6.0)}}))
    assert values["cm_low_v"] == pytest.approx(0.7)
    assert values["cm_high_v"] == pytest.approx(1.4)


def test_run_broken_above_does_not_resume():
    values = range_of(sweep(**{"1.2": {"rise": (3300.0, 3350.0)}}))
    assert values["cm_low_v"] == pytest.approx(0.5)
    assert values["cm_high_v"] == pytest.approx(1.1)


def test_run_of_one_step():
    values = range_of(sweep(**{"0.8": {"trips": (9.0, 9.0)}, "1.0": {"errors": (0, 0, 1)}}))
    assert values["cm_low_v"] == pytest.approx(0.9)
    assert values["cm_high_v"] == pytest.approx(0.9)


def test_empty_range_prints_no_ends(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(sweep(**{"0.9": {"fall": (3400.0, 3450.0)}}))
    assert main([str(log)]) == 0
    output = capsys.readouterr().out
    assert "cm_empty = 1" in output
    assert "cm_low_v" not in output
    assert "cm_high_v" not in output
    assert "decision_ns_at_0p9 = 3.7000" in output


def test_untimed_operating_point_prints_no_decision(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(sweep(**{"0.9": {"errors": (0, 0, 2)}}))
    assert main([str(log)]) == 0
    output = capsys.readouterr().out
    assert "cm_empty = 1" in output
    assert "decision_ns_at_0p9" not in output


def test_tau_of_zero_or_less_is_not_timed():
    values = range_of(sweep(**{"1.0": {"rise": (600.0, 600.0)}, "1.1": {"fall": (600.0, 590.0)}}))
    assert values["cm_high_v"] == pytest.approx(0.9)
    assert values["untimed_steps"] == 2


def test_untripped_steps_are_counted_and_fail():
    values = range_of(sweep(**{"0.5": {"errors": (2, 1, 2)}, "0.6": {"errors": (0, 1, 2)}}))
    assert values["cm_low_v"] == pytest.approx(0.7)
    assert values["untripped_steps"] == 2
    assert values["untimed_steps"] == 2


def test_printed_ends(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(sweep(**{"0.5": {"trips": (7.0, 0.0)}}))
    assert main([str(log)]) == 0
    output = capsys.readouterr().out.splitlines()
    assert "cm_low_v = 0.6" in output
    assert "cm_high_v = 1.4" in output
    assert "cm_empty = 0" in output


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------

def test_missing_step_fails(tmp_path, capsys):
    text = "".join(line + "\n" for line in sweep().splitlines() if "vref 1.3 " not in line)
    with pytest.raises(CmRangeError, match="1.3 V"):
        parse(text)
    log = tmp_path / "run.log"
    log.write_text(text)
    assert main([str(log)]) == 1
    assert "cm_low_v" not in capsys.readouterr().out


def test_duplicate_step_fails():
    with pytest.raises(CmRangeError, match="two steps"):
        parse(sweep() + step_line(0.9) + "\n")


def test_step_off_the_sweep_fails():
    with pytest.raises(CmRangeError, match="not on the sweep"):
        parse(sweep() + step_line(0.95) + "\n")


def garbled(text, garble):
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("cm_step vref 0.9 "))
    lines[index] = garble(lines[index])
    return "\n".join(lines) + "\n"


def refused(tmp_path, capsys, text, match=None):
    """A run that both the parser and the command refuse."""
    with pytest.raises(CmRangeError, match=match):
        parse(text)
    log = tmp_path / "run.log"
    log.write_text(text)
    assert main([str(log)]) == 1
    assert "=" not in capsys.readouterr().out


GARBLES = [
    lambda line: line.replace("rise_1mv_ps 500.0", "rise_1mv_ps 5OO.0"),
    lambda line: line.replace(" timing_errors 0", ""),
    lambda line: line.replace("trip_prev0_mv", "trip_prev2_mv"),
    lambda line: line + " extra 1",
    lambda line: line.replace("fall_1mv_ps 520.0", "fall_1mv_ps nan"),
    lambda line: line.replace("fall_1mv_ps 520.0", "fall_1mv_ps inf"),
    lambda line: line.replace("preset_errors 0", "preset_errors 0.5"),
    lambda line: line[:40],
]


@pytest.mark.parametrize("garble", GARBLES)
@pytest.mark.parametrize("run", [lambda: sweep(), lambda: operating()], ids=["sweep", "operating"])
def test_garbled_line_fails(tmp_path, capsys, run, garble):
    refused(tmp_path, capsys, garbled(run(), garble))


def test_whole_sweep_missing_a_step_under_its_sweep_line_fails():
    text = sweep(levels=[level for level in LEVELS if level != 0.5], header=run_line(0.5, 1.4))
    with pytest.raises(CmRangeError, match="no step at vref 0.5 V"):
        parse(text)


def test_whole_sweep_with_a_garbled_step_under_its_sweep_line_fails():
    text = sweep(header=run_line(0.5, 1.4)).replace("vref 1.1 trip_prev0_mv -0.7",
                                                    "vref 1.1 trip_prev0_mv -O.7")
    with pytest.raises(CmRangeError, match="not a number"):
        parse(text)


def test_timed_step_with_zero_time_fails():
    with pytest.raises(CmRangeError, match="zero or less"):
        parse_line(step_line(0.9, rise=(0.0, 550.0)))


def test_missing_log_fails(tmp_path):
    assert main([str(tmp_path / "run.log")]) == 1


def test_no_log_named_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2


# ------------------------------------------------------------------
# Operating level alone
# ------------------------------------------------------------------
# unit_decision runs the deck from vref_from = vref_to = 0.9 V, which
# prints one cm_sweep line and the one step.

def test_operating_level_alone_gives_its_decision(tmp_path, capsys):
    values = range_of(operating())
    assert values["decision_ns_at_0p9"] == pytest.approx(0.82)
    assert values["untripped_steps"] == 0
    assert values["untimed_steps"] == 0
    assert not {"cm_empty", "cm_low_v", "cm_high_v"} & set(values)

    log = tmp_path / "run.log"
    log.write_text(operating())
    assert main([str(log)]) == 0
    output = capsys.readouterr().out.splitlines()
    assert "decision_ns_at_0p9 = 0.8200" in output
    assert not [line for line in output if line.startswith("cm_")]


def test_whole_sweep_under_its_sweep_line():
    values = range_of(sweep(header=run_line(0.5, 1.4)))
    assert values["cm_low_v"] == pytest.approx(0.5)
    assert values["cm_high_v"] == pytest.approx(1.4)
    assert values["decision_ns_at_0p9"] == pytest.approx(0.82)


@pytest.mark.parametrize("fall, printed", [((3200.1, 3250.1), "3.5001"),
                                           ((3199.9, 3249.9), "3.4999")])
def test_operating_level_either_side_of_the_share(tmp_path, capsys, fall, printed):
    log = tmp_path / "run.log"
    log.write_text(operating(**{"0.9": {"fall": fall}}))
    assert main([str(log)]) == 0
    assert f"decision_ns_at_0p9 = {printed}" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("rise, fall", [((700.0, 750.0), (500.0, 550.0)),
                                        ((500.0, 550.0), (700.0, 750.0))])
def test_operating_level_takes_the_slower_direction(rise, fall):
    values = range_of(operating(**{"0.9": {"rise": rise, "fall": fall}}))
    assert values["decision_ns_at_0p9"] == pytest.approx(1.0)


def test_operating_level_untimed_prints_no_decision():
    values = range_of(operating(**{"0.9": {"errors": (0, 0, 1)}}))
    assert "decision_ns_at_0p9" not in values
    assert values["untimed_steps"] == 1


def test_operating_level_missing_its_step_fails(tmp_path, capsys):
    refused(tmp_path, capsys, sweep(levels=(), header=run_line(0.9, 0.9)), "no step at vref 0.9 V")


def test_operating_level_with_another_step_fails():
    text = sweep(levels=(0.9, 1.0), header=run_line(0.9, 0.9))
    with pytest.raises(CmRangeError, match="outside the run"):
        parse(text)


def test_operating_step_without_a_sweep_line_is_a_short_sweep():
    with pytest.raises(CmRangeError, match="no step at vref 0.5 V"):
        parse(sweep(levels=(OPERATING,)))


def test_operating_step_under_the_whole_sweep_line_fails():
    with pytest.raises(CmRangeError, match="no step at vref 0.5 V"):
        parse(sweep(levels=(OPERATING,), header=run_line(0.5, 1.4)))


@pytest.mark.parametrize("header", [
    run_line(0.8, 0.8),
    run_line(1.0, 1.0),
    run_line(0.5, 0.9),
    run_line(0.9, 1.4),
    run_line(1.4, 0.5),
    "cm_sweep vref_from 0.9",
    "cm_sweep vref_from 0.9 vref_to 0.9 extra 1",
    "cm_sweep vref_to 0.9 vref_from 0.9",
    "cm_sweep vref_from O.9 vref_to 0.9",
    "cm_sweep vref_from nan vref_to nan",
])
def test_garbled_or_other_sweep_line_fails(header):
    with pytest.raises(CmRangeError):
        parse(sweep(levels=(OPERATING,), header=header))


def test_two_sweep_lines_fail():
    text = operating().replace(run_line(0.9, 0.9), run_line(0.9, 0.9) + "\n" + run_line(0.9, 0.9))
    with pytest.raises(CmRangeError, match="2 sweep lines"):
        parse(text)


# ------------------------------------------------------------------
# Deck and row
# ------------------------------------------------------------------

def deck_parameter(name):
    text = (ROOT / "benches" / "cm_range.sp").read_text()
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    assert len(found) == 1, name
    return float(found[0])


def test_deck_defaults_give_the_whole_sweep():
    assert (deck_parameter("vref_from"), deck_parameter("vref_to")) == (LEVELS[0], LEVELS[-1])


def test_decision_row_runs_the_operating_level_alone():
    with open(ROOT / "signoff" / "sflash.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    assert rows["unit_decision"]["at"] == {"vref_from": OPERATING, "vref_to": OPERATING}
    for name in ("cm_low", "cm_high"):
        assert "at" not in rows[name]
