# ------------------------------------------------------------------
# test_timing.py    bank decision time and the whole cycle
# ------------------------------------------------------------------

import math
import re

import pytest

from sugra import ROOT
from sugra.analysis import cm_range, timing
from sugra.sflash import timing_bench as bench

CASES = ROOT / "tests" / "cases" / "timing"

# the input delay that the recorded OpenSTA run was given
DECISION_NS = 2.6883


def recorded(name):
    return (CASES / name).read_text()


def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def edge_line(text, direction, overdrive):
    found = re.findall(rf"^timing_edge direction {direction} overdrive_uv {overdrive} .*$",
                       text, re.MULTILINE)
    assert len(found) == 1
    return found[0]


def with_times(text, direction, first_ps, second_ps):
    """The record with the two timed cycles of one direction retimed."""
    for overdrive, value in (("1000", first_ps), ("100", second_ps)):
        line = edge_line(text, direction, overdrive)
        text = edited(text, line, re.sub(r"last_ps \S+", f"last_ps {value}", line))
    return text


def with_slack(text, worst_ns, path_ns):
    text = re.sub(r"worst slack max \S+", f"worst slack max {worst_ns:.4f}", text)
    return re.sub(r"^(\s+)\S+(\s+slack \()(?:MET|VIOLATED)\)",
                  lambda match: f"{match.group(1)}{path_ns:.4f}{match.group(2)}"
                                f"{'MET' if path_ns >= 0 else 'VIOLATED'})",
                  text, flags=re.MULTILINE)


def figures(spice=None, loads=None, sta=None, signed_ns=4.4):
    sides = timing.sides(recorded("spice_tt.txt") if spice is None else spice)
    routed = timing.loads(recorded("loads_tt.txt") if loads is None else loads)
    logic = timing.setup(recorded("setup_tt.txt") if sta is None else sta, DECISION_NS)
    return timing.figures(sides, routed, logic, signed_ns)


# ------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------

def test_tau_from_two_recorded_times():
    # hit falling at tt: 1697.1 ps at 1 mV, 1862.3 ps at 0.1 mV
    # tau   = 165.2 / ln 10 = 71.745 ps
    # bound = 1697.1 + 71.745 * ln 1e6 = 1697.1 + 6 * 165.2 = 2688.3 ps
    rise, fall = timing.sides(recorded("spice_tt.txt"))
    assert (fall.timing.t_1mv_ps, fall.timing.t_0p1mv_ps) == (1697.1, 1862.3)
    assert fall.timing.tau_ps == pytest.approx(71.745, abs=1e-3)
    assert fall.timing.bound_ps == pytest.approx(2688.3, abs=1e-9)
    assert fall.trip_uv == pytest.approx(-925.446, abs=1e-3)


def test_total_from_recorded_decision_and_slack():
    # OpenSTA with hit 2.6883 ns after the clock: worst slack 4.7288 ns
    # total = 10 - 4.7288 = 5.2712 ns
    # logic = 5.2683 ns at the out register less 2.9701 ns at hit
    values = figures()
    assert values["decision_ns"] == pytest.approx(2.6883)
    assert values["setup_slack_ns"] == 4.7288
    assert values["total_ns"] == pytest.approx(5.2712, abs=1e-9)
    assert values["logic_ns"] == pytest.approx(2.2982, abs=1e-9)
    assert values["routed_load_ff"] == pytest.approx(1.8070 + 3.1718)


# ------------------------------------------------------------------
# Limit of the row
# ------------------------------------------------------------------

def test_total_just_past_ten_ns():
    values = figures(sta=with_slack(recorded("setup_tt.txt"), -0.0001, -0.0001))
    assert values["total_ns"] == pytest.approx(10.0001, abs=1e-9)
    assert values["total_ns"] > 10


def test_total_just_within_ten_ns():
    values = figures(sta=with_slack(recorded("setup_tt.txt"), 0.0001, 0.0001))
    assert values["total_ns"] == pytest.approx(9.9999, abs=1e-9)


