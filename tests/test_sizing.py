# ------------------------------------------------------------------
# test_sizing.py    input pair sizing, equations and checks
# ------------------------------------------------------------------

import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from sugra import sizing
from sugra.analysis.mismatch import MismatchError
from sugra.sizing import SizingError
from cases.kits import PDK_ROOT, edit, kit_copy  # noqa: F401 (fixture)

ROOT = Path(__file__).resolve().parents[1]

NFET = r"(\.subckt\s+sky130_fd_pr__nfet_01v8\s.*?\+ delvto = )(\{[^}]*\})"

UNIT = """\
.subckt sflash_unit clk vin vref hit vdd vss
XM1 dn1 vin tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1
XM2 dn2 vref tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1
XM3 outn outp dn1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XM4 outp outn dn2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XM5 outn outp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 m=1
XM6 outp outn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 m=1
XM7 outn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM8 outp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM9 dn1 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM10 dn2 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
"""

OUTPUT = """\
measure_errors = 0
bracket_errors = 0
presets = 0
offset_mv = -21.4844
xm1_delvto = -0.00463056
"""
NAMES = ["presets", "offset_mv", "xm1_delvto"]


# ------------------------------------------------------------------
# Threshold sigma
# ------------------------------------------------------------------
# nfet_01v8: 3.356 mV / sqrt(w l) times (0.064/l + 0.992)
# (0.245/w + 0.965) (0.056/(w l) + 0.999). pfet_01v8: 5.856 mV / sqrt(w l).

def test_nfet_of_one_um():
    # 3.356 * 1.5056 / sqrt(0.5) = 7.1459 mV
    assert sizing.threshold_sigma("nfet_01v8", 1, 0.5) == pytest.approx(7.1459e-3, rel=1e-4)


def test_latch_nfet():
    # 3.356 * 1.41867 * 1.455 * 1.74567 / sqrt(0.075) = 44.157 mV
    assert sizing.threshold_sigma("nfet_01v8", 0.5, 0.15) == pytest.approx(44.157e-3, rel=1e-4)


def test_latch_pfet():
    # 5.856 / sqrt(0.075) = 21.383 mV
    assert sizing.threshold_sigma("pfet_01v8", 0.5, 0.15) == pytest.approx(21.383e-3, rel=1e-4)


def test_pair_is_root_two_of_one_device():
    # 7.1459 * sqrt(2) = 10.106 mV
    assert sizing.pair_offset_sigma("nfet_01v8", 1, 0.5) == pytest.approx(10.106e-3, rel=1e-4)


def test_size_just_below_the_minimum():
    assert sizing.minimum_width("nfet_01v8", 0.5) == pytest.approx(0.42)
    with pytest.raises(MismatchError, match="bin"):
        sizing.threshold_sigma("nfet_01v8", 0.41, 0.5)


def test_unknown_kit():
    with pytest.raises(MismatchError, match="nokit"):
        sizing.threshold_sigma("nfet_01v8", 1, 0.5, kit="nokit")
    with pytest.raises(MismatchError, match="nokit"):
        sizing.minimum_width("nfet_01v8", 0.5, kit="nokit")


def test_mismatch_parameter_removed(kit_copy):
    edit(kit_copy, "models_global.spice", r"\n\+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 =[^\n]*", "")
    with pytest.raises(MismatchError, match="sw_mm_vth0_sky130_fd_pr__nfet_01v8"):
        sizing.pair_offset_sigma("nfet_01v8", 1, 0.5, pdk_root=kit_copy)


# ------------------------------------------------------------------
# Current factor
# ------------------------------------------------------------------

def test_kit_draws_the_threshold_alone():
    shifts, _, _ = sizing.draws("nfet_01v8", 1, 0.5)
    assert "delvto" in shifts and "nf" in shifts
    assert [key for key, shift in shifts.items() if shift] == ["delvto"]
    assert sizing.current_factor_sigma("nfet_01v8", 1, 0.5) == 0.0
    assert sizing.current_factor_sigma("pfet_01v8", 0.5, 0.15) == 0.0


