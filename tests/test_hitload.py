# ------------------------------------------------------------------
# test_hitload.py    hit loads of the joined block
# ------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from cases.hitload.netlists import extracted, routed
from sugra.analysis import hitload
from sugra.analysis.hitload import HitLoadError

LIBERTY = (Path(__file__).parent / "cases" / "hitload" / "cells.lib").read_text()
BANK    = extracted("sflash_bank", [2.0] * 31)


def joined(loads):
    return extracted("sfcomp", loads)


# ------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------

def test_wire_is_the_joined_net_less_the_bank_own():
    found = hitload.loads(joined([5.0] * 31), BANK, routed(), LIBERTY)
    wire, pin = found[7]
    assert wire == pytest.approx(3.0e-15, rel=1e-9)
    assert pin == pytest.approx(1.727e-15, rel=1e-9)


@pytest.mark.parametrize("first, second", [(4.0, 6.5), (6.5, 4.0)])
def test_larger_of_two_unequal_hits_is_picked(first, second):
    loads = [3.0] * 31
    loads[4], loads[20] = first, second
    bit, load = hitload.largest(hitload.loads(joined(loads), BANK, routed(), LIBERTY))
    assert bit == (4 if first > second else 20)
    assert load == pytest.approx((4.5 + 1.727) * 1e-15, rel=1e-9)


def test_two_pins_on_one_hit_add():
    cells = {3: ("sky130_fd_sc_hd__nand2_1", "B")}
    found = hitload.loads(joined([5.0] * 31), BANK, routed(cells), LIBERTY)
    assert found[3][1] == pytest.approx(2.36e-15, rel=1e-9)


def test_logic_bus_names_are_read():
    text = extracted("sfcomp", [5.0] * 31).replace("hit[", "hit_").replace("] vss", "_ vss")
    assert hitload.net_wiring(text, "joined")[30] == pytest.approx(5e-15)


# ------------------------------------------------------------------
# Rounding
# ------------------------------------------------------------------

@pytest.mark.parametrize("farads, whole", [(6.227e-15, 7), (6.0e-15, 6), (6.0001e-15, 7)])
def test_rounded_up_to_the_next_fF(farads, whole):
    assert hitload.rounded_ff(farads) == whole


# ------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------

def test_netlist_without_hit_nets_fails():
    text = extracted("sfcomp", []).replace("vin vss", "vin vss\nCw0 vin vss 1f", 1)
    with pytest.raises(HitLoadError, match=r"no capacitance on hit\[0\] and 30 more"):
        hitload.loads(text, BANK, routed(), LIBERTY)


def test_one_hit_net_missing_fails():
    text = joined([5.0] * 31).replace("Cw12 hit[12] vss 5.0f\n", "")
    with pytest.raises(HitLoadError, match=r"hit\[12\]"):
        hitload.loads(text, BANK, routed(), LIBERTY)


def test_garbled_capacitor_fails():
    text = joined([5.0] * 31).replace("5.0f", "5.0q", 1)
    with pytest.raises(HitLoadError, match="joined netlist"):
        hitload.loads(text, BANK, routed(), LIBERTY)


def test_joined_net_below_the_bank_own_fails():
    loads = [5.0] * 31
    loads[9] = 1.5
    with pytest.raises(HitLoadError, match=r"hit\[9\] carries less"):
        hitload.loads(joined(loads), BANK, routed(), LIBERTY)


def test_cell_missing_from_the_liberty_fails():
    cells = {0: ("sky130_fd_sc_hd__nor2_1", "A")}
    with pytest.raises(HitLoadError, match="no cell sky130_fd_sc_hd__nor2_1"):
        hitload.loads(joined([5.0] * 31), BANK, routed(cells), LIBERTY)


def test_hit_driven_by_the_logic_fails():
    cells = {5: ("sky130_fd_sc_hd__buf_2", "X")}
    with pytest.raises(HitLoadError, match=r"hit\[5\] is driven"):
        hitload.logic_pins(routed(cells).replace(".X(net5)", ".A(net5)"), LIBERTY)


def test_command_line_prints_the_rounded_load(tmp_path, capsys):
    paths = []
    for name, text in (("joined.spice", joined([8.2] + [5.0] * 30)), ("bank.spice", BANK),
                       ("final.v", routed()), ("cells.lib", LIBERTY)):
        paths.append(tmp_path / name)
        paths[-1].write_text(text)
    assert hitload.main([str(path) for path in paths]) == 0
    out = capsys.readouterr().out
    assert "largest_ff = 7.927 on hit[0]" in out
    assert "hit_load_ff = 8" in out


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    assert hitload.main([str(tmp_path / "absent.spice")] * 4) == 1
    assert "error" in capsys.readouterr().err


# ------------------------------------------------------------------
# Configured load
# ------------------------------------------------------------------

def test_configured_load_is_read(tmp_path):
    path = tmp_path / "hit_load.spice"
    path.write_text("* load\n.param hit_load = 7f\n")
    assert hitload.configured(path) == pytest.approx(7e-15)


def test_project_load_is_read():
    assert 1e-15 <= hitload.configured() <= 20e-15


@pytest.mark.parametrize("text", ["* load\n", ".param hit_load = 7f\n.param hit_load = 8f\n",
                                  ".param hit_load = 7e-15\n"])
def test_configured_load_missing_twice_or_garbled_fails(tmp_path, text):
    path = tmp_path / "hit_load.spice"
    path.write_text(text)
    with pytest.raises(HitLoadError, match="no single"):
        hitload.configured(path)


def test_configured_load_file_missing_fails(tmp_path):
    with pytest.raises(HitLoadError, match="no hit load file"):
        hitload.configured(tmp_path / "absent.spice")


def test_configured_load_is_the_joined_block_largest():
    from sugra import BUILD
    paths = [BUILD / "extracted" / "sfcomp.spice", BUILD / "extracted" / "sflash_bank.spice",
             BUILD / "sflash_logic" / "final.v",
             Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
             / "sky130_fd_sc_hd__tt_025C_1v80.lib"]
    for path in paths:
        assert path.is_file(), f"{path} is missing; run make all"
    _, load = hitload.largest(hitload.loads(*[path.read_text() for path in paths]))
    assert hitload.configured() == pytest.approx(hitload.rounded_ff(load) * 1e-15)
