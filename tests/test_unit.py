# ------------------------------------------------------------------
# test_unit.py    comparator unit layout: pairs, ports, taps
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from sugra import tech
from sugra.sflash import unit as unit_layout

PAIRS = [("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9", "M10"),
         ("M0a", "M0b"), ("M11", "M13"), ("M12", "M14"), ("M19", "M15"), ("M20", "M16"),
         ("M21", "M17"), ("M22", "M18")]
PORTS = {"clk", "vin", "vref", "hit", "vdd", "vss"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("unit")
    path, unit = unit_layout.build(path=folder / "sflash_unit.gds", out=folder / "devices")
    layout = db.Layout()
    layout.read(str(path))
    return layout, unit


@pytest.mark.parametrize("left,right", PAIRS)
def test_pairs_are_mirrored_about_the_axis(built, left, right):
    _, unit = built
    a, b = unit.placed[left], unit.placed[right]
    assert a.name == b.name
    assert a.diff[0] == pytest.approx(-b.diff[2], abs=1e-6)
    assert a.diff[1] == pytest.approx(b.diff[1], abs=1e-6)


def test_ports_are_labelled_on_metal(built):
    layout, _ = built
    top = layout.top_cell()
    found = {}
    for layer, label in tech.LABEL.items():
        index = layout.find_layer(*label)
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(layout.find_layer(*layer)))
        for shape in top.shapes(index).each():
            point = db.Point(shape.text.x, shape.text.y)
            assert metal.interacting(db.Region(db.Box(point, point).enlarged(1))).count(), \
                f"label {shape.text.string} is not on drawn {layer}"
            found[shape.text.string] = layer
    assert set(found) == PORTS


def test_every_device_is_near_a_tap(built):
    layout, unit = built
    top = layout.top_cell()
    taps = db.Region(top.begin_shapes_rec(layout.find_layer(*tech.TAP)))
    reach = taps.sized(int(tech.TAP_DISTANCE * 1000))
    for name, device in unit.placed.items():
        x1, y1, x2, y2 = (int(round(v * 1000)) for v in device.diff)
        assert (db.Region(db.Box(x1, y1, x2, y2)) - reach).is_empty(), name


def test_sizes_follow_sizes_toml(built):
    _, unit = built
    sizes = unit_layout.load_sizes()
    pair = unit.placed["M1"]
    width = pair.diff[3] - pair.diff[1]
    assert width == pytest.approx(sizes["input_pair"]["w"], abs=0.01)


def test_tail_finger_count_outside_the_layout_fails(tmp_path):
    sizes = unit_layout.load_sizes()
    sizes["tail"]["nf"] = 3
    with pytest.raises(ValueError, match="tail"):
        unit_layout.build(sizes, path=tmp_path / "unit.gds", out=tmp_path / "devices")


def test_one_finger_tail_sits_on_the_axis(tmp_path):
    sizes = unit_layout.load_sizes()
    sizes["tail"]["nf"] = 1
    _, unit = unit_layout.build(sizes, path=tmp_path / "unit.gds", out=tmp_path / "devices")
    assert "M0b" not in unit.placed
    x1, _, x2, _ = unit.placed["M0a"].diff
    assert (x1 + x2) / 2 == pytest.approx(0.0, abs=1e-6)


def test_long_latch_device_is_refused(tmp_path):
    sizes = unit_layout.load_sizes()
    sizes["latch_n"]["l"] = 0.3
    with pytest.raises(ValueError, match="latch_n"):
        unit_layout.build(sizes, path=tmp_path / "unit.gds", out=tmp_path / "devices")


def test_output_inverter_has_no_mirror_image(built):
    _, unit = built
    assert {"M23", "M24"} <= set(unit.placed)
    assert not {"M25", "M26"} & set(unit.placed)
    assert unit.placed["M24"].diff[2] < 0
    assert unit.placed["M23"].diff[2] < 0


def test_crossed_nodes_sit_either_side_of_the_axis(built):
    _, unit = built
    assert unit.lines["outn"] == pytest.approx(-unit.lines["outp"])
    assert unit.lines["outn"] < 0
    assert unit.lines["set"] == pytest.approx(-unit.lines["rst"])