def test_current_factor_draw_is_read_and_stops(kit_copy):
    edit(kit_copy, "models_fet.spice", NFET, r"\1\2\n+ mulu0 = {1+0.01*AGAUSS(0,1.0,1)}")
    sigma = sizing.current_factor_sigma("nfet_01v8", 1, 0.5, pdk_root=kit_copy)
    assert sigma == pytest.approx(0.01, rel=1e-9)
    with pytest.raises(SizingError, match="current factor"):
        sizing.pair_offset_sigma("nfet_01v8", 1, 0.5, pdk_root=kit_copy)


# ------------------------------------------------------------------
# Eq. 5 and Eq. 7
# ------------------------------------------------------------------

@pytest.mark.parametrize("vin, expected", [
    (0.900, 0.5),
    (0.915, 0.841345),    # one sigma above
    (0.870, 0.0227501),   # two sigma below
])
def test_probability(vin, expected):
    assert sizing.probability(vin, 0.9, 15e-3) == pytest.approx(expected, abs=1e-6)


def test_probability_at_both_ends():
    assert sizing.probability(0.9 - 0.15, 0.9, 15e-3) < 1e-6
    assert sizing.probability(0.9 + 0.15, 0.9, 15e-3) > 1 - 1e-6


@pytest.mark.parametrize("n_th, expected", [
    (5,  0.885162),       # 0.9 V - 0.98917 sigma
    (16, 0.900607),       # 0.9 V + 0.04044 sigma
    (26, 0.914838),
])
def test_effective_threshold(n_th, expected):
    assert sizing.effective_threshold(n_th, 31, 15e-3, 0.9) == pytest.approx(expected, abs=1e-6)


def test_threshold_sense_and_inverse():
    assert sizing.effective_threshold(1, 31, 15e-3, 0.9) < 0.9 - 25e-3
    assert sizing.effective_threshold(30, 31, 15e-3, 0.9) > 0.9 + 25e-3
    level = sizing.effective_threshold(9, 31, 15e-3, 0.9)
    assert sizing.probability(level, 0.9, 15e-3) == pytest.approx(9 / 31, rel=1e-9)


@pytest.mark.parametrize("n_th, sigma", [(0, 15e-3), (31, 15e-3), (16, 0.0)])
def test_threshold_outside_its_range(n_th, sigma):
    with pytest.raises(SizingError):
        sizing.effective_threshold(n_th, 31, sigma, 0.9)


# ------------------------------------------------------------------
# Width choice
# ------------------------------------------------------------------

LATCH = 4e-3


def stub(totals):
    return lambda w: math.sqrt(totals[w] ** 2 - LATCH ** 2)


def test_lower_width_nearer():
    totals = {0.5: 15.4e-3, 0.55: 14.3e-3}
    w, total = sizing.choose_width(LATCH, stub(totals), start=0.5)
    assert w == 0.5 and total == pytest.approx(15.4e-3)


def test_upper_width_nearer():
    totals = {0.5: 15.7e-3, 0.55: 14.6e-3}
    w, total = sizing.choose_width(LATCH, stub(totals), start=0.5)
    assert w == 0.55 and total == pytest.approx(14.6e-3)


def test_first_width_already_under():
    assert sizing.choose_width(LATCH, stub({0.5: 14.0e-3}), start=0.5)[0] == 0.5


def test_grid_starts_at_the_kit_minimum():
    # 0.42 um rounds up to 0.45 um on the grid
    w, total = sizing.choose_width(0.0, target=0.1, length=0.5)
    assert w == 0.45
    assert total == pytest.approx(math.sqrt(2) * sizing.threshold_sigma("nfet_01v8", 0.45, 0.5))


def test_latch_alone_over_the_target():
    with pytest.raises(SizingError, match="no width"):
        sizing.choose_width(16e-3, lambda w: 0.0, start=0.5)


