# ------------------------------------------------------------------
# test_charge.py    unit charge per cycle and its estimate
# ------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from cases.charge.traces import trace
from sugra import BUILD, ROOT
from sugra.analysis.charge import (CYCLES, SETTLE, ChargeError, estimate, figures, main,
                                   measure, read_trace, shares, totals)
from sugra.analysis import hitload
from sugra.analysis.power import Constants, node_capacitance, read_netlist
from sugra.sizing import corner

CASES     = Path(__file__).parent / "cases" / "charge"
UNIT      = CASES / "unit.spice"
DECK      = ROOT / "benches" / "unit_charge.sp"
EXTRACTED = BUILD / "extracted" / "sflash_unit.spice"
LIBRARY   = Path("libs.tech/combined/sky130.lib.spice")

# round constants, so the sums below stay short
ROUND = {
    "nfet_01v8": Constants(cox=10e-3, overlap=0.2e-9, area=1e-3, sidewall=0.1e-9,
                           edge=0.3e-9, scale=1e-6),
    "pfet_01v8": Constants(cox=8e-3, overlap=0.1e-9, area=0.5e-3, sidewall=0.2e-9,
                           edge=0.4e-9, scale=1e-6),
}


def written(tmp_path, text, name="unit_charge.txt"):
    (tmp_path / name).write_text(text)
    return tmp_path / name


def values_of(tmp_path, text):
    return figures(measure(read_trace(written(tmp_path, text))))


def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines if " = " in line)


# ------------------------------------------------------------------
# Known traces
# ------------------------------------------------------------------

def test_charge_of_a_known_trace(tmp_path):
    # vdd: rising cycles 100 - 20 = 80 fC, falling 60 - 20 = 40 fC,
    # three of each, 60 fC; clk: 16 fC edge and 4 fC while high, the
    # 16 fC returned at the fall and the 2 fC stray while low left out
    values = values_of(tmp_path, trace())
    assert values["cycles"] == CYCLES == 6
    assert values["toggled_cycles"] == 6
    assert values["charge_vdd_fc"] == pytest.approx(60.0, rel=1e-9)
    assert values["charge_clk_fc"] == pytest.approx(20.0, rel=1e-9)
    assert values["charge_clk_edge_fc"] == pytest.approx(16.0, rel=1e-9)
    assert values["charge_fc"] == pytest.approx(80.0, rel=1e-9)


@pytest.mark.parametrize("rise, fall", [(100e-15, 60e-15), (60e-15, 100e-15)])
def test_both_directions_count_equally(tmp_path, rise, fall):
    # (100 + 60)/2 - 20 = 60 fC either way round
    values = values_of(tmp_path, trace(rise=rise, fall=fall))
    assert values["charge_vdd_fc"] == pytest.approx(60.0, rel=1e-9)


def test_charge_just_past_the_limit_is_printed(tmp_path, capsys):
    # vdd (100 - 20 + 80.02 - 20)/2 = 70.01 fC, with clk 20 fC: 90.01 fC
    written(tmp_path, trace(fall=80.02e-15))
    assert main([str(tmp_path)]) == 0
    assert printed(capsys)["charge_fc"] == "90.0100"


def test_charge_just_within_the_limit_is_printed(tmp_path, capsys):
    written(tmp_path, trace(fall=79.98e-15))
    assert main([str(tmp_path)]) == 0
    assert printed(capsys)["charge_fc"] == "89.9900"


# ------------------------------------------------------------------
# Toggles
# ------------------------------------------------------------------

@pytest.mark.parametrize("cycle", [6, 7])
def test_missed_toggle_gives_no_charge(tmp_path, capsys, cycle):
    # a missed fall (cycle 6) and a missed rise (cycle 7) leave hit
    # unmoved for two measured cycles
    written(tmp_path, trace(misses=(cycle,)))
    assert main([str(tmp_path)]) == 0
    values = printed(capsys)
    assert values["toggled_cycles"] == "4"
    assert not any(name.startswith("charge_") for name in values)


def test_hit_short_of_the_rail_is_a_miss(tmp_path):
    values = values_of(tmp_path, trace(hit_levels={9: 0.85 * 1.8}))
    assert values["toggled_cycles"] == 5
    assert "charge_fc" not in values


