# ------------------------------------------------------------------
# test_logic_path.py    logic path bench on the small case
# ------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from sugra.analysis.logic_path import NETLIST as ROUTED
from sugra.analysis.logic_path import ODB as ODB_ROUTED
from sugra.analysis.logic_path import SDC as SDC_ROUTED
from sugra.analysis.logic_path import (CELLS, LIBERTY, LogicPathError, agrees, bench,
                                       build_deck, case_values, crossings, data_edge,
                                       extract_cells, kit_header, main, parse_function, ratio,
                                       read_extracted, read_liberty, read_report, read_spef,
                                       read_subcircuits, read_verilog, read_waves, simulate,
                                       trace)

CASE     = Path(__file__).parent / "cases" / "logic_path"
NETLIST  = CASE / "final.v"
SPEF     = CASE / "final.spef"
SDC      = CASE / "logic_small.sdc"
REPORT   = CASE / "report.txt"
INVERTER = CASE / "inv_1_extracted.spice"
TT       = str(LIBERTY).format("tt_025C_1v80")

@pytest.fixture(scope="module")
def header(tmp_path_factory):
    return kit_header(tmp_path_factory.mktemp("models"), "tt")


@pytest.fixture(scope="module")
def small():
    netlist = read_verilog(NETLIST)
    return netlist, read_spef(SPEF), read_subcircuits(CELLS)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory, small):
    # every kind of cell that the small case instantiates
    netlist, _, kit = small
    names = {instance.cell for instance in netlist.instances}
    return extract_cells(tmp_path_factory.mktemp("extracted"), names, kit)


def deck_of(small, header="header.spice", **options):
    netlist, wires, subcircuits = small
    return build_deck(netlist, subcircuits, wires, case_values(0, netlist.ports), 1.8,
                      header, "logic_path small", 1500, **options)


# ------------------------------------------------------------------
# Netlist conversion
# ------------------------------------------------------------------

def test_small_case_converts(small):
    netlist, wires, _ = small
    deck = deck_of(small)
    assert deck.cells == 12
    assert len(re.findall(r"^x\d+ ", deck.text, re.MULTILINE)) == 12
    assert len(re.findall(r"^xdrive\d+ .* sky130_fd_sc_hd__buf_2$", deck.text, re.MULTILINE)) == 3
    assert "open" not in deck.text

    # _02_ holds 3 x 2.31054 fF grounded and 0.31 fF of coupling
    assert wires["_02_"].capacitance == pytest.approx(7.24162e-15, rel=1e-6)
    assert wires["_02_"].resistance == pytest.approx(61.7)
    node = deck.nodes["_02_"]
    assert re.search(rf"^c\d+ {node} 0 7\.241620e-15$", deck.text, re.MULTILINE)

    # the escaped register keeps its name, and nth is tied low
    register = netlist.instance("out$_DFF_P_")
    assert register.pins["D"] == "_00_"
    assert re.search(rf"^vnth0 {deck.nodes['nth[0]']} 0 0$", deck.text, re.MULTILINE)


def test_physical_cells_and_assigns_convert(tmp_path, small):
    _, wires, subcircuits = small
    text = NETLIST.read_text().replace(
        "endmodule",
        " sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();\n"
        " sky130_fd_sc_hd__decap_3 FILLER_1 ();\n"
        " assign spare = net1;\nendmodule")
    (tmp_path / "final.v").write_text(text)
    netlist = read_verilog(tmp_path / "final.v")
    assert netlist.net("spare") == "net1"
    deck = build_deck(netlist, subcircuits, wires, case_values(0, netlist.ports), 1.8,
                      "header.spice", "logic_path small", 1500)
    assert deck.cells == 12