def test_search_without_a_length():
    with pytest.raises(SizingError, match="length"):
        sizing.choose_width(7e-3)
    with pytest.raises(SizingError, match="length"):
        sizing.choose_width(7e-3, start=0.5)


# ------------------------------------------------------------------
# Width against the kit's Pelgrom figure
# ------------------------------------------------------------------

GLOBAL = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_global.spice"


def pelgrom():
    """sw_mm_vth0 of nfet_01v8 in V um, as models_global.spice lists it."""
    text = GLOBAL.read_text()
    match = re.search(r"^\+\s*sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*(\S+)", text, re.MULTILINE)
    assert match, f"no sw_mm_vth0_sky130_fd_pr__nfet_01v8 in {GLOBAL}"
    return float(match.group(1))


def kit_vth_sigma(w, l, a):
    # delvto of sky130_fd_pr__nfet_01v8 at one draw, mult = 1, sizes in um
    return (a / math.sqrt(w * l) * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965)
            * (0.001 * 56 / (w * l) + 0.999))


def solved_width(l, latch, a):
    # The pair takes what the latch leaves of 15 mV, and its devices
    # 1/sqrt(2) of that each. Sigma falls with W, so bisect.
    goal = math.sqrt(sizing.TARGET ** 2 - latch ** 2) / math.sqrt(2)
    low, high = 0.42, 100.0
    while high - low > 1e-9:
        middle = (low + high) / 2
        if kit_vth_sigma(middle, l, a) > goal:
            low = middle
        else:
            high = middle
    return high


def test_kit_pelgrom_figure():
    assert pelgrom() == pytest.approx(3.356e-3)


@pytest.mark.parametrize("l, latch", [(0.15, 7e-3), (0.5, 7e-3), (0.15, 11e-3)])
def test_width_against_pelgrom(l, latch):
    a = pelgrom()
    exact = solved_width(l, latch, a)
    total = lambda w: math.hypot(math.sqrt(2) * kit_vth_sigma(w, l, a), latch)

    # nearer of the two grid widths either side of the exact one
    below = round(math.floor(exact / sizing.GRID) * sizing.GRID, 2)
    above = round(below + sizing.GRID, 2)
    expected = min((below, above), key=lambda w: abs(total(w) - sizing.TARGET))

    w, sigma = sizing.choose_width(latch, length=l)
    assert abs(w - exact) < sizing.GRID
    assert w == expected
    assert sigma == pytest.approx(total(w), rel=1e-9)


@pytest.mark.parametrize("l", [0.149, 20.2])
def test_length_outside_every_bin(l):
    with pytest.raises(MismatchError, match="bin"):
        sizing.choose_width(7e-3, length=l)


@pytest.mark.parametrize("l", [0.15, 20.19])
def test_length_at_the_bin_edges(l):
    assert sizing.minimum_width("nfet_01v8", l) == pytest.approx(0.42)


# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------

@pytest.mark.parametrize("simulated", [11.49e-3, 8.51e-3])
def test_agreement_inside(simulated):
    sizing.check_agreement(10e-3, simulated)


@pytest.mark.parametrize("simulated", [11.51e-3, 8.49e-3, float("nan")])
def test_agreement_outside(simulated):
    with pytest.raises(SizingError, match="differs"):
        sizing.check_agreement(10e-3, simulated)


SIGMA = {name: 1e-3 for name in sizing.LATCH}


def test_latch_share_sums_squares():
    sensitivity = {name: 0.0 for name in sizing.LATCH}
    sensitivity.update(XM1=1.0, XM3=0.03, XM4=-0.04)
    # sqrt(0.03^2 + 0.04^2) * 1 mV = 0.05 mV
    assert sizing.combine(sensitivity, SIGMA) == pytest.approx(0.05e-3)


@pytest.mark.parametrize("control, passes", [(1.0099, True), (1.0101, False),
                                             (0.9901, True), (0.9899, False)])
