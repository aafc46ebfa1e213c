# ------------------------------------------------------------------
# test_passives.py    MIM and poly resistor hand values
# ------------------------------------------------------------------

import pytest

from sugra.analysis.mismatch import MismatchError
from sugra.analysis.passives import (capacitance_sigma, ratio_sigma, resistance_sigma,
                                     tap_sigma, unit_capacitance, unit_resistance)
from cases.kits import edit, kit_copy  # noqa: F401 (fixture)

RESISTORS = "models_resistors.spice"
MIM       = r"(\.subckt\s+sky130_fd_pr__cap_mim_m3_1\s.*?carea = )(\{[^\n]*\})"
WEFF      = r"(\.subckt\s+sky130_fd_pr__res_high_po\s.*?\+ weff = )(\{[^\n]*\})"
BODY      = r"(\.subckt\s+sky130_fd_pr__res_high_po\s.*?\.model rbody_model r\s*\n\+ rsh = )(\{[^\n]*\})"
HEAD      = r"(\.subckt\s+sky130_fd_pr__res_high_po\s.*?\.model rhead_model r\s*\n\+ rsh = )(\{[^\n]*\})"


# ------------------------------------------------------------------
# MIM unit
# ------------------------------------------------------------------
# wc = lc = 4 + 0.15 = 4.15 um, with sw_cap_mim_dw = 0.15 um and
# sw_cap_mim_ca = 2.0 fF/um2. The mismatch is sw_mm_cmim = 0.0047
# over sqrt(wc lc).

def test_unit_of_four_um():
    # 2.0 * 4.15 * 4.15 = 34.445 fF
    assert unit_capacitance(4, 4) == pytest.approx(34.445e-15, rel=1e-6)


def test_unit_mismatch():
    # 0.0047 / 4.15 = 0.113253%
    assert capacitance_sigma(4, 4) == pytest.approx(1.13253e-3, rel=1e-5)


def test_ratio_of_two_groups():
    # 0.113253% * sqrt(2/4) = 0.080082%, and sqrt(2) times for single units
    sigma = capacitance_sigma(4, 4)
    assert ratio_sigma(sigma, 4) == pytest.approx(8.0082e-4, rel=1e-4)
    assert ratio_sigma(sigma, 1) == pytest.approx(1.60164e-3, rel=1e-4)


def test_empty_group_fails():
    with pytest.raises(ValueError, match="not 0"):
        ratio_sigma(1e-3, 0)


# ------------------------------------------------------------------
# Poly resistor unit
# ------------------------------------------------------------------
# weff = w - 0.001 + 2e6 sw_polycd + 2 sw_polycd and leff = l + 0.247,
# in um. The body is 325 ohm/sq times leff/weff with tc1 = 0.514e-3
# and tc2 = 0.122e-5 about 30 C. The head is 345.8312 ohm/sq over
# weff + 0.1558 and has no temperature term. At w = 1.41 and l = 5:
#
#   corner    sw_polycd   weff      body (30 C)   heating    head
#   tt 25     0           1.409     1210.273      0.997461   221.007
#   ss 100    5.5 nm      1.420     1200.898      1.041958   219.464
#   ff -40    -5.5 nm     1.398     1219.796      0.969998   222.571
#
# The body varies by 0.0206 / sqrt(1.41 * 5) = 0.77584% and the head
# by 0.063 / sqrt(1.41) = 5.30556%, each with a draw of its own.

def test_unit_at_tt():
    # 1210.273 * 0.997461 + 221.007 = 1207.200 + 221.007 = 1428.206 ohm
    assert unit_resistance(1.41, 5, "tt", 25) == pytest.approx(1428.206, rel=1e-6)


def test_unit_at_ss_hot():
    # 1200.898 * 1.041958 + 219.464 = 1251.285 + 219.464 = 1470.749 ohm
    assert unit_resistance(1.41, 5, "ss", 100) == pytest.approx(1470.749, rel=1e-6)


def test_unit_at_ff_cold():
    # 1219.796 * 0.969998 + 222.571 = 1183.200 + 222.571 = 1405.771 ohm
    assert unit_resistance(1.41, 5, "ff", -40) == pytest.approx(1405.771, rel=1e-6)


