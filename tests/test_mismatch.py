# ------------------------------------------------------------------
# test_mismatch.py    threshold mismatch hand calculation
# ------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from sugra.analysis.mismatch import MismatchError, pair_sigma, threshold_sigma
from cases.kits import edit, kit_copy  # noqa: F401 (fixture)

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "primitives.toml"

NFET = r"(\.subckt\s+sky130_fd_pr__nfet_01v8\s.*?\+ delvto = )(\{[^}]*\})"


# ------------------------------------------------------------------
# Worked sizes
# ------------------------------------------------------------------
# nfet_01v8: 3.356 mV / sqrt(w l) times (0.064/l + 0.992)
# (0.245/w + 0.965) (0.056/(w l) + 0.999), with w and l of one finger.
# pfet_01v8: 5.856 mV / sqrt(w l) alone.

def test_one_finger_of_one_um():
    # 3.356 * 1.120 * 1.210 * 1.111 / sqrt(0.5) = 7.1459 mV
    assert threshold_sigma("nfet_01v8", 1, 0.5) == pytest.approx(7.1459e-3, rel=1e-4)


def test_four_fingers_average_their_draws():
    # 7.1459 / sqrt(4) = 3.5729 mV for a side, times sqrt(2) for the pair
    assert threshold_sigma("nfet_01v8", 4, 0.5, nf=4) == pytest.approx(3.5729e-3, rel=1e-4)
    assert pair_sigma("nfet_01v8", 4, 0.5, nf=4) == pytest.approx(5.0529e-3, rel=1e-4)


def test_one_wide_instance():
    # 3.356 * 1.120 * 1.02625 * 1.027 / sqrt(2) = 2.8012 mV
    assert threshold_sigma("nfet_01v8", 4, 0.5) == pytest.approx(2.8012e-3, rel=1e-4)


def test_pfet_has_no_geometry_factor():
    # 5.856 / sqrt(0.5) = 8.2816 mV
    assert threshold_sigma("pfet_01v8", 1, 0.5) == pytest.approx(8.2816e-3, rel=1e-4)


# ------------------------------------------------------------------
# Kit limits
# ------------------------------------------------------------------

def test_smallest_finger_is_modelled():
    assert threshold_sigma("nfet_01v8", 0.42, 0.15) > 0


@pytest.mark.parametrize("w, l, nf", [(0.41, 0.5, 1), (1, 0.14, 1), (0.82, 0.5, 2), (1, 25, 1)])
def test_size_outside_the_bins(w, l, nf):
    with pytest.raises(MismatchError, match="no nshort_model bin"):
        threshold_sigma("nfet_01v8", w, l, nf=nf)


def test_unknown_kit():
    with pytest.raises(MismatchError, match="nokit"):
        threshold_sigma("nfet_01v8", 1, 0.5, kit="nokit")


def test_unknown_kind():
    with pytest.raises(MismatchError, match="nfet_99v9"):
        threshold_sigma("nfet_99v9", 1, 0.5)


# ------------------------------------------------------------------
# Damaged models
# ------------------------------------------------------------------

def test_matching_constant_removed(kit_copy):
    edit(kit_copy, "models_global.spice", r"\n\+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 =[^\n]*", "")
    with pytest.raises(MismatchError, match="sw_mm_vth0_sky130_fd_pr__nfet_01v8"):
        threshold_sigma("nfet_01v8", 1, 0.5, pdk_root=kit_copy)


def test_garbled_threshold_shift(kit_copy):
    edit(kit_copy, "models_fet.spice", NFET, r"\1{swx_vth*(0.008*8/l+}")
    with pytest.raises(MismatchError, match="cannot read"):
        threshold_sigma("nfet_01v8", 1, 0.5, pdk_root=kit_copy)


def test_draw_that_moves_the_current_factor(kit_copy):
    edit(kit_copy, "models_fet.spice", NFET, r"\1\2\n+ mulu0 = {1+0.01*AGAUSS(0,1.0,1)}")
    with pytest.raises(MismatchError, match="mulu0"):
        threshold_sigma("nfet_01v8", 1, 0.5, pdk_root=kit_copy)


def test_missing_include(kit_copy):
    (kit_copy / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_global.spice").unlink()
    with pytest.raises(MismatchError, match="missing"):
        threshold_sigma("nfet_01v8", 1, 0.5, pdk_root=kit_copy)


# ------------------------------------------------------------------
# Sign-off rows
# ------------------------------------------------------------------

def test_offset_rows_bracket_the_drawn_pair():
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"]
            if row["figure"].startswith("pair_offset.")]
    assert len(rows) == 2

    sigma = pair_sigma("nfet_01v8", 4, 0.5, nf=4) * 1e3
    for row in rows:
        assert row["min"] == pytest.approx(0.6 * sigma, abs=0.01)
        assert row["max"] == pytest.approx(1.4 * sigma, abs=0.01)