def test_inverted_hit_is_a_miss_every_cycle(tmp_path):
    levels = {cycle: 0.0 if cycle % 2 else 1.8 for cycle in range(11)}
    values = values_of(tmp_path, trace(hit_levels=levels))
    assert values["toggled_cycles"] == 0
    assert "charge_fc" not in values


def test_miss_while_settling_is_left_out(tmp_path):
    assert SETTLE == 4
    values = values_of(tmp_path, trace(misses=(2,)))
    assert values["toggled_cycles"] == 6
    assert values["charge_fc"] == pytest.approx(80.0, rel=1e-9)


def test_odd_cycle_count_fails(tmp_path):
    measured = measure(read_trace(written(tmp_path, trace())), count=5)
    with pytest.raises(ChargeError, match="even"):
        figures(measured)


# ------------------------------------------------------------------
# Missing and garbled traces
# ------------------------------------------------------------------

def test_missing_trace_fails(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    assert "no trace" in capsys.readouterr().err


def test_run_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2


def test_short_trace_fails(tmp_path):
    # ten rising edges make nine whole cycles, one short of 4 + 6
    with pytest.raises(ChargeError, match="9 whole clk cycles"):
        measure(read_trace(written(tmp_path, trace(rises=10))))


def swap(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("edit, message", [
    (lambda text: swap(text, "i(vclk)", "i(vin)"), "columns"),
    (lambda text: text.split("\n", 1)[1], "columns"),
    (lambda text: swap(text, " 1.800000000000e+00", " 1.8x"), "not a number"),
    (lambda text: swap(text, " 1.800000000000e+00", " nan"), "not finite"),
    (lambda text: swap(text, " 1.800000000000e+00", ""), "7 columns"),
    (lambda text: swap(text, "1.025000000000e-09", "0.025000000000e-09"), "back in time"),
    (lambda text: "", "empty"),
])
def test_garbled_trace_fails(tmp_path, capsys, edit, message):
    written(tmp_path, edit(trace()))
    assert main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def with_column(text, name, change):
    lines = text.splitlines()
    column = lines[0].split().index(name)
    rows = []
    for line in lines[1:]:
        words = line.split()
        words[column] = f"{change(float(words[column])):.12e}"
        rows.append(" ".join(words))
    return "\n".join(lines[:1] + rows) + "\n"


def test_clock_held_high_fails(tmp_path):
    text = with_column(trace(), "v(clk)", lambda value: 1.8)
    with pytest.raises(ChargeError, match="0 whole clk cycles"):
        measure(read_trace(written(tmp_path, text)))


def test_clock_short_of_the_rail_fails(tmp_path):
    text = with_column(trace(), "v(clk)", lambda value: min(value, 1.5))
    with pytest.raises(ChargeError, match="no high level"):
        measure(read_trace(written(tmp_path, text)))


# ------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------

def test_estimate_of_round_nodes():
    # vdd, C times activity in fF: dn1 and dn2 1*(1 + 1), outp and outn
    # 0.5*(3 + 3), set and rst 0.5*(2 + 2), q and qb 0.5*(4.5 + 4.5)
    # with the 0.5 fF between them on both, x1 and x2 0.25*(1 + 1), hit
    # 0.5*2, tail 0.25*(4 + 1) with X0's junction of 0.2 + 0.5 + 0.3 fF,
    # load 0.5*15: 21.75 fF, 39.15 fC at 1.8 V
    # clk: X0's gate 10*1*0.15 + 2*0.2*1 = 1.9 fF and 2.1 fF of wiring,
    # 4 fF, 7.2 fC
    found = shares(node_capacitance(read_netlist(UNIT), ROUND))
    charge = totals(found, 1.8)
    assert charge["vdd"] == pytest.approx(39.15, rel=1e-12)
    assert charge["clk"] == pytest.approx(7.2, rel=1e-12)
    assert found["tail"].capacitance == pytest.approx(5e-15, rel=1e-12)
    assert found["hit_load"].charge(1.8) == pytest.approx(13.5e-15, rel=1e-12)


def test_estimate_without_a_unit_net_fails(tmp_path):
    path = tmp_path / "unit.spice"
    path.write_text(UNIT.read_text().replace("Cw9 x1 vss 1f\n", ""))
    with pytest.raises(ChargeError, match="lacks x1"):
        shares(node_capacitance(read_netlist(path), ROUND))


def test_estimate_without_a_netlist_fails(tmp_path):
    with pytest.raises(ChargeError, match="no netlist"):
        estimate(tmp_path / "cells.spice", 1.8)


@pytest.mark.parametrize("vdd", [0.0, -1.8, float("nan")])
def test_estimate_at_an_unusable_supply_fails(vdd):
    with pytest.raises(ChargeError, match="vdd"):
        totals(shares(node_capacitance(read_netlist(UNIT), ROUND)), vdd)


def test_post_script_gives_the_ratio(tmp_path, capsys):
    written(tmp_path, trace())
    shutil.copy(UNIT, tmp_path / "cells.spice")
    assert main([str(tmp_path)]) == 0
    values = printed(capsys)
    hand = float(values["charge_hand_fc"])
    assert hand > 0
    assert float(values["charge_ratio"]) == pytest.approx(80.0 / hand, rel=1e-3)


def test_post_script_without_the_netlist_keeps_the_charge(tmp_path, capsys):
    written(tmp_path, trace())
    assert main([str(tmp_path)]) == 0
    values = printed(capsys)
    assert values["charge_fc"] == "80.0000"
    assert "charge_hand_fc" not in values and "charge_ratio" not in values


# ------------------------------------------------------------------
# Extracted unit at tt
# ------------------------------------------------------------------
# The deck runs on the extracted unit with the kit's tt section, and
# the estimate must hold the simulated charge in total and for each
# supply. The bands catch either figure off by two, the clk term
# dropped or doubled in either, clk taken over its rising edge alone
# (0.82) and the q and qb term, the largest from vdd, doubled in the
# estimate (0.89). At the first drawn unit the ratios were 1.08 in
# total, 1.09 for vdd and 1.04 for clk.

BAND = (0.9, 1.2)


@pytest.fixture(scope="module")
def extracted():
    if not EXTRACTED.is_file():
        for command in (["make", "build/gds/sflash_unit.gds", "build/netlist/sflash_unit.spice"],
                        ["signoff", "extract", "signoff/sflash.toml", "sflash_unit"]):
            try:
                result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            except OSError as error:
                pytest.fail(f"no {EXTRACTED}, and {command[0]} cannot run: {error}")
            if result.returncode != 0:
                pytest.fail(f"no {EXTRACTED}, and {' '.join(command)} failed:\n"
                            f"{(result.stdout + result.stderr)[-2000:]}")
    if not EXTRACTED.is_file():
        pytest.fail(f"signoff extract wrote no {EXTRACTED}")
    return EXTRACTED


# The section's lines go in with whole paths, because ngspice takes
# several times longer to read the section through .lib.
def section(name):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / LIBRARY
    lines = library.read_text().splitlines()
    first, last = lines.index(f".lib {name}"), lines.index(f".endl {name}")
    found = []
    for line in lines[first + 1:last]:
        words = line.split()
        if words and words[0].lower() == ".include":
            found.append(f".include {library.parent / words[1]}")
        elif words and not line.startswith("*"):
            found.append(line)
    return found


@pytest.fixture(scope="module")
def run_at_tt(extracted, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, and the charge bench needs it")
    folder = tmp_path_factory.mktemp("unit_charge_tt")
    typical = corner("tt")
    title, body = DECK.read_text().split("\n", 1)
    header = section("tt") + [f".temp {typical['temp']}", f".param vdd={typical['vdd']}",
                              ".option klu", f".include {hitload.CONFIGURED}",
                              ".include cells.spice"]
    (folder / "run.sp").write_text(title + "\n" + "\n".join(header) + "\n" + body)
    shutil.copy(extracted, folder / "cells.spice")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on the charge bench, exit {result.returncode}, log in {folder}")
    return folder, typical["vdd"]


def test_estimate_holds_the_simulated_charge_at_tt(run_at_tt):
    folder, vdd = run_at_tt
    values = figures(measure(read_trace(folder / "unit_charge.txt")))
    assert values["toggled_cycles"] == values["cycles"]
    hand, _ = estimate(folder / "cells.spice", vdd, hitload.configured())

    ratios = {"total": values["charge_fc"] / (hand["vdd"] + hand["clk"]),
              "vdd": values["charge_vdd_fc"] / hand["vdd"],
              "clk": values["charge_clk_fc"] / hand["clk"]}
    outside = {name: round(ratio, 3) for name, ratio in ratios.items()
               if not BAND[0] <= ratio <= BAND[1]}
    assert not outside, f"simulated over estimated charge outside {BAND}: {outside}"
