# ------------------------------------------------------------------
# test_unit_study.py    points and figures of the unit size study
# ------------------------------------------------------------------

import copy
import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("unit_study", ROOT / "benches" / "unit_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
StudyError = study.StudyError

BASE = tomllib.loads((ROOT / "designs" / "sflash" / "sizes.toml").read_text())
SCHEMATIC = (ROOT / "xschem" / "sflash_unit.sch").read_text()


def step_line(rise=(1000.0, 1100.0), fall=(900.0, 1050.0), vref=0.9, errors=(0, 0, 0)):
    return (f"cm_step vref {vref} trip_prev0_mv -0.8 trip_prev1_mv -0.8"
            f" rise_1mv_ps {rise[0]} rise_0p1mv_ps {rise[1]}"
            f" fall_1mv_ps {fall[0]} fall_0p1mv_ps {fall[1]}"
            f" preset_errors {errors[0]} bracket_errors {errors[1]} timing_errors {errors[2]}")


# ------------------------------------------------------------------
# Points
# ------------------------------------------------------------------

def test_overrides_on_the_base():
    before = copy.deepcopy(BASE)
    sizes = study.merge(BASE, {"input_pair": {"w": 2.5, "l": 0.15}, "tail": {"nf": 1},
                               "sr_p": {"w": 2}})
    assert sizes["input_pair"] == {"kind": "nfet_01v8", "w": 2.5, "l": 0.15, "nf": 1}
    assert sizes["tail"]["nf"] == 1 and sizes["tail"]["w"] == BASE["tail"]["w"]
    assert sizes["sr_p"]["w"] == 2.0 and isinstance(sizes["sr_p"]["w"], float)
    assert sizes["latch_n"] == BASE["latch_n"]
    assert BASE == before


@pytest.mark.parametrize("overrides", [{"latch": {"w": 1.0}}, {"latch_n": {"width": 1.0}},
                                       {"latch_n": {"w": 0}}, {"tail": {"nf": 1.5}},
                                       {"tail": {"nf": 0}}, {"latch_n": 1.0}])
def test_bad_override_fails(overrides):
    with pytest.raises(StudyError):
        study.merge(BASE, overrides)


def test_like_and_its_option():
    points = {"present": {}, "fast": {"input_pair": {"w": 2.5, "l": 0.15}},
              "one_finger_tail": {"like": "present", "tail": {"nf": 1}}}
    sizes = study.resolve(points, BASE)
    assert sizes["one_finger_tail"]["input_pair"]["w"] == BASE["input_pair"]["w"]
    sizes = study.resolve(points, BASE, {"one_finger_tail": "fast"})
    assert sizes["one_finger_tail"]["input_pair"]["w"] == 2.5
    assert sizes["one_finger_tail"]["tail"]["nf"] == 1
    assert sizes["fast"]["tail"]["nf"] == BASE["tail"]["nf"]


@pytest.mark.parametrize("likes", [{"one_finger_tail": "chosen"}, {"fast": "one_finger_tail",
                                                                   "one_finger_tail": "fast"}])
def test_like_of_no_point_or_a_loop_fails(likes):
    points = {"fast": {}, "one_finger_tail": {"tail": {"nf": 1}}}
    with pytest.raises(StudyError):
        study.resolve(points, BASE, likes)


def test_points_file_reads():
    sizes = study.load_points()
    assert "chosen" in sizes and sizes["chosen"] == BASE
    assert sizes["present"]["input_pair"]["l"] == 0.5
    assert sizes["one_finger_tail"]["tail"]["nf"] == 1
    assert sizes["one_finger_tail"]["input_pair"] == BASE["input_pair"]


# ------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------

def test_schematic_of_the_base_is_unchanged():
    assert study.resize_schematic(SCHEMATIC, BASE) == SCHEMATIC


def test_schematic_takes_total_width():
    sizes = study.merge(BASE, {"input_pair": {"w": 2.5, "l": 0.15}, "tail": {"w": 0.8, "nf": 2}})
    text = study.resize_schematic(SCHEMATIC, sizes)
    assert "{name=M1\nW=2.5\nL=0.15\nnf=1\n" in text
    assert "{name=M2\nW=2.5\nL=0.15\nnf=1\n" in text
    assert "{name=M0\nW=1.6\nL=0.15\nnf=2\n" in text


def test_schematic_of_another_kind_or_missing_device_fails():
    with pytest.raises(StudyError, match="M3"):
        study.resize_schematic(SCHEMATIC, study.merge(BASE, {"latch_n": {"kind": "nfet_01v8_lvt"}}))
    with pytest.raises(StudyError, match="M24"):
        study.resize_schematic(SCHEMATIC.replace("{name=M24\n", "{name=MX\n"), BASE)


def test_one_step_of_the_sweep():
    deck = (ROOT / "benches" / "cm_range.sp").read_text()
    assert "let step = 4\nwhile step lt 5\n" in study.one_step(deck)
    with pytest.raises(StudyError):
        study.one_step(deck.replace("while step lt 10", "while step lt 9"))


# ------------------------------------------------------------------
# Bound
# ------------------------------------------------------------------
# ln(10^6) / ln(10) = 6, so the bound is t(1 mV) + 6 (t(0.1 mV) - t(1 mV)):
# 1000 + 6 * 100 = 1600 ps and 900 + 6 * 150 = 1800 ps.

def test_bound_picks_the_slower_fall():
    values = study.bound(step_line())
    assert values["rise_bound_ns"] == pytest.approx(1.6)
    assert values["fall_bound_ns"] == pytest.approx(1.8)
    assert values["bound_ss_hot_ns"] == pytest.approx(1.8)
    assert values["slower"] == "fall"


def test_bound_picks_the_slower_rise():
    values = study.bound(step_line(rise=(900.0, 1050.0), fall=(1000.0, 1100.0)))
    assert values["bound_ss_hot_ns"] == pytest.approx(1.8)
    assert values["slower"] == "rise"


@pytest.mark.parametrize("log", [
    "",
    "supply = 1.6\n",
    step_line() + "\n" + step_line(),
    step_line().replace("rise_1mv_ps 1000.0", "rise_1mv_ps 1e3x"),
    step_line().replace(" timing_errors 0", ""),
    step_line(vref=0.8),
    step_line(errors=(0, 0, 1)),
    step_line(errors=(0, 1, 0)),
    step_line(fall=(900.0, 900.0)),
])
def test_garbled_or_missing_bound_fails(log):
    with pytest.raises(StudyError):
        study.bound(log)


# ------------------------------------------------------------------
# Charge and wiring
# ------------------------------------------------------------------

def test_charge_figures():
    log = "cycles = 6\ncharge_vdd_fc = 90.4\ncharge_clk_fc = 23.0\ncharge_fc = 113.4\n"
    values = study.figures(log, study.CHARGE_NAMES)
    assert values == {"charge_fc": 113.4, "charge_vdd_fc": 90.4, "charge_clk_fc": 23.0}


@pytest.mark.parametrize("log", [
    "",
    "charge_vdd_fc = 90.4\ncharge_clk_fc = 23.0\n",
    "charge_vdd_fc = 90.4\ncharge_clk_fc = 23.0\ncharge_fc = abc\n",
    "charge_vdd_fc = 90.4\ncharge_clk_fc = 23.0\ncharge_fc = nan\n",
    "charge_vdd_fc = 90.4\ncharge_clk_fc = 23.0\ncharge_fc = 113.4\ncharge_fc = 112.0\n",
])
def test_garbled_or_missing_charge_fails(log):
    with pytest.raises(StudyError):
        study.figures(log, study.CHARGE_NAMES)


def test_wiring_sums_every_capacitor_on_the_net():
    netlist = ("X0 outp outn dn2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n"
               "Cw0 clk outp 1.2e-15\nCw1 outp\n+ outn 0.5f\nCw2 outn vss 2e-16\n")
    wiring = study.wiring_ff(netlist)
    assert wiring["outp"] == pytest.approx(1.7)
    assert wiring["outn"] == pytest.approx(0.7)
    with pytest.raises(StudyError):
        study.wiring_ff("Cw0 clk outp 1.2e-15\n")
    with pytest.raises(StudyError):
        study.wiring_ff("Cw0 clk outp abc\nCw1 outn vss 1f\n")


def test_failed_point_shows_no_figure():
    point = study.Point("one_finger_tail", BASE, Path("unused"))
    point.values["bound_ss_hot_ns"] = 2.0
    point.reasons.append("charge: the bench printed no charge_fc")
    lines = study.table([point])
    assert lines[1].split()[-1] == "failed"
    assert lines[1].split()[6] == "failed"
    assert lines[-1] == "one_finger_tail: charge: the bench printed no charge_fc"
    assert study.row(point)["charge_ff_cold_fc"] == ""