def test_unknown_cell_or_missing_parasitics_fail(tmp_path, small):
    _, wires, subcircuits = small
    (tmp_path / "final.v").write_text(NETLIST.read_text().replace("nor2_1", "nor2_9"))
    netlist = read_verilog(tmp_path / "final.v")
    with pytest.raises(LogicPathError, match="no SPICE model"):
        build_deck(netlist, subcircuits, wires, case_values(0, netlist.ports), 1.8,
                   "header.spice", "logic_path small", 1500)
    netlist = read_verilog(NETLIST)
    partial = {net: wire for net, wire in wires.items() if net != "net1"}
    with pytest.raises(LogicPathError, match="without parasitics: net1"):
        build_deck(netlist, subcircuits, partial, case_values(0, netlist.ports), 1.8,
                   "header.spice", "logic_path small", 1500)


def test_threshold_must_fit_the_ports(small):
    netlist = small[0]
    assert case_values(3, netlist.ports) == {"nth[0]": 1, "nth[1]": 1}
    with pytest.raises(LogicPathError, match="does not fit"):
        case_values(4, netlist.ports)


def test_garbled_spef_fails(tmp_path):
    text = SPEF.read_text()
    for name, damaged, message in [
            ("value", text.replace("0.00231054", "0.0023x054", 1), "not a number"),
            ("total", text.replace("*D_NET *3 0.00724162", "*D_NET *3 0.00824162"), "add to"),
            ("end", text.rsplit("*END", 1)[0], "no \\*END"),
            ("unit", text.replace("*C_UNIT 1 PF", "*C_UNIT 1 PQ"), "unknown unit")]:
        path = tmp_path / f"{name}.spef"
        path.write_text(damaged)
        with pytest.raises(LogicPathError, match=message):
            read_spef(path)
    with pytest.raises(LogicPathError, match="no SPEF"):
        read_spef(tmp_path / "absent.spef")


def test_garbled_netlist_fails(tmp_path):
    text = NETLIST.read_text()
    for name, damaged in [("positional", text.replace(".A(hit[2])", "hit[2]")),
                          ("unclosed", text.replace("endmodule", " sky130_fd_sc_hd__inv_1 _99_ (.A(net1)"))]:
        path = tmp_path / f"{name}.v"
        path.write_text(damaged)
        with pytest.raises(LogicPathError):
            read_verilog(path)


# ------------------------------------------------------------------
# OpenSTA report
# ------------------------------------------------------------------

def test_report_reads():
    report = read_report(REPORT)
    assert report.register == "out$_DFF_P_"
    assert report.nominal.start == "hit[2]"
    assert report.nominal.delay * 1e12 == pytest.approx(4442.7 - 4017.6)
    assert report.derated.delay * 1e12 == pytest.approx(4464.9 - 4018.5)
    assert [point.name for point in report.nominal.points][-2:] == ["_13_/Y", "out$_DFF_P_/D"]


def test_missing_report_fails(tmp_path):
    with pytest.raises(LogicPathError, match="no report"):
        read_report(tmp_path / "absent.txt")
    text = REPORT.read_text()
    for name, damaged, message in [
            ("nominal", text.split("logic_path section nominal")[0], "no nominal path"),
            ("register", text.replace("logic_path register", "register"), "names no register"),
            ("empty", text.split("Startpoint")[0] + "No paths found.\n"
             "logic_path section nominal\nNo paths found.\n", "found no")]:
        path = tmp_path / f"{name}.txt"
        path.write_text(damaged)
        with pytest.raises(LogicPathError, match=message):
            read_report(path)


def test_garbled_report_number_fails(tmp_path):
    for damaged in [REPORT.read_text().replace("4.2821", "4.28x1"),
                    REPORT.read_text().replace("4.4427   data arrival time", "4.4.27   data arrival time"),
                    REPORT.read_text().replace("0.1604    4.4426", "nan    4.4426")]:
        path = tmp_path / "report.txt"
        path.write_text(damaged)
        with pytest.raises(LogicPathError):
            read_report(path)


# ------------------------------------------------------------------
# Extracted cells
# ------------------------------------------------------------------

KIT_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def inverter(order):
    # the small case's inv_1 as ext2spice writes it, ports in order
    return INVERTER.read_text().replace(" ".join(KIT_PORTS), " ".join(order), 1)


