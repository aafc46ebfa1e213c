# ------------------------------------------------------------------
# test_primitives.py    finger rows, pairs, mirror and rings
# ------------------------------------------------------------------

import pytest

from sugra import tech
from sugra.checks import dummies, rings
from sugra.layout import Canvas
from sugra.primitives import arrays, instances, pairs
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
                                  "guard_ring_ptap", "guard_ring_ntap", "cap_array",
                                  "res_array"])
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


# ------------------------------------------------------------------
# Arrays
# ------------------------------------------------------------------

def centroid_of(grid, name):
    places = [(r, c) for r, row in enumerate(grid) for c, unit in enumerate(row) if unit == name]
    return (sum(r for r, _ in places) / len(places), sum(c for _, c in places) / len(places))


def test_four_groups_share_the_centroid_and_every_row():
    grid = arrays.assign(4, 4, {"a": 4, "b": 4, "c": 4, "d": 4})
    for name in "abcd":
        assert centroid_of(grid, name) == (1.5, 1.5)
    for line in grid + [list(column) for column in zip(*grid)]:
        assert sorted(line) == ["a", "b", "c", "d"]


def test_unequal_groups_share_the_centroid():
    grid = arrays.assign(4, 3, {"a": 2, "b": 4, "c": 6})
    for name in "abc":
        assert centroid_of(grid, name) == (1.0, 1.5)
        assert sum(row.count(name) for row in grid) == {"a": 2, "b": 4, "c": 6}[name]


def test_odd_group_takes_the_centre():
    grid = arrays.assign(3, 3, {"a": 1, "b": 4, "c": 4})
    assert grid[1][1] == "a"


@pytest.mark.parametrize("nx, ny, counts, words", [
    (4, 2, {"a": 3, "b": 5}, "odd count"),
    (3, 3, {"a": 1, "b": 1, "c": 3, "d": 4}, "odd count"),
    (4, 4, {"a": 4, "b": 4}, "units in groups"),
    (4, 4, {"a": 2, "b": 2, "c": 2, "d": 2, "e": 8}, "one to four"),
])
def test_assignment_refused(nx, ny, counts, words):
    with pytest.raises(ValueError, match=words):
        arrays.assign(nx, ny, counts)


def test_cap_array_needs_an_even_column_count(tmp_path):
    with pytest.raises(ValueError, match="even count"):
        arrays.cap_array([["a", "b", "a"]], out=tmp_path)


def test_ladder_needs_a_tap_at_every_junction(tmp_path):
    with pytest.raises(ValueError, match="9 expected"):
        arrays.res_array(8, taps=["t0", "t8"], out=tmp_path)


def probe(path, layer, point):
    layout, top = dummies.gds.read(path)
    nets = rings.Nets(layout, top)
    return nets.key(layer, dummies.db.Point(*[round(v * 1000) for v in point]))


def test_parallel_units_share_both_ends(tmp_path):
    canvas, ports = arrays.res_array(3, series=False, name="parallel", out=tmp_path)
    path = canvas.write(tmp_path / "parallel.gds")
    bottom = probe(path, tech.MET1, ports["a"][1:])
    top = probe(path, tech.MET1, ports["b"][1:])
    assert bottom != top
    pads = ports["_dummies"]
    pitch = pads[2][0] - pads[0][0]
    for k in range(1, 4):
        for pad, net in ((pads[0], bottom), (pads[1], top)):
            x = (pad[0] + pad[2]) / 2 + k * pitch / 4
            assert probe(path, tech.MET1, (x, (pad[1] + pad[3]) / 2)) == net


def test_ladder_taps_are_distinct_nets(built):
    layout, top = dummies.gds.read(built["res_array"])
    nets = rings.Nets(layout, top)
    keys = [key for key, labels in nets.labels.items() if labels & {f"t{k}" for k in range(9)}]
    assert len(keys) == 9
