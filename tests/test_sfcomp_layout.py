# ------------------------------------------------------------------
# test_sfcomp_layout.py    bank and logic strip joined in one layout
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from sugra import tech
from sugra.checks import gds, rings
from sugra.sflash import sfcomp
from sugra.sflash.sfcomp import JoinError

PORTS = (["vin", "vref", "clk", "out", "vdd_bank", "vdd_logic", "vss"]
         + [f"nth[{k}]" for k in range(5)] + [f"count[{k}]" for k in range(5)])


def built_inputs():
    for path in (sfcomp.BANK, sfcomp.LOGIC):
        assert path.is_file(), f"{path} is missing; run make all"


@pytest.fixture(scope="module")
def joined(tmp_path_factory):
    built_inputs()
    path = tmp_path_factory.mktemp("sfcomp") / "sfcomp.gds"
    sfcomp.build(path)
    return path


def test_every_port_is_labelled_in_the_top_cell(joined):
    layout, top = gds.read(joined)
    texts = {shape.text.string for index in layout.layer_indexes()
             for shape in top.shapes(index).each() if shape.is_text()}
    assert set(PORTS) <= texts


@pytest.mark.parametrize("bit", [0, 15, 30])
def test_hit_drop_joins_the_bank_pin_and_the_strip_pin(joined, bit):
    layout = db.Layout()
    layout.read(str(sfcomp.BANK))
    bank_pin = sfcomp.labels(layout, layout.top_cell())[f"hit[{bit}]"]

    box = layout.top_cell().dbbox()
    strip = db.Layout()
    strip.read(str(sfcomp.LOGIC))
    _, x, y = sfcomp.drawn(strip, strip.top_cell(),
                           sfcomp.labels(strip, strip.top_cell())[f"hit[{bit}]"])
    x, y = x + box.left, y + box.top + sfcomp.GAP

    layout, top = gds.read(joined)
    nets = rings.Nets(layout, top)
    on_bank = nets.key(tech.MET3, db.Point(round(bank_pin[1] * 1000), round(bank_pin[2] * 1000)))
    on_strip = nets.key(tech.MET2, db.Point(round(x * 1000), round(y * 1000)))
    named = [key for key, texts in nets.labels.items() if f"hit[{bit}]" in texts]
    assert on_bank is not None and named == [on_bank] and on_strip == on_bank


# ------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------

def test_missing_strip_fails(tmp_path):
    built_inputs()
    with pytest.raises(JoinError, match="no layout"):
        sfcomp.build(logic_gds=tmp_path / "absent.gds")


def test_strip_of_another_name_fails(tmp_path):
    built_inputs()
    with pytest.raises(JoinError, match="not sflash_logic"):
        sfcomp.build(logic_gds=sfcomp.BANK)


def test_strip_without_a_hit_pin_fails(tmp_path):
    built_inputs()
    layout = db.Layout()
    layout.read(str(sfcomp.LOGIC))
    top = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text.string == "hit[12]":
                top.shapes(index).erase(shape)
    path = tmp_path / "sflash_logic.gds"
    layout.write(str(path))
    with pytest.raises(JoinError, match=r"no pin hit\[12\]"):
        sfcomp.build(logic_gds=path)