def test_unit_mismatch_at_tt():
    # sqrt((1207.200 * 0.0077584)^2 + (221.007 * 0.0530556)^2) / 1428.206
    # = sqrt(9.36596^2 + 11.72564^2) / 1428.206 = 15.00706 / 1428.206 = 1.05076%
    assert resistance_sigma(1.41, 5, "tt", 25) == pytest.approx(1.05076e-2, rel=1e-5)


def test_unit_mismatch_at_ss_hot_and_ff_cold():
    # sqrt((1251.285 * 0.0077584)^2 + (219.464 * 0.0530556)^2) / 1470.749 = 1.03076%
    # sqrt((1183.200 * 0.0077584)^2 + (222.571 * 0.0530556)^2) / 1405.771 = 1.06397%
    assert resistance_sigma(1.41, 5, "ss", 100) == pytest.approx(1.03076e-2, rel=1e-5)
    assert resistance_sigma(1.41, 5, "ff", -40) == pytest.approx(1.06397e-2, rel=1e-5)


# ------------------------------------------------------------------
# Ladder taps
# ------------------------------------------------------------------

def test_middle_tap_of_eight():
    # 1.05076% * sqrt(4 * 4 / 512) = 0.185750% of the span
    assert tap_sigma(1.05076e-2, 4, 8) == pytest.approx(1.85750e-3, rel=1e-5)


def test_end_taps_are_equal_and_smaller():
    # 1.05076% * sqrt(1 * 7 / 512) = 0.122862% of the span
    assert tap_sigma(1.05076e-2, 1, 8) == pytest.approx(1.22862e-3, rel=1e-5)
    assert tap_sigma(1.05076e-2, 7, 8) == tap_sigma(1.05076e-2, 1, 8)


@pytest.mark.parametrize("k", [0, 8])
def test_tap_on_an_end_fails(k):
    with pytest.raises(ValueError, match=f"tap {k}"):
        tap_sigma(1e-2, k, 8)


# ------------------------------------------------------------------
# Kit and section
# ------------------------------------------------------------------

def test_unknown_kit():
    with pytest.raises(MismatchError, match="nokit"):
        unit_capacitance(4, 4, kit="nokit")
    with pytest.raises(MismatchError, match="nokit"):
        resistance_sigma(1.41, 5, kit="nokit")


def test_unknown_process():
    with pytest.raises(MismatchError, match="no section xx_mm"):
        unit_resistance(1.41, 5, "xx", 25)


# ------------------------------------------------------------------
# Damaged models
# ------------------------------------------------------------------

def test_mim_area_constant_removed(kit_copy):
    edit(kit_copy, "parameters_cap_nom.spice", r"\.param sw_cap_mim_ca =[^\n]*", "")
    with pytest.raises(MismatchError, match="sw_cap_mim_ca"):
        unit_capacitance(4, 4, pdk_root=kit_copy)


def test_mim_matching_constant_removed(kit_copy):
    edit(kit_copy, "models_global.spice", r"\n\+ sw_mm_cmim =[^\n]*", "")
    with pytest.raises(MismatchError, match="sw_mm_cmim"):
        capacitance_sigma(4, 4, pdk_root=kit_copy)

    # ngspice stops on the missing constant as well, so the nominal value fails too
    with pytest.raises(MismatchError, match="sw_mm_cmim"):
        unit_capacitance(4, 4, pdk_root=kit_copy)


def test_garbled_mim_area(kit_copy):
    edit(kit_copy, "models_capacitors.spice", MIM, r"\1{sw_cap_mim_ca*wc*(lc}")
    with pytest.raises(MismatchError, match="cannot read"):
        unit_capacitance(4, 4, pdk_root=kit_copy)


def test_mim_without_mismatch(kit_copy):
    edit(kit_copy, "models_capacitors.spice", MIM, r"\1{sw_cap_mim_ca*wc*lc}")
    with pytest.raises(MismatchError, match="no mismatch"):
        capacitance_sigma(4, 4, pdk_root=kit_copy)


