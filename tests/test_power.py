# ------------------------------------------------------------------
# test_power.py    bank power from node capacitance
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from cases.kits import edit, kit_copy  # noqa: F401 (fixture)
from sugra.analysis.power import (EPS0, Constants, PowerError, constants, estimate, main,
                                  node_capacitance, read_netlist)

CASES = Path(__file__).parent / "cases"
NODE  = CASES / "power_node.spice"
BANK  = CASES / "power_bank.spice"

# round constants, so the sums below stay short
ROUND = {
    "nfet_01v8": Constants(cox=10e-3, overlap=0.2e-9, area=1e-3, sidewall=0.1e-9,
                           edge=0.3e-9, scale=1e-6),
    "pfet_01v8": Constants(cox=8e-3, overlap=0.1e-9, area=0.5e-3, sidewall=0.2e-9,
                           edge=0.4e-9, scale=1e-6),
}


def variant(tmp_path, old, new):
    text = BANK.read_text()
    assert old in text
    path = tmp_path / "power_variant.spice"
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------
# Node capacitance
# ------------------------------------------------------------------

def test_node_sum():
    # a: wiring 1.5 + 0.25 + 0.2 = 1.95 fF
    #    X0 drain (n): overlap 0.2*0.5 = 0.1, area 1*0.2 = 0.2,
    #       sidewall 0.1*(1.4 - 0.5) = 0.09, edge 0.3*0.5 = 0.15, 0.54 fF
    #    X1 gate (p): 8*1*0.2 = 1.6, overlaps 2*0.1*1 = 0.2, 1.8 fF
    #    total 4.29 fF
    # b: wiring 1.5 fF
    #    X1 source (p): overlap 0.1*1 = 0.1, area 0.5*0.25 = 0.125,
    #       sidewall 0.2*(1.8 - 1) = 0.16, edge 0.4*1 = 0.4, 0.785 fF
    #    total 2.285 fF
    # g: wiring 0.2 fF
    #    X0 gate (n): 10*0.5*0.15 = 0.75, overlaps 2*0.2*0.5 = 0.2, 0.95 fF
    #    total 1.15 fF
    nodes = node_capacitance(read_netlist(NODE), ROUND)
    expected = {"a": (1.95, 1.8, 0.54), "b": (1.5, 0.0, 0.785), "g": (0.2, 0.95, 0.0)}
    for net, (wire, gate, junction) in expected.items():
        assert nodes[net].wire == pytest.approx(wire * 1e-15, rel=1e-12, abs=1e-30)
        assert nodes[net].gate == pytest.approx(gate * 1e-15, rel=1e-12, abs=1e-30)
        assert nodes[net].junction == pytest.approx(junction * 1e-15, rel=1e-12, abs=1e-30)
    assert nodes["a"].total == pytest.approx(4.29e-15, rel=1e-12)
    assert nodes["b"].total == pytest.approx(2.285e-15, rel=1e-12)
    assert nodes["g"].total == pytest.approx(1.15e-15, rel=1e-12)


def test_kit_constants():
    n, p = constants("nfet_01v8"), constants("pfet_01v8")
    assert n.cox == pytest.approx(3.9 * EPS0 / 4.148e-9, rel=1e-12)
    assert p.cox == pytest.approx(3.9 * EPS0 / 4.23e-9, rel=1e-12)
    assert n.overlap == pytest.approx(2.449068e-10 + 1.4067e-12, rel=1e-12)
    assert p.overlap == pytest.approx(5.248925e-11 + 1.2e-11, rel=1e-12)
    assert (n.area, p.area) == pytest.approx((1.35e-3, 0.7408e-3), rel=1e-12)
    assert n.sidewall == pytest.approx(3.67354204e-11, rel=1e-12)
    assert p.sidewall == pytest.approx(9.888892e-11 * 0.7408e-3 / 7.3802e-4, rel=1e-12)
    assert n.scale == p.scale == pytest.approx(1e-6)


def test_kit_with_bins_apart_fails(kit_copy):  # noqa: F811
    edit(kit_copy, "models_fet.spice", r"cgso = \{2\.449068E-10", "cgso = {2.5E-10")
    with pytest.raises(PowerError, match="cgso differently"):
        constants("nfet_01v8", pdk_root=kit_copy)


# ------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------