# ------------------------------------------------------------------
# Worst of two
# ------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall, slower", [
    ((2000.0, 2230.3), (1500.0, 1730.3), "rise"),
    ((1500.0, 1730.3), (2000.0, 2230.3), "fall"),
])
def test_decision_is_the_slower_direction_either_way(rise, fall, slower):
    # tau = 230.3 / ln 10 = 100.02 ps, bound = t_1mV + 1381.8 ps
    text = with_times(with_times(recorded("spice_tt.txt"), 0, *rise), 1, *fall)
    values = figures(spice=text)
    bound = 2000.0 + 230.3/math.log(10)*math.log(1e6)
    assert values["decision_ns"] == pytest.approx(bound/1e3, abs=1e-6)
    assert values[f"{slower}_bound_ns"] == values["decision_ns"]
    assert values["tau_ps"] == pytest.approx(100.02, abs=0.01)


@pytest.mark.parametrize("worst, path", [(1.5, 2.5), (2.5, 2.5)])
def test_total_takes_the_worst_path_whether_logic_or_decision(worst, path):
    # Worst 1.5 ns below the out register's 2.5 ns: another path of the
    # logic sets the total. Both at 2.5 ns: the path from hit sets it.
    values = figures(sta=with_slack(recorded("setup_tt.txt"), worst, path))
    assert values["total_ns"] == pytest.approx(10 - worst)
    assert values["setup_slack_ns"] == pytest.approx(worst)


def test_slack_of_the_out_register_below_the_worst_fails():
    with pytest.raises(timing.TimingError, match="below the worst"):
        figures(sta=with_slack(recorded("setup_tt.txt"), 2.5, 1.5))


@pytest.mark.parametrize("bit", [0, 30])
def test_largest_routed_load_from_either_end(bit):
    text = re.sub(rf"^(hit_load hit\[{bit}\] pin_ff \S+ wire_ff )\S+", r"\g<1>20.0000",
                  recorded("loads_tt.txt"), flags=re.MULTILINE)
    routed = timing.loads(text)
    assert max(routed) == routed[bit]
    assert figures(loads=text)["routed_load_ff"] == pytest.approx(routed[bit])
    assert routed[bit] > 20


# ------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------

def test_missing_opensta_report_fails():
    with pytest.raises(timing.TimingError, match="worst slack"):
        figures(sta="")
    with pytest.raises(timing.TimingError, match="no routed load"):
        timing.loads("")


def test_path_without_the_decision_delay_fails():
    with pytest.raises(timing.TimingError, match="not at the decision time"):
        timing.setup(recorded("setup_tt.txt"), 4.0)


def test_output_with_no_hit_edge_fails():
    text = recorded("spice_tt.txt")
    line = edge_line(text, 1, "100")
    missed = re.sub(r"decided 31 glitches 0 buffer_ps \S+ last_ps \S+ latest \S+",
                    "decided 30 glitches 0 buffer_ps 0 last_ps 0 latest -1", line)
    with pytest.raises(timing.TimingError, match="no hit edge"):
        figures(spice=edited(text, line, missed))
    with pytest.raises(timing.TimingError, match="no hit edge"):
        figures(spice=edited(text, line + "\n", ""))


def test_latest_unit_must_be_the_same_in_both_cycles():
    # unit 12 latest at 1 mV only, 0.3 mV above unit 30 and 30 ps slower
    text = recorded("spice_tt.txt")
    line = edge_line(text, 1, "1000")
    other = re.sub(r"last_ps \S+ latest \S+", "last_ps 1708.3 latest 12", line)
    with pytest.raises(timing.TimingError, match="latest at 1 mV"):
        figures(spice=edited(text, line, other))


def test_margin_to_the_logic_constraint():
    assert figures(signed_ns=4.4)["hit_margin_ns"] == pytest.approx(4.4 - DECISION_NS, abs=1e-4)
    assert figures(signed_ns=2.6882)["hit_margin_ns"] < 0


def test_constraint_read_from_the_sdc():
    assert timing.sdc_delay((ROOT / "flow" / "sflash_logic" / "sflash_logic.sdc").read_text()) >= 4.0
    assert timing.sdc_delay("    set ::hit_input_delay 4.4\n") == pytest.approx(4.4)
    for text in ("", "set ::hit_input_delay 4.4\nset ::hit_input_delay 4.5\n",
                 "set ::hit_input_delay 4.4ns\n", "set ::hit_input_delay -1\n"):
        with pytest.raises(timing.TimingError):
            timing.sdc_delay(text)