def test_missing_layout_fails(tmp_path, small):
    with pytest.raises(LogicPathError, match="no layout"):
        extract_cells(tmp_path, ["sky130_fd_sc_hd__inv_1"], small[2], layouts=tmp_path)
    with pytest.raises(LogicPathError, match="no subcircuit in the kit"):
        extract_cells(tmp_path, ["sky130_fd_sc_hd__inv_1"], {})


def test_garbled_layout_fails(tmp_path, small):
    (tmp_path / "sky130_fd_sc_hd__inv_1.mag").write_text("magic\ntech sky130A\n<< end >>\n")
    with pytest.raises(LogicPathError, match="wrote no"):
        extract_cells(tmp_path / "run", ["sky130_fd_sc_hd__inv_1"], small[2], layouts=tmp_path)


@pytest.mark.parametrize("order", [KIT_PORTS, list(reversed(KIT_PORTS))])
def test_extracted_ports_are_read_by_name(tmp_path, order):
    path = tmp_path / "inv_1.spice"
    path.write_text(inverter(order))
    ports, body = read_extracted(path, "sky130_fd_sc_hd__inv_1", KIT_PORTS)
    assert ports == order
    assert body.startswith(".subckt sky130_fd_sc_hd__inv_1") and body.endswith(".ends")


def test_garbled_extraction_fails(tmp_path):
    good = inverter(KIT_PORTS)
    for name, damaged, message in [
            ("port", good.replace("VPB VPWR Y\n", "VPB VPWR Z\n"), "ports"),
            ("twice", good.replace(" VNB VPB", " VNB VNB", 1), "ports"),
            ("bare", good.replace("ad=0.169 pd=1.82 as=0.169 ps=1.82 ", ""), "no ad"),
            ("zero", good.replace("as=0.26", "as=0"), "has as 0"),
            ("value", good.replace("pd=1.82", "pd=1.8x2", 1), "not a number"),
            ("ends", good.replace(".ends", ""), "no .ends"),
            ("empty", "\n".join(line for line in good.splitlines() if not line.startswith("X")),
             "no transistors"),
            ("other", good.replace("inv_1 ", "inv_2 "), "no subcircuit")]:
        path = tmp_path / f"{name}.spice"
        path.write_text(damaged)
        with pytest.raises(LogicPathError, match=message):
            read_extracted(path, "sky130_fd_sc_hd__inv_1", KIT_PORTS)
    with pytest.raises(LogicPathError, match="wrote no"):
        read_extracted(tmp_path / "absent.spice", "sky130_fd_sc_hd__inv_1", KIT_PORTS)


