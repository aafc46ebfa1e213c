# ------------------------------------------------------------------
# test_bank.py    bank layout: one unit cell, drops, ports
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from sugra import tech
from sugra.primitives.strongarm import EDGE
from sugra.sflash import bank as bank_layout


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bank")
    canvas, unit, xs = bank_layout.build(out=folder / "devices")
    path = canvas.write(folder / "sflash_bank.gds")
    layout = db.Layout()
    layout.read(str(path))
    return layout, unit, xs


def cuts(layout, layer):
    index = layout.find_layer(*layer)
    return [box for box in (p.bbox() for p in
            db.Region(layout.top_cell().shapes(index)).each())]


def test_units_are_one_cell_in_one_orientation(built):
    layout, _, xs = built
    top = layout.top_cell()
    units = [i for i in top.each_inst() if i.cell.name == "sflash_unit"]
    assert len(units) == bank_layout.UNITS + 2 * bank_layout.DUMMIES == len(xs)
    assert all(i.trans.rot == 0 and not i.trans.is_mirror() for i in units)
    pitch = {round(b - a, 3) for a, b in zip(xs, xs[1:])}
    assert pitch == {2 * EDGE}


def test_every_active_unit_has_one_drop_per_trunk(built):
    layout, unit, xs = built
    vias = cuts(layout, tech.VIA2)
    for k, x in enumerate(xs):
        dummy = k in (0, len(xs) - 1)
        for net, y in bank_layout.TRUNK.items():
            hits = [b for b in vias
                    if abs(b.center().x / 1000 - (x + unit.lines[net])) < 0.01
                    and abs(b.center().y / 1000 - y) < 0.01]
            expected = 1 if not dummy or net == "vref" else 0
            assert len(hits) == expected, (k, net)


def test_dummies_take_vref_on_both_inputs(built):
    layout, unit, xs = built
    vias = cuts(layout, tech.VIA2)
    y = bank_layout.TRUNK["vref"]
    for x in (xs[0], xs[-1]):
        for net in ("vin", "vref"):
            assert any(abs(b.center().x / 1000 - (x + unit.lines[net])) < 0.01
                       and abs(b.center().y / 1000 - y) < 0.01 for b in vias), net


def test_ports_are_labelled(built):
    layout, _, _ = built
    top = layout.top_cell()
    names = set()
    for label in tech.LABEL.values():
        index = layout.find_layer(*label)
        if index is not None:
            names |= {s.text.string for s in top.shapes(index).each() if s.is_text()}
    expected = {"clk", "vin", "vref", "vdd", "vss"} | {f"hit[{k}]" for k in range(31)}
    assert names == expected