def test_output_of_a_hit_that_moves_twice_fails():
    text = recorded("spice_tt.txt")
    line = edge_line(text, 0, "1000")
    with pytest.raises(timing.TimingError, match="more than once"):
        figures(spice=edited(text, line, line.replace("glitches 0", "glitches 2")))


@pytest.mark.parametrize("second_ps", [1700.0, 1699.9])
def test_tau_not_positive_fails(second_ps):
    text = with_times(recorded("spice_tt.txt"), 1, 1700.0, second_ps)
    with pytest.raises(timing.TimingError, match="not positive"):
        figures(spice=text)


def test_bisection_that_does_not_bracket_fails():
    text = recorded("spice_tt.txt")
    line = re.search(r"^timing_pass direction 0 pass 0 .*$", text, re.MULTILINE).group(0)
    with pytest.raises(timing.TimingError, match="does not bracket"):
        figures(spice=edited(text, line, line.replace("decided 31", "decided 30")))


def test_preset_that_left_a_latch_fails():
    text = recorded("spice_tt.txt")
    line = re.search(r"^timing_pass direction 1 pass 5 .*$", text, re.MULTILINE).group(0)
    with pytest.raises(timing.TimingError, match="preset"):
        figures(spice=edited(text, line, line.replace("wrong_presets 0", "wrong_presets 1")))


@pytest.mark.parametrize("pattern, new", [
    (r"last_ps \S+", "last_ps 1.2.3"),
    (r"trip_uv \S+", "trip_uv nan"),
    (r"decided 31", "decided thirty-one"),
    (r"wrong_presets 0", "wrong_presets 0.5"),
    (r"^(timing_pass direction 0 pass 3 .*)$", r"\1 extra 1"),
])
def test_garbled_ngspice_numbers_fail(pattern, new):
    text = re.sub(pattern, new, recorded("spice_tt.txt"), count=1, flags=re.MULTILINE)
    assert text != recorded("spice_tt.txt")
    with pytest.raises(timing.TimingError):
        figures(spice=text)


@pytest.mark.parametrize("pattern, new", [
    (r"worst slack max \S+", "worst slack max 4.7.1"),
    (r"pin_ff \S+", "pin_ff one"),
    (r"wire_ff \S+", "wire_ff -0.5"),
])
def test_garbled_opensta_numbers_fail(pattern, new):
    sta = re.sub(pattern, new, recorded("setup_tt.txt"), count=1)
    loads = re.sub(pattern, new, recorded("loads_tt.txt"), count=1)
    with pytest.raises(timing.TimingError):
        figures(loads=loads, sta=sta)


# ------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------

def test_bank_decision_agrees_with_the_unit_and_its_clock_buffer():
    # cm_range at tt, the unit alone from its own clk pin at vref 0.9 V:
    #   bounds 1865.6 ps rising, 2030.5 ps falling, tau 72.4 and 71.8 ps
    # the bank at tt, clock buffer 495.4 ps: bounds 2520.6 and 2688.3 ps
    # left over for the bank's slower clock edge and hit load:
    #   2520.6 - 1865.6 - 495.4 = 159.6 ps, 2688.3 - 2030.5 - 495.5 = 162.3 ps
    # Twice the decision, or a time taken from the buffer's output, the
    # other clock edge or the other direction, leaves these bounds.
    steps = cm_range.parse(recorded("cm_range_tt.txt"))
    unit = steps[cm_range.LEVELS.index(cm_range.OPERATING)]
    rise, fall = timing.sides(recorded("spice_tt.txt"))
    extra = {}
    for bank, alone in ((rise, unit.rise), (fall, unit.fall)):
        extra[bank.name] = bank.timing.bound_ps - alone.bound_ps - bank.buffer_ps
        assert 0 < extra[bank.name] < 0.1*bank.timing.bound_ps
        assert bank.timing.tau_ps == pytest.approx(alone.tau_ps, rel=0.05)
    assert extra["rise"] == pytest.approx(159.6, abs=0.2)
    assert abs(extra["rise"] - extra["fall"]) < 20


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def test_deck_loads_every_hit_with_its_routed_pin():
    routed = timing.loads(recorded("loads_tt.txt"))
    text = bench.deck([".include header.spice", ".include cells.spice"], routed, 200e-12)
    assert text.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
    assert ".csparam tstep = 2.0000e-10" in text
    assert ".csparam first = 0" in text and ".csparam last = 2" in text
    fall = bench.deck([".include header.spice"], routed, 200e-12, direction=1)
    assert ".csparam first = 1" in fall and ".csparam last = 2" in fall
    for bit, load in enumerate(routed):
        assert f".param route{bit} = {load:.4f}f" in text
        assert re.search(rf"^ch{bit}\s+h{bit}\s+0 \{{route{bit}\}}$", text, re.MULTILINE)
    assert "cload" not in text


