# ------------------------------------------------------------------
# test_layout.py    via stacks and wires against the kit's rules
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from sugra import tech
from sugra.layout import Canvas, dbu

UM = 1000


def region(canvas, layer):
    index = canvas.layout.find_layer(*layer)
    assert index is not None, f"layer {layer} not drawn"
    return db.Region(canvas.top.begin_shapes_rec(index)).merged()


def stack(along="x"):
    canvas = Canvas("stack")
    canvas.via(1.0, 1.0, tech.LI, tech.MET5, along=along)
    return canvas


# ------------------------------------------------------------------
# Via stacks
# ------------------------------------------------------------------

@pytest.mark.parametrize("along", ["x", "y"])
def test_cuts_have_the_rule_size(along):
    canvas = stack(along)
    for (_, _), (cut, size, *_rest) in tech.CUT.items():
        cuts = list(region(canvas, cut).each())
        assert len(cuts) == 1
        box = cuts[0].bbox()
        assert box.width() == box.height() == dbu(size)


@pytest.mark.parametrize("along", ["x", "y"])
def test_pads_enclose_each_cut(along):
    canvas = stack(along)
    for (below, above), (cut, _, _, enc_lo, enc_lo2, enc_hi, enc_hi2) in tech.CUT.items():
        box = next(region(canvas, cut).each()).bbox()
        for layer, enc, enc2 in ((below, enc_lo, enc_lo2), (above, enc_hi, enc_hi2)):
            if layer == tech.LI:
                continue
            pad = next(region(canvas, layer).each()).bbox()
            sides = sorted([box.left - pad.left, pad.right - box.right,
                            box.bottom - pad.bottom, pad.top - box.top])
            assert sides[0] >= dbu(enc), (layer, sides)
            # two opposite sides take the wider enclosure
            assert sides[2] >= dbu(enc2), (layer, sides)


def test_pads_meet_the_minimum_area():
    canvas = stack()
    for layer in (tech.MET1, tech.MET2, tech.MET3, tech.MET4, tech.MET5):
        area = next(region(canvas, layer).each()).area() / UM ** 2
        assert area >= tech.AREA[layer], (layer, area)


def test_pads_left_ungrown_on_request():
    canvas = Canvas("landing")
    canvas.via(1.0, 1.0, tech.MET3, tech.MET4, along="x", grow="none")
    pad = next(region(canvas, tech.MET4).each()).bbox()
    assert (pad.width(), pad.height()) == (dbu(0.33), dbu(0.33))


def test_met3_pad_grows_along_the_line():
    canvas = Canvas("grow")
    canvas.via(0.0, 0.0, tech.MET2, tech.MET3, along="y")
    box = next(region(canvas, tech.MET3).each()).bbox()
    assert box.height() > box.width()


def test_stack_upside_down_fails():
    with pytest.raises(ValueError):
        Canvas("bad").via(0.0, 0.0, tech.MET3, tech.MET1)


# ------------------------------------------------------------------
# Wires and labels
# ------------------------------------------------------------------

def test_wire_has_the_rule_width_and_covers_its_ends():
    canvas = Canvas("wire")
    canvas.hwire(tech.MET2, 2.0, 0.0, 1.0)
    box = next(region(canvas, tech.MET2).each()).bbox()
    assert box.height() == dbu(tech.WIDTH[tech.MET2])
    assert box.left == dbu(-tech.WIDTH[tech.MET2] / 2)
    assert box.right == dbu(2.0 + tech.WIDTH[tech.MET2] / 2)


def test_coordinates_snap_to_the_grid():
    assert dbu(0.0026) == 5
    assert dbu(0.0024) == 0
    assert dbu(-1.2) == -1200


def test_label_sits_on_the_label_layer():
    canvas = Canvas("label")
    canvas.hwire(tech.MET1, 0.0, 1.0, 0.5)
    canvas.label(tech.MET1, 0.5, 0.5, "vin")
    index = canvas.layout.find_layer(*tech.LABEL[tech.MET1])
    texts = [s.text.string for s in canvas.top.shapes(index).each() if s.is_text()]
    assert texts == ["vin"]
