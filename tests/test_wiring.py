# ------------------------------------------------------------------
# test_wiring.py    wiring capacitance report
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from sugra.analysis.wiring import WiringError, capacitance, main, read, report

CASES = Path(__file__).parent / "cases" / "wiring"
SMALL = CASES / "small.spice"


def femto(value):
    return pytest.approx(value * 1e-15, rel=1e-9)


# ------------------------------------------------------------------
# Sums
# ------------------------------------------------------------------

def test_net_a_against_its_capacitors():
    # Cw8 (a to a) holds no charge and is left out.
    (row,) = report(read(SMALL), ["a"])
    assert row.total == femto(0.3 + 1.2 + 0.5 + 0.25 + 0.1)
    assert row.supply == femto(0.5 + 0.25 + 0.1)
    assert [name for name, _ in row.neighbours] == ["clk", "b"]
    assert row.neighbours[0][1] == femto(1.2)
    assert row.neighbours[1][1] == femto(0.3)


def test_net_on_devices_only_reads_zero():
    (row,) = report(read(SMALL), ["tail"])
    assert (row.total, row.supply, row.neighbours) == (0.0, 0.0, ())


def test_bank_net_under_a_prefix():
    (row,) = report(read(CASES / "bank.spice"), ["outp"], prefix="xunit[1]_")
    assert row.total == femto(1.3 + 0.2 + 0.05 + 0.4)
    assert row.supply == femto(0.4)
    assert [name for name, _ in row.neighbours] == ["clkb", "outn", "xunit[0]_outp"]


@pytest.mark.parametrize("text, farads", [("1.16193e-15", 1.16193e-15), ("1.2f", 1.2e-15),
                                          ("1.2fF", 1.2e-15), ("3p", 3e-12)])
def test_values(text, farads):
    assert capacitance(text) == pytest.approx(farads, rel=1e-12)


# ------------------------------------------------------------------
# Largest neighbour
# ------------------------------------------------------------------

@pytest.mark.parametrize("case, larger, smaller", [("clk_near_a", "a", "b"),
                                                   ("clk_near_b", "b", "a")])
def test_largest_neighbour_in_both_orders(case, larger, smaller):
    (row,) = report(read(CASES / f"{case}.spice"), ["clk"])
    assert row.neighbours == ((larger, femto(1.2)), (smaller, femto(0.7)))
    assert row.supply == femto(2.0)


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------

def test_net_not_in_netlist_fails(capsys):
    assert main([str(SMALL), "--nets", "a,outp"]) == 1
    assert "no such net in the netlist: outp" in capsys.readouterr().err


def test_garbled_capacitor_fails(capsys):
    assert main([str(CASES / "garbled.spice"), "--nets", "a"]) == 1
    assert "1.2x cannot be read" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["1e-15f", "-2e-16", "1.2x", "f"])
def test_unreadable_values_fail(text):
    with pytest.raises(WiringError):
        capacitance(text)


def test_empty_netlist_fails(capsys):
    assert main([str(CASES / "empty.spice")]) == 1
    assert "empty" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err


# ------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------

def test_printed_lines(capsys):
    assert main([str(SMALL), "--nets", "a,tail"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "wiring a total_ff=2.3500 supply_ff=0.8500 largest=clk:1.2000,b:0.3000",
        "wiring tail total_ff=0.0000 supply_ff=0.0000 largest=-",
        "a_wiring_ff = 2.3500",
        "tail_wiring_ff = 0.0000"]
