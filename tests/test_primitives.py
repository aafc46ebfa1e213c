# ------------------------------------------------------------------
# test_primitives.py    finger rows, pairs, mirror and rings
# ------------------------------------------------------------------

import pytest

from sugra.checks import dummies, rings
from sugra.layout import Canvas
from sugra.primitives import instances, pairs
from sugra.primitives import rings as ring_layout
from sugra.primitives.rows import strip_nets


# ------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------

def test_fingers_carry_a_dummy_at_each_end():
    assert pairs.fingers_of("ABAB") == "DAABBAABBD"
    assert pairs.fingers_of("ABBA") == "DAABBBBAAD"


def test_strips_share_drains_within_a_unit():
    nets = strip_nets("DAABBD", {"A": "da", "B": "db"}, "s")
    assert nets == ["s", "s", "da", "s", "db", "s", "s"]


def test_a_lone_finger_is_refused():
    with pytest.raises(ValueError, match="pair"):
        strip_nets("DABD", {"A": "da", "B": "db"}, "s")


@pytest.mark.parametrize("pattern", ["AABB", "ABBA"])
def test_interdigitated_refuses_grouped_fingers(pattern):
    with pytest.raises(ValueError, match="interdigitated"):
        pairs.pair_interdigitated(pattern)


@pytest.mark.parametrize("pattern", ["AB", "AABB", "ABAB"])
def test_common_centroid_refuses_an_offset_centroid(pattern):
    with pytest.raises(ValueError, match="centroid"):
        pairs.pair_common_centroid(pattern)


@pytest.mark.parametrize("ratio", [1, 3])
def test_mirror_refuses_an_odd_ratio(ratio):
    with pytest.raises(ValueError, match="even"):
        pairs.mirror(ratio)


def test_narrow_fingers_are_refused(tmp_path):
    with pytest.raises(ValueError, match="drain tracks"):
        pairs.pair_interdigitated("ABAB", w=0.5, out=tmp_path)


# ------------------------------------------------------------------
# Built instances
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("primitives")
    paths = {}
    for name in instances.NAMES:
        paths[name] = instances.build(name, out=folder / "devices").write(folder / f"{name}.gds")
    return paths


@pytest.mark.parametrize("name", ["pair_interdigitated", "pair_common_centroid", "mirror",
                                  "guard_ring_ptap", "guard_ring_ntap"])
def test_instances_are_ringed(built, name):
    result = rings.check(built[name])
    assert result.passed, result.message


@pytest.mark.parametrize("name", ["pair_interdigitated", "pair_common_centroid", "mirror"])
def test_matched_rows_have_end_dummies(built, name):
    result = dummies.check(built[name])
    assert result.passed and "1 matched row" in result.message, result.message


def test_ntap_ring_sits_in_nwell(built):
    result = rings.check(built["guard_ring_ntap"])
    assert "n+" in result.message


def test_ring_strips_abut_at_the_corners(tmp_path):
    canvas = Canvas("ring")
    _, (x1, y1, x2, y2) = ring_layout.guard_ring_ptap(canvas, (0.0, 0.0, 3.0, 2.0),
                                                      out=tmp_path / "devices")
    assert (x2 - x1, y2 - y1) == pytest.approx((3.0 + 2 * 0.81, 2.0 + 2 * 0.81))