def test_each_corner_has_its_liberty_and_extraction_rules():
    assert bench.LIBERTY == {"tt": "tt_025C_1v80", "ss_hot": "ss_100C_1v60",
                             "ff_cold": "ff_n40C_1v95"}
    assert bench.RULES == {"tt": "nom", "ss_hot": "max", "ff_cold": "min"}


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

@pytest.fixture
def replayed(monkeypatch, tmp_path):
    """The bench run on the recorded tt outputs, the deck's as given."""
    def replay(spice):
        monkeypatch.setattr(bench, "openroad", lambda folder, name, corner, input_ns=None:
                            recorded(f"{name}_tt.txt"))
        monkeypatch.setattr(bench, "spice", lambda *args: spice)
        monkeypatch.setattr(bench, "joined_loads", lambda corner: [2.5] * 30 + [3.25])
        bench.main([])
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    return replay


def test_command_prints_the_row_figure_first(replayed, capsys):
    replayed(recorded("spice_tt.txt"))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "total_ns = 5.2712"
    assert "decision_ns = 2.6883" in lines
    assert "routed_load_ff = 4.9788" in lines
    assert "joined_load_ff = 3.2500" in lines


def test_command_without_a_hit_edge_exits_before_any_figure(replayed, capsys):
    text = recorded("spice_tt.txt")
    with pytest.raises(SystemExit) as stop:
        replayed(edited(text, edge_line(text, 0, "100") + "\n", ""))
    assert "no hit edge" in str(stop.value.code)
    assert " = " not in capsys.readouterr().out


# ------------------------------------------------------------------
# ngspice streams
# ------------------------------------------------------------------

def fake_ngspice(tmp_path, errors="stop when time > 1.5e-08\n"):
    """A stand-in that breaks a record on stdout with a message on stderr."""
    path = tmp_path / "ngspice"
    path.write_text("#!/usr/bin/env python3\n"
                    "import sys\n"
                    "sys.stdout.write('timing_pass direction 0 pass 3 ')\n"
                    "sys.stdout.flush()\n"
                    f"sys.stderr.write({errors!r})\n"
                    "sys.stderr.flush()\n"
                    "sys.stdout.write('trial_uv 812.5 wrong_presets 0 decided 31\\n')\n")
    path.chmod(0o755)
    return str(path)


def test_stop_messages_on_stderr_leave_the_records_whole(tmp_path):
    routed = timing.loads(recorded("loads_tt.txt"))
    output = bench.spice(tmp_path, [], routed, 200e-12, command=fake_ngspice(tmp_path))
    whole = "timing_pass direction 0 pass 3 trial_uv 812.5 wrong_presets 0 decided 31"
    assert output.splitlines() == [whole, whole]
    assert "stop when time" in (tmp_path / "timing_rise.log").read_text()


def test_error_on_stderr_fails(tmp_path):
    routed = timing.loads(recorded("loads_tt.txt"))
    command = fake_ngspice(tmp_path, errors="Error: singular matrix\n")
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.spice(tmp_path, [], routed, 200e-12, command=command)


# ------------------------------------------------------------------
# Joined loads
# ------------------------------------------------------------------

def test_joined_loads_need_the_extracted_block(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "JOINED", tmp_path / "sfcomp.spice")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.BenchError, match="sfcomp.spice is missing"):
        bench.joined_loads("tt")


def test_joined_loads_refuse_a_netlist_without_hits(monkeypatch, tmp_path):
    for name in ("JOINED", "BANK"):
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text("* empty\n.subckt x a b\nC0 a b 1f\n.ends\n")
        monkeypatch.setattr(bench, name, path)
    routed = tmp_path / "final.v"
    routed.write_text("module x (a);\n input a;\nendmodule\n")
    monkeypatch.setattr(bench, "ROUTED", routed)
    with pytest.raises(bench.BenchError, match=r"no capacitance on hit\[0\]"):
        bench.joined_loads("tt")