def test_mim_draw_that_moves_the_width(kit_copy):
    edit(kit_copy, "models_capacitors.spice", r"(wc = \{w\+sw_cap_mim_dw\*1e6)\}",
         r"\1+0.01*AGAUSS(0,1.0,1)}")
    with pytest.raises(MismatchError, match="varies wc"):
        capacitance_sigma(4, 4, pdk_root=kit_copy)


def test_mim_subcircuit_missing(kit_copy):
    edit(kit_copy, "models_capacitors.spice", r"sky130_fd_pr__cap_mim_m3_1 c0", "other_mim c0")
    with pytest.raises(MismatchError, match="no sky130_fd_pr__cap_mim_m3_1"):
        unit_capacitance(4, 4, pdk_root=kit_copy)


def test_body_temperature_term_removed(kit_copy):
    edit(kit_copy, RESISTORS, r"\.param\s+tc1sky130_fd_pr__res_generic_pobody=[^\n]*", "")
    with pytest.raises(MismatchError, match="tc1sky130_fd_pr__res_generic_pobody"):
        unit_resistance(1.41, 5, pdk_root=kit_copy)


def test_sheet_resistance_removed(kit_copy):
    edit(kit_copy, "parameters_res_nom.spice", r"\.param sw_sky130_fd_pr__res_high_po_rs =[^\n]*", "")
    with pytest.raises(MismatchError, match="sw_sky130_fd_pr__res_high_po_rs"):
        unit_resistance(1.41, 5, pdk_root=kit_copy)


def test_corner_poly_width_removed(kit_copy):
    edit(kit_copy, "parameters_fet_ss.spice", r"\.param sw_polycd =[^\n]*", "")
    assert unit_resistance(1.41, 5, "tt", 25, pdk_root=kit_copy) == pytest.approx(1428.206, rel=1e-6)
    with pytest.raises(MismatchError, match="sw_polycd"):
        unit_resistance(1.41, 5, "ss", 100, pdk_root=kit_copy)


def test_head_matching_constant_removed(kit_copy):
    edit(kit_copy, "models_global.spice",
         r"\n\+ sw_mm_sky130_fd_pr__res_generic_po_head =[^\n]*", "")
    with pytest.raises(MismatchError, match="sw_mm_sky130_fd_pr__res_generic_po_head"):
        resistance_sigma(1.41, 5, pdk_root=kit_copy)


def test_garbled_effective_width(kit_copy):
    edit(kit_copy, RESISTORS, WEFF, r"\1{w+rbody_dw-0.0672*max(0.69-w,0)+2*}")
    with pytest.raises(MismatchError, match="cannot read"):
        unit_resistance(1.41, 5, pdk_root=kit_copy)


def test_resistor_draw_that_moves_the_width(kit_copy):
    edit(kit_copy, RESISTORS, WEFF, r"\1{w+rbody_dw+0.01*AGAUSS(0,1.0,1)}")
    with pytest.raises(MismatchError, match="varies w of rhead"):
        resistance_sigma(1.41, 5, pdk_root=kit_copy)


def test_resistor_without_mismatch(kit_copy):
    edit(kit_copy, RESISTORS, BODY, r"\1{sw_sky130_fd_pr__res_high_po_rs}")
    edit(kit_copy, RESISTORS, HEAD, r"\1{rhead_ps*sw_poly_head_res}")
    with pytest.raises(MismatchError, match="no mismatch"):
        resistance_sigma(1.41, 5, pdk_root=kit_copy)


def test_model_term_the_hand_value_leaves_out(kit_copy):
    edit(kit_copy, RESISTORS, r"(tnom = 30)", r"\1 narrow = 0.05")
    with pytest.raises(MismatchError, match="rbody of sky130_fd_pr__res_high_po sets narrow"):
        unit_resistance(1.41, 5, pdk_root=kit_copy)


def test_resistor_model_missing(kit_copy):
    edit(kit_copy, RESISTORS, r"\.model rhead_model r", ".model rhead_other r")
    with pytest.raises(MismatchError, match="no model for rhead"):
        unit_resistance(1.41, 5, pdk_root=kit_copy)


def test_missing_include(kit_copy):
    (kit_copy / "sky130A" / "libs.tech" / "combined" / "continuous" / RESISTORS).unlink()
    with pytest.raises(MismatchError, match="missing"):
        unit_resistance(1.41, 5, pdk_root=kit_copy)
