# ------------------------------------------------------------------
# test_logic_netlist.py    routed logic as a SPICE subcircuit
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from sugra.sflash import logic_netlist
from sugra.sflash.logic_netlist import NetlistError

CASES = Path(__file__).parent / "cases" / "logic_netlist"
CELLS = logic_netlist.kit_cells([(CASES / "cells.spice").read_text()])
SMALL = (CASES / "small.v").read_text()


def test_ports_in_module_order_with_bus_bits_high_first():
    text = logic_netlist.subcircuit(SMALL, CELLS)
    assert text.splitlines()[0] == ".subckt small clk hit[1] hit[0] y VDD VSS"


def test_pins_follow_the_kit_order():
    lines = logic_netlist.subcircuit(SMALL, CELLS).splitlines()
    assert "Xinput1 hit[0] VSS VSS VDD VDD stage_0/_0_ sky130_fd_sc_hd__buf_2" in lines
    assert "Xstage_0/gate stage_0/_0_ hit[1] VSS VSS VDD VDD y sky130_fd_sc_hd__nand2_1" in lines


def test_cells_without_devices_are_left_out():
    text = logic_netlist.subcircuit(SMALL, CELLS)
    assert "fill_1" not in text
    assert text.count("\nX") == 2


def test_the_kit_cells_are_read():
    cells = logic_netlist.kit_cells(logic_netlist.kit_texts("/opt/pdk"))
    pins, devices = cells["sky130_fd_sc_hd__dfxtp_1"]
    assert pins == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"] and devices
    assert cells["sky130_fd_sc_hd__tapvpwrvgnd_1"] == (["VGND", "VPWR"], False)


# ------------------------------------------------------------------
# Refused netlists
# ------------------------------------------------------------------

@pytest.mark.parametrize("old, new, words", [
    ("sky130_fd_sc_hd__nand2_1 ", "sky130_fd_sc_hd__nand3_1 ", "not a cell of the kit"),
    ("    .B(hit[1]),\n", "", "leaves sky130_fd_sc_hd__nand2_1 pin B open"),
    (".B(hit[1])", ".C(hit[1])", "connects C"),
    ("module small", "modul small", "no module"),
    (" input clk;\n", "", "port clk of the module is not declared"),
    (".A(hit[0])", ".A(hit[0]+1)", "neither a wire"),
])
def test_damaged_netlist_fails(old, new, words):
    assert old in SMALL
    with pytest.raises(NetlistError, match=words):
        logic_netlist.subcircuit(SMALL.replace(old, new, 1), CELLS)


def test_netlist_of_fillers_alone_fails():
    start = SMALL.index(" sky130_fd_sc_hd__buf_2")
    end = SMALL.index(" sky130_fd_sc_hd__fill_1")
    with pytest.raises(NetlistError, match="no cell with devices"):
        logic_netlist.subcircuit(SMALL[:start] + SMALL[end:], CELLS)


def test_missing_kit_folder_fails(tmp_path):
    with pytest.raises(NetlistError, match="no kit netlists"):
        logic_netlist.kit_texts(tmp_path / "nokit")


def test_command_line_writes_the_subcircuit(tmp_path):
    out = tmp_path / "logic.spice"
    assert logic_netlist.main([str(CASES / "small.v"), str(out)]) == 0
    assert ".subckt small " in out.read_text()
    assert logic_netlist.main([str(tmp_path / "absent.v"), str(out)]) == 1