def test_control_device(control, passes):
    sensitivity = {name: 0.0 for name in sizing.LATCH}
    sensitivity["XM1"] = control
    if passes:
        sizing.combine(sensitivity, SIGMA)
    else:
        with pytest.raises(SizingError, match="XM1"):
            sizing.combine(sensitivity, SIGMA)


def test_latch_device_missing():
    sensitivity = {"XM1": 1.0}
    with pytest.raises(SizingError, match="XM3"):
        sizing.combine(sensitivity, SIGMA)


def test_pooled_draw_sigma():
    # deviations -1, 1 and -2, 2 mV over 4 - 2 degrees of freedom
    samples = {1: {"xm1_delvto": 0.010, "xm2_delvto": 0.000},
               2: {"xm1_delvto": 0.012, "xm2_delvto": 0.004}}
    assert sizing.draw_sigma(samples, ["XM1", "XM2"]) == pytest.approx(math.sqrt(5) * 1e-3)


# ------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------

def test_output_read():
    values = sizing.figures(OUTPUT, NAMES)
    assert values["offset_mv"] == -21.4844
    assert values["xm1_delvto"] == -0.00463056


@pytest.mark.parametrize("old, new, says", [
    ("offset_mv = -21.4844", "offset_mv = -21.4.844", "no number"),
    ("offset_mv = -21.4844\n", "", "no offset_mv"),
    ("bracket_errors = 0", "bracket_errors = 1", "more than"),
    ("measure_errors = 0", "measure_errors = 2", "measure"),
])
def test_output_garbled(old, new, says):
    with pytest.raises(SizingError, match=says):
        sizing.figures(OUTPUT.replace(old, new), NAMES)


def test_empty_output():
    with pytest.raises(SizingError, match="no "):
        sizing.figures("", NAMES)


def test_seeds_checked():
    samples = {1: {"offset_mv": 1.0, "xm1_delvto": 0.001},
               2: {"offset_mv": -2.0, "xm1_delvto": -0.003}}
    sizing.check_seeds(samples, dict(samples[1]))

    with pytest.raises(SizingError, match="different draws"):
        sizing.check_seeds(samples, {"offset_mv": 1.0, "xm1_delvto": 0.002})
    twins = {1: samples[1], 2: dict(samples[1])}
    with pytest.raises(SizingError, match="same draws"):
        sizing.check_seeds(twins, dict(samples[1]))
    bare = {1: {"offset_mv": 1.0}, 2: {"offset_mv": 2.0}}
    with pytest.raises(SizingError, match="no draws"):
        sizing.check_seeds(bare, dict(bare[1]))


# ------------------------------------------------------------------
# Netlist edits
# ------------------------------------------------------------------

def test_gate_shift_sense():
    nfet = sizing.with_gate_shift(UNIT, "XM3", 5e-3)
    assert "XM3 outn shift_xm3 dn1 vss" in nfet
    assert "vshift_xm3 outp shift_xm3 0.005\n.ends" in nfet

    pfet = sizing.with_gate_shift(UNIT, "XM5", 5e-3)
    assert "XM5 outn shift_xm5 vdd vdd" in pfet
    assert "vshift_xm5 shift_xm5 outp 0.005\n.ends" in pfet


def test_pair_width_set():
    text = sizing.with_pair_width(UNIT, 0.65)
    units = sizing.devices(text)
    assert units["XM1"]["w"] == units["XM2"]["w"] == 0.65
    assert units["XM3"]["w"] == 0.5


def test_pair_length_set():
    text = sizing.with_pair_length(sizing.with_pair_width(UNIT, 2.55), 0.15)
    units = sizing.devices(text)
    assert units["XM1"]["l"] == units["XM2"]["l"] == 0.15
    assert units["XM1"]["w"] == units["XM2"]["w"] == 2.55
    assert units["XM3"]["l"] == 0.15 and units["XM3"]["w"] == 0.5