@pytest.mark.parametrize("reverse", [False, True])
def test_pins_map_by_name(small, reverse):
    # _10_ is inv_1 from hit[2] to _02_, whichever order the ports take
    netlist, wires, kit = small
    subcircuits = dict(kit)
    order = list(reversed(KIT_PORTS)) if reverse else KIT_PORTS
    subcircuits["sky130_fd_sc_hd__inv_1"] = order
    deck = build_deck(netlist, subcircuits, wires, case_values(0, netlist.ports), 1.8,
                      "header.spice", "logic_path small", 1500)
    line = re.search(r"^\* _10_\n(x\d+ .*)$", deck.text, re.MULTILINE).group(1)
    nodes = dict(zip(order, line.split()[1:-1]))
    assert nodes == {"A": deck.nodes["hit[2]"], "Y": deck.nodes["_02_"],
                     "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}


def test_extracted_cells_carry_diffusion(small, extracted):
    netlist, _, kit = small
    library, subcircuits = extracted
    assert set(subcircuits) == {instance.cell for instance in netlist.instances}
    text = library.read_text()
    body = re.search(r"^\.subckt sky130_fd_sc_hd__nand3_1 .*?^\.ends", text,
                     re.MULTILINE | re.DOTALL).group(0)
    devices = [line for line in body.splitlines() if line.startswith("X")]
    assert len(devices) == 6
    for line in devices:
        values = dict(word.split("=") for word in line.split() if "=" in word)
        assert float(values["ad"]) > 0 and float(values["as"]) > 0
    assert re.search(r"^C\d+ ", body, re.MULTILINE)
    assert sorted(subcircuits["sky130_fd_sc_hd__nand3_1"]) == \
        sorted(kit["sky130_fd_sc_hd__nand3_1"])


@pytest.mark.parametrize("value", [0.851, 1.149])
def test_ratio_inside_the_band_agrees(value):
    assert agrees(value) == value


@pytest.mark.parametrize("value", [0.849, 1.151])
def test_ratio_just_past_the_band_fails(value):
    with pytest.raises(LogicPathError, match="outside"):
        agrees(value)


def test_kit_header_follows_the_corner(tmp_path):
    text = kit_header(tmp_path, "ss_hot").read_text()
    assert "parameters_fet_ss.spice" in text and "corners/ss.spice" in text
    assert ".temp 100" in text and ".param vdd=1.6" in text
    with pytest.raises(LogicPathError, match="nokit"):
        kit_header(tmp_path, "nokit")


def test_ratio_needs_positive_delays():
    assert ratio(849.0, 1000.0) == pytest.approx(0.849)
    with pytest.raises(LogicPathError, match="positive"):
        ratio(0.0, 1000.0)
    with pytest.raises(LogicPathError, match="positive"):
        ratio(1000.0, -1.0)


# ------------------------------------------------------------------
# Simulated edges
# ------------------------------------------------------------------

TIME = np.linspace(0, 2e-9, 2001)


def ramp(start, rising=True):
    level = np.clip((TIME - start) / 50e-12, 0, 1) * 1.8
    return level if rising else 1.8 - level


def test_data_edge_is_the_last_rise():
    # a glitch up at 0.6 ns and down at 0.8 ns before the final rise at 1.2 ns
    signal = ramp(0.6e-9) - ramp(0.8e-9) + ramp(1.2e-9)
    edge, count = data_edge(TIME, signal, 1.8, 0.2e-9)
    assert edge == pytest.approx(1.225e-9, abs=1e-13)
    assert count == 3


def test_no_d_edge_fails():
    with pytest.raises(LogicPathError, match="no D edge"):
        data_edge(TIME, np.zeros(TIME.size), 1.8, 0.2e-9)
    with pytest.raises(LogicPathError, match="not low"):
        data_edge(TIME, np.full(TIME.size, 1.8), 1.8, 0.2e-9)
    with pytest.raises(LogicPathError, match="no D edge"):
        data_edge(TIME, ramp(0.6e-9) - ramp(1.5e-9), 1.8, 0.2e-9)


def test_garbled_or_missing_waves_fail(tmp_path):
    probes = ["ramp", "n1"]
    header = " time v(ramp) v(n1)\n"
    good = "".join(f"{t:.6e} {0.0:.3e} {0.0:.3e}\n" for t in (0, 1e-12, 2e-12))
    path = tmp_path / "waves.txt"
    path.write_text(header + good)
    assert read_waves(path, probes)["n1"].size == 3
    for damaged in [header + good.replace("0.000e+00", "0.0x0", 1),
                    header + good + "3.0e-12 nan 0\n",
                    header.replace("v(n1)", "v(n2)") + good,
                    header]:
        path.write_text(damaged)
        with pytest.raises(LogicPathError):
            read_waves(path, probes)
    with pytest.raises(LogicPathError, match="wrote no"):
        read_waves(tmp_path / "absent.txt", probes)


# ------------------------------------------------------------------
# Trace
# ------------------------------------------------------------------

def levels_of(small, times):
    # every net of the small case low and still, except those in times
    netlist = small[0]
    nets = {netlist.net(net) for instance in netlist.instances for net in instance.pins.values()}
    found = {net: (False, []) for net in nets}
    for net, (initial, edges) in times.items():
        found[net] = (initial, edges)
    return found


@pytest.mark.parametrize("late", ["net1", "_03_"])
def test_trace_takes_the_latest_input_of_a_nand(small, late):
    # The nand3 falls once its last input rises, so the trace must
    # follow whichever of net1 and _03_ rises later.
    netlist = small[0]
    library = read_liberty(TT, {instance.cell for instance in netlist.instances})
    early, later = 100e-12, 150e-12
    times = {
        "hit[0]": (False, [(10e-12, True)]),
        "hit[1]": (False, [(10e-12, True)]),
        "hit[2]": (False, [(10e-12, True)]),
        "net1":   (False, [(later if late == "net1" else early, True)]),
        "net2":   (False, [(90e-12, True)]),
        "_02_":   (True, [(40e-12, False)]),
        "_03_":   (False, [(later if late == "_03_" else early, True)]),
        "_04_":   (True, [(240e-12, False)]),
        "_00_":   (False, [(360e-12, True)]),
    }
    traced = trace(netlist, library, levels_of(small, times), "_00_", 360e-12)
    names = [point.name for point in traced]
    if late == "net1":
        assert names == ["hit[0]", "input1/A", "input1/X", "_12_/A", "_12_/Y", "_13_/A", "_13_/Y"]
    else:
        assert names[0] == "hit[2]" and names[3:5] == ["_11_/A", "_11_/Y"]
    assert [point.edge for point in traced][-3:] == ["v", "v", "^"]


def test_trace_takes_the_first_controlling_input_of_a_nor(small):
    # _11_ rises only when both inputs are low; nth[0] stays low, so
    # _02_ falling is the cause, however late
    netlist = small[0]
    library = read_liberty(TT, {instance.cell for instance in netlist.instances})
    times = {
        "hit[2]": (False, [(10e-12, True)]),
        "_02_":   (True, [(40e-12, False)]),
        "_03_":   (False, [(150e-12, True)]),
    }
    traced = trace(netlist, library, levels_of(small, times), "_03_", 150e-12)
    assert [point.name for point in traced] == ["hit[2]", "_10_/A", "_10_/Y", "_11_/A", "_11_/Y"]


def test_trace_without_a_cause_fails(small):
    netlist = small[0]
    library = read_liberty(TT, {instance.cell for instance in netlist.instances})
    times = {"_03_": (False, [(150e-12, True)])}
    with pytest.raises(LogicPathError, match="no input change"):
        trace(netlist, library, levels_of(small, times), "_03_", 150e-12)


def test_liberty_functions():
    library = read_liberty(TT, ["sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__a21oi_1",
                                "sky130_fd_sc_hd__ha_1"])
    xnor = library["sky130_fd_sc_hd__xnor2_1"].functions["Y"]
    a21oi = library["sky130_fd_sc_hd__a21oi_1"].functions["Y"]
    carry = library["sky130_fd_sc_hd__ha_1"].functions["COUT"]
    for a in (0, 1):
        for b in (0, 1):
            assert xnor({"A": a, "B": b}) == (a == b)
            assert carry({"A": a, "B": b}) == (a and b)
            for c in (0, 1):
                assert a21oi({"A1": a, "A2": b, "B1": c}) == (not ((a and b) or c))
    assert parse_function("A B' + C")({"A": 1, "B": 0, "C": 0})
    assert not parse_function("!(A ^ B) & C")({"A": 1, "B": 0, "C": 1})
    with pytest.raises(LogicPathError):
        parse_function("(A & B")


# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------

def test_inverter_stage_against_its_liberty_table(tmp_path, small, header):
    # _10_ (inv_1) is driven from hit[2] by a ramp of 53.1329 ps from
    # 20 to 80%, the Liberty's third slew index. Its load is the wire
    # of _02_, 7.24162 fF, and the fall capacitance of nor2_1/A,
    # 2.279 fF, together 9.52062 fF, the fourth load index. cell_fall
    # of inv_1 at tt_025C_1v80 there reads 0.0615784 ns.
    deck = deck_of(small, header, driver=None, ramp_ps=53.1329)
    waves = simulate(deck, tmp_path)
    edges = {net: crossings(waves["time"], waves[deck.nodes[net]], 0.9) for net in ("hit[2]", "_02_")}
    assert [rising for _, rising in edges["hit[2]"]] == [True]
    assert [rising for _, rising in edges["_02_"]] == [False]
    delay = edges["_02_"][0][0] - edges["hit[2]"][0][0]
    assert delay == pytest.approx(61.5784e-12, rel=0.15)


def test_extracted_inverter_stage_against_its_liberty_table(tmp_path, small, extracted, header):
    # The stage of the test above, on inv_1 and nor2_1 as Magic extracts
    # them. The extracted nor2_1/A stands in for the Liberty's 2.279 fF.
    # The stage reads 58.5 ps here and 54.2 ps on the kit's netlist.
    netlist, wires, _ = small
    library, subcircuits = extracted
    deck = build_deck(netlist, subcircuits, wires, case_values(0, netlist.ports), 1.8, header,
                      "logic_path small", 1500, driver=None, ramp_ps=53.1329, library=library)
    waves = simulate(deck, tmp_path)
    edges = {net: crossings(waves["time"], waves[deck.nodes[net]], 0.9) for net in ("hit[2]", "_02_")}
    assert [rising for _, rising in edges["_02_"]] == [False]
    delay = edges["_02_"][0][0] - edges["hit[2]"][0][0]
    assert delay == pytest.approx(61.5784e-12, rel=0.10)


def test_bench_on_the_small_case(tmp_path, capsys, header):
    figures = bench(tmp_path, str(header), "tt", NETLIST, SDC, spef=SPEF, top="logic_small", nth=0)
    assert figures["logic_sta_ps"] == pytest.approx(4442.7 - 4017.6)
    assert figures["logic_sta_kit_ps"] == pytest.approx(4442.7 - 4017.6)
    assert figures["logic_sta_derated_ps"] == pytest.approx(4464.9 - 4018.5)
    assert figures["logic_stages"] == 4
    assert figures["logic_cell_kinds"] == 8
    assert figures["logic_d_crossings"] == 1
    assert figures["logic_ratio"] == pytest.approx(1.108, abs=0.01)
    assert figures["logic_ratio_kit"] == pytest.approx(0.859, abs=0.01)
    printed = capsys.readouterr().out
    assert "logic_ratio = " in printed and "logic_ratio_kit = " in printed
    assert printed.count("traced from hit[2]") == 2


def test_bench_needs_a_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert main(["--run", str(tmp_path), "--netlist", str(NETLIST), "--spef", str(SPEF),
                 "--sdc", str(SDC), "--top", "logic_small", "--nth", "0"]) == 1


def test_supply_must_match_the_liberty(tmp_path, header):
    with pytest.raises(LogicPathError, match="differs"):
        bench(tmp_path, str(header), "tt", NETLIST, SDC, spef=SPEF, top="logic_small",
              nth=0, vdd=1.6)


# ------------------------------------------------------------------
# Routed logic
# ------------------------------------------------------------------
# One event on the routed block at tt: every hit rises with n_th at 16.
# The cells as Magic extracts them must agree with OpenSTA within 15%.

@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    if not ROUTED.exists():
        pytest.fail(f"{ROUTED} is missing; make logic builds it")
    run = tmp_path_factory.mktemp("routed")
    return bench(run, kit_header(run, "tt"), "tt", ROUTED, SDC_ROUTED, odb=ODB_ROUTED)


def test_routed_path_agrees_with_opensta_at_tt(routed):
    assert agrees(routed["logic_ratio"])


# The kit's SPICE netlist has no diffusion areas and runs fast of the
# Liberty. Its path ran at 0.83 of OpenSTA's on the block of commit
# d536be5, at 0.86 on the square block routed with hit at 4.3 ns, and
# at 0.74 on the strip of ten rows, whose path holds more wire.
@pytest.mark.xfail(strict=True, reason="the kit's cell netlist runs 26% fast of OpenSTA "
                                       "on the strip, outside the 15% band")
def test_routed_path_on_the_kit_netlist_agrees_at_tt(routed):
    assert agrees(routed["logic_ratio_kit"])