def test_bank_estimate():
    # a C in fF: clkb 1*10, clkn 1*2, dn 1*(1 + 1), out 0.5*(3 + 3),
    # set and rst 0.5*(2 + 2), q and qb 0.5*(4.5 + 4.5) with the 0.5 fF
    # between them on both, x 0.25*(1 + 1), hit 0.5*2, tail 0.25*4,
    # load 0.5*15, 33.5 fF in all; clk and net_1_5_2 hold no activity.
    # 33.5 fF * 1.8^2 V^2 * 100 MHz = 10.854 uW
    total, breakdown = estimate(BANK, 1.8, 100e6, 15e-15)
    assert total == pytest.approx(10.854, rel=1e-12)
    assert breakdown["latch"].wire == pytest.approx(9e-15, rel=1e-12)
    assert breakdown["clock_trunk"].power_uw == pytest.approx(10 * 0.324, rel=1e-12)
    assert breakdown["hit_loads"].power_uw == pytest.approx(7.5 * 0.324, rel=1e-12)
    assert sum(term.power_uw for term in breakdown.values()) == pytest.approx(total)


def test_load_limits():
    total, _ = estimate(BANK, 1.8, 100e6, 0.0)
    assert total == pytest.approx(26.0 * 0.324, rel=1e-12)
    with pytest.raises(PowerError, match="load"):
        estimate(BANK, 1.8, 100e6, -1e-18)
    with pytest.raises(PowerError, match="vdd"):
        estimate(BANK, 0.0, 100e6, 15e-15)
    with pytest.raises(PowerError, match="frequency"):
        estimate(BANK, 1.8, float("nan"), 15e-15)


def test_missing_node_fails(tmp_path):
    path = variant(tmp_path, "Cw16 xunit[3]_tail vss 4f\n", "")
    with pytest.raises(PowerError, match=r"lacks xunit\[3\]_tail, which the activity table"):
        estimate(path, 1.8, 100e6, 15e-15)


def test_missing_clock_buffer_fails(tmp_path):
    path = variant(tmp_path, "Cw1 clkn vss 2f\n", "")
    with pytest.raises(PowerError, match="lacks clkn"):
        estimate(path, 1.8, 100e6, 15e-15)


def test_hit_without_its_unit_fails(tmp_path):
    path = variant(tmp_path, ".ends", "Cw19 hit[4] vss 2f\n.ends")
    with pytest.raises(PowerError, match=r"lacks xunit\[4\]_dn1"):
        estimate(path, 1.8, 100e6, 15e-15)


def test_netlist_without_units_fails():
    with pytest.raises(PowerError, match="no unit nets"):
        estimate(NODE, 1.8, 100e6, 15e-15)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PowerError, match="no netlist"):
        read_netlist(tmp_path / "absent.spice")


# ------------------------------------------------------------------
# Garbled lines
# ------------------------------------------------------------------

@pytest.mark.parametrize("line", ["Cw3 xunit[3]_dn1 vss",
                                  "Cw3 xunit[3]_dn1 vss 1x",
                                  "Cw3 xunit[3]_dn1 vss 1f 2f",
                                  "Cw3 xunit[3]_dn1 vss -1f",
                                  "Cw3 xunit[3]_dn1 vss nan"])
def test_garbled_capacitor_fails(tmp_path, line):
    path = variant(tmp_path, "Cw3 xunit[3]_dn1 vss 1f", line)
    with pytest.raises(PowerError, match="garbled capacitor"):
        read_netlist(path)


@pytest.mark.parametrize("line, message", [
    ("X9 a b c d sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 w=0.5 l=0.15", "gives no ps"),
    ("X9 a b c d sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=q", "garbled device"),
    ("X9 a b c d sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l", "garbled device"),
    ("X9 a b c d sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5u l=0.15", "garbled device"),
    ("X9 a b c d sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15 nf=2", "nf = 2"),
    ("X9 a b c d sky130_fd_pr__nfet_05v0_nvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.9", "no constants"),
    ("R9 a b 100", "cannot use the element R9"),
])
def test_garbled_device_fails(tmp_path, line, message):
    path = variant(tmp_path, ".ends", line + "\n.ends")
    with pytest.raises(PowerError, match=message):
        read_netlist(path)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def test_command_line(capsys, tmp_path):
    assert main([str(BANK)]) == 0
    assert "power_uw = 10.854" in capsys.readouterr().out
    assert main([str(tmp_path / "absent.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err