def test_netlist_at_the_chosen_length():
    assert sizing.with_chosen_length(UNIT, 0.5) == UNIT
    units = sizing.devices(sizing.with_chosen_length(UNIT, 0.15))
    assert units["XM1"]["l"] == units["XM2"]["l"] == 0.15
    assert units["XM1"]["w"] == 1.0

    # one pair device off the length is enough to set both
    skewed = UNIT.replace("XM2 dn2 vref tail vss sky130_fd_pr__nfet_01v8 L=0.5",
                          "XM2 dn2 vref tail vss sky130_fd_pr__nfet_01v8 L=0.55")
    units = sizing.devices(sizing.with_chosen_length(skewed, 0.5))
    assert units["XM1"]["l"] == units["XM2"]["l"] == 0.5


def test_pair_length_not_found():
    unit = UNIT.replace("XM2 dn2 vref tail vss sky130_fd_pr__nfet_01v8 L=0.5",
                        "XM2 dn2 vref tail vss sky130_fd_pr__nfet_01v8")
    with pytest.raises(SizingError, match="length of XM2"):
        sizing.with_pair_length(unit, 0.15)


def test_netlist_without_a_latch_device():
    with pytest.raises(SizingError, match="XM7"):
        sizing.devices(UNIT.replace("XM7 ", "XM70 "))


RESULT = {"w": 0.65, "l": 0.5, "seeds": list(range(1, 201)), "pair_mv": 14.0, "latch_mv": 4.0,
          "calculated_mv": 14.56, "simulated_mv": 15.1, "current_factor_sigma": 0.0}


def header(text):
    lines = text.split("\n")[3:]
    return " ".join(line[2:] for line in lines[:lines.index("")])


def sizes_copy(tmp_path, pattern=None, replacement=None):
    path = tmp_path / "sizes.toml"
    text = sizing.SIZES.read_text()
    if pattern:
        text, count = re.subn(pattern, replacement, text, count=1)
        assert count == 1
    path.write_text(text)
    return path


# l of [input_pair] alone, not of the sections after it
PAIR_L = r"(\[input_pair\][^\[]*?\nl\s*=\s*)[^\n]*"


def test_sizes_rewritten(tmp_path):
    path = sizes_copy(tmp_path, PAIR_L, r"\g<1>0.5")
    before = tomllib.loads(path.read_text())
    sizing.write_sizes(RESULT, path)

    text = path.read_text()
    after = tomllib.loads(text)
    assert after["input_pair"]["w"] == 0.65
    before["input_pair"]["w"] = 0.65
    assert after == before
    assert text.startswith("# " + "-" * 66 + "\n# sizes.toml")
    assert "generated by python -m sugra.sizing," in header(text)
    assert "W = 0.65 um and L = 0.5 um" in header(text)
    assert "14.56 mV" in header(text) and "15.10 mV" in header(text)
    assert "seeds 1 to 200" in header(text)


def test_sizes_with_a_new_length(tmp_path):
    path = sizes_copy(tmp_path, PAIR_L, r"\g<1>0.5")
    before = tomllib.loads(path.read_text())
    sizing.write_sizes({**RESULT, "w": 2.55, "l": 0.15}, path,
                       f"{sizing.COMMAND} --length 0.15")

    text = path.read_text()
    after = tomllib.loads(text)
    before["input_pair"].update(w=2.55, l=0.15)
    assert after == before
    assert "generated by python -m sugra.sizing --length 0.15," in header(text)
    assert "W = 2.55 um and L = 0.15 um" in header(text)


# [input_pair] without its l line
NO_PAIR_L = r"(\[input_pair\][^\[]*?)\nl\s*=[^\n]*"


def test_sizes_without_a_length_to_write(tmp_path):
    path = sizes_copy(tmp_path, NO_PAIR_L, r"\1")
    with pytest.raises(SizingError, match="no l in"):
        sizing.write_sizes(RESULT, path)


def test_sizes_without_input_pair(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(sizing.SIZES.read_text().replace("[input_pair]", "[pair]"))
    with pytest.raises(SizingError, match="input_pair"):
        sizing.write_sizes({"w": 0.65}, path)


def test_sizes_without_banner(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(sizing.SIZES.read_text().split("\n", 3)[3])
    with pytest.raises(SizingError, match="banner"):
        sizing.write_sizes({"w": 0.65}, path)


def test_corner_missing():
    assert sizing.corner("tt")["vdd"] == 1.8
    with pytest.raises(SizingError, match="no corner"):
        sizing.corner("slow_and_hot")


# ------------------------------------------------------------------
# Pair length
# ------------------------------------------------------------------

def test_length_read(tmp_path):
    assert sizing.pair_length(sizes_copy(tmp_path, PAIR_L, r"\g<1>0.15")) == 0.15
    assert sizing.pair_length(sizes_copy(tmp_path, PAIR_L, r"\g<1>1")) == 1.0


def test_length_missing(tmp_path):
    with pytest.raises(SizingError, match="no l in"):
        sizing.pair_length(sizes_copy(tmp_path, NO_PAIR_L, r"\1"))


@pytest.mark.parametrize("value", ['"half"', "0", "-0.5", "true", "nan"])
def test_length_garbled(tmp_path, value):
    with pytest.raises(SizingError, match="positive number"):
        sizing.pair_length(sizes_copy(tmp_path, PAIR_L, rf"\g<1>{value}"))


def test_sizes_file_unreadable(tmp_path):
    with pytest.raises(SizingError, match="no sizes file"):
        sizing.pair_length(tmp_path / "none.toml")
    with pytest.raises(SizingError, match="input_pair"):
        sizing.pair_length(sizes_copy(tmp_path, r"\[input_pair\]", "[pair]"))
    with pytest.raises(SizingError, match="no TOML"):
        sizing.pair_length(sizes_copy(tmp_path, r"\[input_pair\]", "[input_pair"))


def command_inputs(tmp_path, pattern=PAIR_L, replacement=r"\g<1>0.5"):
    sizes = sizes_copy(tmp_path, pattern, replacement)
    netlist = tmp_path / "sflash_unit.spice"
    netlist.write_text(UNIT)
    return {"sizes": sizes, "netlist": netlist, "runs": tmp_path / "runs"}


# Each case must stop before the first ngspice run, so no runs folder
@pytest.mark.parametrize("pattern, replacement, length, error, says", [
    (NO_PAIR_L, r"\1", None, SizingError, "no l in"),
    (NO_PAIR_L, r"\1", 0.15, SizingError, "no l in"),
    (PAIR_L, r"\g<1>0.1", None, MismatchError, "bin"),
    (PAIR_L, r"\g<1>0.5", 0.149, MismatchError, "bin"),
    (PAIR_L, r"\g<1>0.5", -0.15, SizingError, "--length"),
])
def test_command_stops_early(tmp_path, pattern, replacement, length, error, says):
    inputs = command_inputs(tmp_path, pattern, replacement)
    before = inputs["sizes"].read_text()
    with pytest.raises(error, match=says):
        sizing.run(length=length, **inputs)
    assert not inputs["runs"].exists()
    assert inputs["sizes"].read_text() == before


def test_length_option():
    assert sizing.arguments(["--length", "0.15"]).length == 0.15
    assert sizing.arguments([]).length is None
    with pytest.raises(SystemExit):
        sizing.arguments(["--length", "short"])


# ------------------------------------------------------------------
# One bisection
# ------------------------------------------------------------------

def test_shifted_input_device_moves_the_trip(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not sizing.NETLIST.is_file():
        pytest.fail(f"no unit netlist {sizing.NETLIST}; run make all first")

    # 20 mV on the vin device's gate needs 20 mV more at vin
    netlist = sizing.with_gate_shift(sizing.NETLIST.read_text(), "XM1", 20e-3)
    values = sizing.simulate(tmp_path / "run", netlist, sizing.corner("tt"), "tt",
                             resolution=1e-3)
    assert values["offset_mv"] == pytest.approx(20, abs=1)

