# ------------------------------------------------------------------
# test_sfcomp.py    joined block's bench and its figures
# ------------------------------------------------------------------

import math
import os
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erfinv

from cases import banks
from cases.sfcomp import records
from sugra import ROOT
from sugra.analysis import ramp, sfcomp
from sugra.analysis.sfcomp import SfcompError
from sugra.sflash import sfcomp_bench as bench

CASES = Path(records.__file__).parent
VREF  = records.VREF
VDD   = records.VDD
PDK   = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def parsed(*arguments, **options):
    return sfcomp.parse(records.text(*arguments, **options), VDD)


def measured(*arguments, **options):
    values, notes = sfcomp.figures(parsed(*arguments, **options), VREF)
    return dict(values), notes


def drawn_ramp(seed=4, steps=None):
    return records.ramp(banks.drawn(seed), steps)


# ------------------------------------------------------------------
# Recorded runs
# ------------------------------------------------------------------

def test_recorded_sample_counts_every_cycle_right():
    values, notes = sfcomp.analyse(CASES / "tt_sample.txt", VREF, VDD)
    values = dict(values)
    assert values["sfcomp_count_errors"] == 0
    assert values["sfcomp_out_errors"] == 0
    assert values["sfcomp_fit_sigma_ratio"] == pytest.approx(1.0, abs=0.01)
    for nth in records.THRESHOLDS:
        assert abs(values[f"sfcomp_threshold_error_lsb_{nth}"]) < 10
    assert "sfcomp_bank_power_uw" not in values


def test_recorded_sample_reads_counts_between_the_ends():
    # the 8 mV steps pass 7 counts between 0 and 31 on this sample
    record = sfcomp.read(CASES / "tt_sample.txt", VDD)
    counts = set(record.copies[0].counts.tolist())
    assert {0, 31} <= counts
    assert len(counts & set(range(1, 31))) >= 5


def test_recorded_nominal_power_is_the_mean_cycle_energy():
    record = sfcomp.read(CASES / "tt_nominal.txt", VDD)
    values, _ = sfcomp.figures(record, VREF)
    values = dict(values)
    rows = record.kinds == "power"
    assert values["sfcomp_count_errors"] == 0
    assert values["sfcomp_bank_power_uw"] == pytest.approx(
        np.mean(record.energy[rows]) / sfcomp.PERIOD * 1e6, rel=1e-12)
    assert "sfcomp_fit_sigma_ratio" not in values


# ------------------------------------------------------------------
# Count and out against the hits
# ------------------------------------------------------------------

def test_right_counts_read_no_error():
    values, notes = measured(*drawn_ramp())
    assert values["sfcomp_count_errors"] == 0
    assert values["sfcomp_out_errors"] == 0
    assert not [note for note in notes if note.startswith(("count", "out"))]


@pytest.mark.parametrize("change", [1, -1])
def test_one_cycle_counted_one_off_fails_with_its_cycle(change):
    kinds, vin, hits = drawn_ramp()
    counts = np.count_nonzero(hits, axis=1)
    cycle = int(np.flatnonzero((counts > 3) & (counts < 28))[0])
    wrong = counts.copy()
    wrong[cycle] += change
    values, notes = measured(kinds, vin, hits, counts={16: wrong})
    assert values["sfcomp_count_errors"] == 1
    assert [note for note in notes if note.startswith("count")] == [
        f"count: cycle {cycle}: {counts[cycle]} hits at 1, n_th = 16 copy reads "
        f"{counts[cycle] + change}"]


def test_copies_wrong_in_one_cycle_count_once():
    kinds, vin, hits = drawn_ramp()
    counts = np.count_nonzero(hits, axis=1)
    wrong = counts.copy()
    wrong[12] = 0 if counts[12] else 1
    values, _ = measured(kinds, vin, hits, counts={8: wrong, 24: wrong})
    assert values["sfcomp_count_errors"] == 1


@pytest.mark.parametrize("fraction, errors", [(sfcomp.RESOLVED - 0.01, 0),
                                              (sfcomp.RESOLVED + 0.01, 1)])
def test_count_bit_just_past_the_resolved_band_is_an_error(fraction, errors):
    kinds, vin, hits = drawn_ramp()
    rows = records.lines(kinds, vin, hits)
    fields = rows[20].split()
    column = records.header().index("n8_count2")
    fields[column] = f"{fraction * VDD:.4f}" if float(fields[column]) == 0 else \
        f"{(1 - fraction) * VDD:.4f}"
    rows[20] = " ".join(fields)
    values, notes = sfcomp.figures(sfcomp.parse("\n".join(rows), VDD), VREF)
    assert dict(values)["sfcomp_count_errors"] == errors
    if errors:
        assert any("cycle 19" in note and "unresolved" in note for note in notes)


@pytest.mark.parametrize("nth", records.THRESHOLDS)
def test_out_turns_at_exactly_n_th_hits(nth):
    hits = np.zeros((3, records.UNITS), dtype=bool)
    hits[1, :nth - 1] = True
    hits[2, :nth] = True
    record = parsed(["ramp"] * 3, VREF + np.array([-0.01, 0.0, 0.01]), hits)
    copy = next(copy for copy in record.copies if copy.nth == nth)
    assert copy.outs.tolist() == [0, 0, 1]
    assert sfcomp.out_errors(record) == []


def test_out_one_count_early_fails_with_its_cycle():
    # on 1 mV steps a bank on the quantiles reads every count once or more
    kinds, vin, hits = records.ramp(banks.quantiles(), banks.long_ramp())
    total = np.count_nonzero(hits, axis=1)
    wrong = np.flatnonzero(total == 15)
    values, notes = measured(kinds, vin, hits, outs={16: (total >= 15).astype(int)})
    assert len(wrong) > 0
    assert values["sfcomp_out_errors"] == len(wrong)
    assert [note for note in notes if note.startswith("out")] == [
        f"out: cycle {cycle}: 15 hits at 1, n_th = 16 copy reads out 1" for cycle in wrong]


# ------------------------------------------------------------------
# Out transition
# ------------------------------------------------------------------

def out_threshold(outs, steps):
    kinds = ["ramp"] * len(steps)
    vin = VREF + steps
    offsets = banks.quantiles()
    _, _, hits = records.ramp(offsets, steps)
    values, notes = measured(kinds, vin, hits, outs={16: np.array(outs)})
    return values["sfcomp_threshold_mv_16"], notes


@pytest.mark.parametrize("glitch", ["early", "late"])
def test_out_threshold_is_the_start_of_the_last_run_of_ones(glitch):
    steps = banks.long_ramp()
    outs = (steps >= 0.0105).astype(int)
    if glitch == "early":
        outs[100] = 1                    # a single 1 well below the crossing
        expected = (steps[np.flatnonzero(outs)[1] - 1] + steps[np.flatnonzero(outs)[1]]) / 2
    else:
        outs[200] = 0                    # a single 0 well above it
        expected = (steps[200] + steps[201]) / 2
    threshold, notes = out_threshold(outs, steps)
    assert threshold == pytest.approx(expected * 1e3, abs=1e-9)
    assert any("n_th = 16" in note and "more than once" in note for note in notes)


def test_out_threshold_of_a_clean_step_is_the_midpoint():
    steps = banks.long_ramp()
    outs = (steps >= 0.0105).astype(int)
    threshold, notes = out_threshold(outs, steps)
    assert threshold == pytest.approx(10.5, abs=1e-9)
    assert not any("more than once" in note for note in notes)


def test_out_that_never_turns_leaves_its_threshold_out():
    steps = banks.long_ramp()
    _, _, hits = records.ramp(banks.quantiles(), steps)
    values, notes = measured(["ramp"] * len(steps), VREF + steps, hits,
                             outs={24: np.zeros(len(steps), dtype=int)})
    assert "sfcomp_threshold_error_lsb_24" not in values
    assert "sfcomp_threshold_error_lsb_16" in values
    assert any("n_th = 24" in note and "does not turn" in note for note in notes)


# ------------------------------------------------------------------
# Transfer curve and Eq. 7
# ------------------------------------------------------------------

@pytest.mark.parametrize("seed", range(5))
def test_fit_of_the_count_matches_the_units(seed):
    values, _ = measured(*drawn_ramp(seed))
    assert values["sfcomp_fit_sigma_ratio"] == pytest.approx(1.0, abs=0.01)
    assert values["sfcomp_fit_sigma_mv"] == pytest.approx(values["sfcomp_units_sigma_mv"],
                                                          rel=0.01)


def test_count_that_loses_a_unit_moves_the_fit_and_not_the_units():
    kinds, vin, hits = drawn_ramp()
    right, _ = measured(kinds, vin, hits)
    lost = np.count_nonzero(np.delete(hits, 30, axis=1), axis=1)
    wrong, _ = measured(kinds, vin, hits, counts={nth: lost for nth in records.THRESHOLDS})
    assert wrong["sfcomp_units_sigma_mv"] == right["sfcomp_units_sigma_mv"]
    assert wrong["sfcomp_count_errors"] > 0
    assert abs(wrong["sfcomp_fit_sigma_ratio"] - 1) > 0.06


def test_lsb_is_the_step_of_eq_7_between_half_counts():
    sigma = 0.015
    for nth in records.THRESHOLDS:
        above = ramp.effective_threshold(nth + 0.5, records.UNITS, VREF, 0.0, sigma)
        below = ramp.effective_threshold(nth - 0.5, records.UNITS, VREF, 0.0, sigma)
        assert sfcomp.lsb(nth, records.UNITS, sigma) == pytest.approx(above - below, rel=0.01)


def test_lsb_is_wider_away_from_the_centre():
    assert sfcomp.lsb(8, 31, 0.015) > sfcomp.lsb(16, 31, 0.015)
    assert sfcomp.lsb(24, 31, 0.015) > sfcomp.lsb(16, 31, 0.015)


@pytest.mark.parametrize("nth", records.THRESHOLDS)
def test_threshold_error_against_eq_7_by_hand(nth):
    steps = banks.long_ramp()
    offsets = banks.drawn(7)
    kinds, vin, hits = records.ramp(offsets, steps)
    record = parsed(kinds, vin, hits)
    values, _ = sfcomp.figures(record, VREF)
    values = dict(values)

    counts = np.count_nonzero(hits, axis=1)
    fit = ramp.fit(vin, counts, records.UNITS, VREF)
    first = np.flatnonzero(counts >= nth)[0]
    threshold = (vin[first - 1] + vin[first]) / 2
    expected = math.sqrt(2) * fit.sigma * erfinv(2 * (nth / 31 - 0.5)) + VREF + fit.centre
    z = (expected - VREF - fit.centre) / fit.sigma
    step = 1 / (31 * math.exp(-z * z / 2) / (math.sqrt(2 * math.pi) * fit.sigma))
    assert values[f"sfcomp_threshold_mv_{nth}"] == pytest.approx((threshold - VREF) * 1e3,
                                                                 abs=1e-9)
    assert values[f"sfcomp_threshold_error_lsb_{nth}"] == pytest.approx(
        (threshold - expected) / step, rel=1e-6)


def test_eq_5_bank_reads_its_thresholds_within_one_lsb():
    # a bank on the quantiles of Eq. 5 turns out at its n_th-th unit,
    # half a count below Eq. 7, read on 1 mV steps
    steps = banks.long_ramp()
    values, _ = measured(*records.ramp(banks.quantiles(), steps))
    for nth in records.THRESHOLDS:
        assert -1.0 < values[f"sfcomp_threshold_error_lsb_{nth}"] < 0.0


def test_bank_without_spread_leaves_the_fit_out():
    kinds, vin, hits = records.ramp(np.zeros(records.UNITS))
    values, notes = measured(kinds, vin, hits)
    assert values["sfcomp_units_sigma_mv"] == 0
    assert "sfcomp_fit_sigma_ratio" not in values
    assert any("left out" in note for note in notes)


def test_ramp_that_falls_fails():
    kinds, vin, hits = drawn_ramp()
    with pytest.raises(SfcompError, match="does not rise"):
        sfcomp.figures(parsed(kinds, vin[::-1], hits[::-1]), VREF)


# ------------------------------------------------------------------
# Power
# ------------------------------------------------------------------

def test_power_is_the_mean_energy_of_the_toggling_cycles():
    values, notes = measured(*records.toggling(4))
    expected = (records.ENERGY_FJ["rise"] + records.ENERGY_FJ["fall"]) / 2 * 1e-15 / 10e-9
    assert values["sfcomp_bank_power_uw"] == pytest.approx(expected * 1e6, rel=1e-9)


@pytest.mark.parametrize("unit", [0, 30])
def test_hit_that_misses_a_toggle_leaves_the_power_out(unit):
    kinds, vin, hits = records.toggling(4)
    hits[3, unit] = hits[2, unit]
    values, notes = measured(kinds, vin, hits)
    assert "sfcomp_bank_power_uw" not in values
    assert any(f"hits {unit} do not toggle" in note for note in notes)


def test_odd_number_of_power_cycles_fails():
    with pytest.raises(SfcompError, match="even number"):
        measured(*records.toggling(3))


def test_power_cycles_without_a_preset_fail():
    kinds, vin, hits = records.toggling(4)
    with pytest.raises(SfcompError, match="follow a preset"):
        measured(["power"] * len(kinds), vin, hits)


# ------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(SfcompError, match="no sfcomp table"):
        sfcomp.read(tmp_path / "sfcomp_table.txt", VDD)


def test_empty_table_fails():
    with pytest.raises(SfcompError, match="missing header"):
        sfcomp.parse("\n", VDD)


@pytest.mark.parametrize("column, message", [("hit17", "hit17"),
                                             ("n16_out", "lacks n16_out"),
                                             ("n8_count3", "lacks n8_count3"),
                                             ("energy_fj", "missing header")])
def test_missing_trace_fails(column, message):
    rows = records.lines(*drawn_ramp())
    index = records.header().index(column)
    rows = [" ".join(field for k, field in enumerate(row.split()) if k != index)
            for row in rows]
    with pytest.raises(SfcompError, match=message):
        sfcomp.parse("\n".join(rows), VDD)


@pytest.mark.parametrize("column, text, message", [
    ("vin", "0.9x", "vin '0.9x' is not a number"),
    ("hit4", "nan", "hit4 is nan"),
    ("energy_fj", "inf", "energy_fj is inf"),
    ("kind", "up", "kind 'up'"),
    ("cycle", "7", "cycle '7', expected 6"),
    ("n24_count1", "--", "n24_count1 '--' is not a number"),
])
def test_garbled_field_fails(column, text, message):
    rows = records.lines(*drawn_ramp())
    fields = rows[7].split()
    fields[records.header().index(column)] = text
    rows[7] = " ".join(fields)
    with pytest.raises(SfcompError, match=message):
        sfcomp.parse("\n".join(rows), VDD)


def test_short_line_fails():
    rows = records.lines(*drawn_ramp())
    rows[5] = " ".join(rows[5].split()[:-1])
    with pytest.raises(SfcompError, match="line 6 has"):
        sfcomp.parse("\n".join(rows), VDD)


@pytest.mark.parametrize("beyond, fails", [(0.009, False), (0.011, True)])
def test_hit_level_just_past_the_rail_fails(beyond, fails):
    rows = records.lines(*drawn_ramp())
    fields = rows[3].split()
    fields[records.header().index("hit5")] = f"{VDD + beyond:.4f}"
    rows[3] = " ".join(fields)
    if fails:
        with pytest.raises(SfcompError, match="hit5 .* outside the supply"):
            sfcomp.parse("\n".join(rows), VDD)
    else:
        sfcomp.parse("\n".join(rows), VDD)


@pytest.mark.parametrize("units, fails", [(31, False), (32, True)])
def test_more_hits_than_the_count_holds_fail(units, fails):
    offsets = banks.drawn(4, units=units)
    kinds, vin, hits = records.ramp(offsets)
    text = records.text(kinds, vin, hits, counts={nth: np.zeros(len(vin), dtype=int)
                                                  for nth in records.THRESHOLDS})
    if fails:
        with pytest.raises(SfcompError, match="do not fit"):
            sfcomp.parse(text, VDD)
    else:
        sfcomp.parse(text, VDD)


@pytest.mark.parametrize("nth, fails", [(31, False), (32, True)])
def test_copy_threshold_past_the_units_fails(nth, fails):
    text = records.text(*drawn_ramp(), thresholds=(8, nth))
    if fails:
        with pytest.raises(SfcompError, match="outside 1 to 31"):
            sfcomp.parse(text, VDD)
    else:
        sfcomp.parse(text, VDD)


def test_repeated_copy_fails():
    rows = records.lines(*drawn_ramp())
    rows[0] = rows[0].replace("n24_", "n8_")
    with pytest.raises(SfcompError, match="repeated"):
        sfcomp.parse("\n".join(rows), VDD)


def test_command_prints_figures_and_refuses_a_missing_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(records.text(*drawn_ramp()))
    good = subprocess.run([sys.executable, "-m", "sugra.analysis.sfcomp", str(path),
                           "--vref", str(VREF), "--vdd", str(VDD)],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0
    assert "sfcomp_count_errors = 0" in good.stdout
    bad = subprocess.run([sys.executable, "-m", "sugra.analysis.sfcomp",
                          str(tmp_path / "none.txt"), "--vref", "0.9", "--vdd", "1.8"],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0
    assert "no sfcomp table" in bad.stderr


# ------------------------------------------------------------------
# Bench plan and hit load
# ------------------------------------------------------------------

def test_nominal_plan_presets_and_toggles_every_hit():
    cycles = bench.plan(nominal=True)
    assert cycles[0][0] == "preset" and cycles[0][1] < bench.VREF
    power = [vin for kind, vin in cycles if kind == "power"]
    assert len(power) == bench.POWER_CYCLES and len(power) % 2 == 0
    assert all((a > bench.VREF) != (b > bench.VREF)
               for a, b in zip([cycles[0][1]] + power, power))


def test_sample_plan_is_the_short_ramp_of_bank_ramp():
    cycles = bench.plan(nominal=False)
    assert {kind for kind, _ in cycles} == {"ramp"}
    assert np.allclose([vin - bench.VREF for _, vin in cycles], bench.ramp_bench.steps("short"))


def test_one_wire_value_loads_every_hit():
    assert bench.wires(["1.8"]) == pytest.approx([1.8e-15] * 31)
    values = [str(0.1 * k) for k in range(31)]
    assert bench.wires(values)[30] == pytest.approx(3.0e-15)


@pytest.mark.parametrize("values", [["1", "2"], ["1"] * 32, ["-0.1"], ["nan"], ["1.8f"]])
def test_wrong_wire_values_fail(values):
    with pytest.raises(bench.BenchError):
        bench.wires(values)


LIBERTY = """
    cell ("sky130_fd_sc_hd__buf_2") {
        pin ("A") {
            capacitance : 0.0017270000;
            direction : "input";
        }
        pin ("X") {
            capacitance : 0.0000000000;
        }
    }
    cell ("sky130_fd_sc_hd__buf_4") {
        pin ("A") {
            capacitance : 0.0024000000;
        }
    }
"""


def routed(cells):
    return "\n".join(f" {cell} input{bit} (.A(hit[{bit}]),\n    .X(net{bit}));"
                     for bit, cell in enumerate(cells))


def test_pin_load_of_every_hit_from_liberty():
    cells = ["sky130_fd_sc_hd__buf_2"] * 31
    cells[9] = "sky130_fd_sc_hd__buf_4"
    found = bench.pins(routed(cells), LIBERTY)
    assert found[0] == pytest.approx(1.727e-15)
    assert found[9] == pytest.approx(2.4e-15)


def test_hit_without_a_logic_pin_fails():
    verilog = routed(["sky130_fd_sc_hd__buf_2"] * 31).replace("hit[12]", "hit_12")
    with pytest.raises(bench.BenchError, match=r"no cell on hit\[12\]"):
        bench.pins(verilog, LIBERTY)


def test_hit_driven_by_the_logic_fails():
    verilog = routed(["sky130_fd_sc_hd__buf_2"] * 31) + \
        "\n sky130_fd_sc_hd__buf_2 back (.A(net1),\n    .X(hit[3]));"
    with pytest.raises(bench.BenchError, match=r"hit\[3\] is driven"):
        bench.pins(verilog, LIBERTY)


def test_cell_missing_from_liberty_fails():
    with pytest.raises(bench.BenchError, match="no cell sky130_fd_sc_hd__buf_8"):
        bench.pins(routed(["sky130_fd_sc_hd__buf_8"] * 31), LIBERTY)


def test_routed_logic_hangs_one_buffer_pin_on_each_hit():
    for path in (PDK / bench.LIBERTY, bench.ROUTED):
        assert path.is_file(), f"{path} is missing; run make all"
    found = bench.pins(bench.ROUTED.read_text(), (PDK / bench.LIBERTY).read_text())
    assert min(found) > 1e-15 and max(found) < 3e-15


# ------------------------------------------------------------------
# Logic and deck
# ------------------------------------------------------------------

TESTBENCH = """
`timescale 1ns / 1ps
module check;
    reg clk = 0;
    reg [30:0] hit = 0;
    wire [4:0] count_a, count_b, count_c;
    wire out_a, out_b, out_c;
    integer k, wrong = 0;
    sfcomp_logic block (.clk(clk), .hit(hit), .count_a(count_a), .out_a(out_a),
                        .count_b(count_b), .out_b(out_b), .count_c(count_c), .out_c(out_c));
    initial begin
        for (k = 0; k < 200; k = k + 1) begin
            hit = (k < 32) ? ((31'h1 << k) - 1) : $random;
            #5 clk = 1;
            #1 if (count_a !== $countones(hit) || count_b !== count_a || count_c !== count_a
                   || out_a !== ($countones(hit) >= 8) || out_b !== ($countones(hit) >= 16)
                   || out_c !== ($countones(hit) >= 24))
                wrong = wrong + 1;
            #4 clk = 0;
        end
        $display("wrong %0d", wrong);
        $finish;
    end
endmodule
"""


def test_compiled_copies_count_and_compare(tmp_path):
    assert bench.ROUTED.is_file(), f"{bench.ROUTED} is missing; run make logic"
    program = bench.compile_logic(tmp_path, PDK)
    assert program.name == program.name.lower()
    (tmp_path / "check.v").write_text(TESTBENCH)
    sources = [PDK / path for path in bench.MODELS] + [bench.ROUTED, tmp_path / "sfcomp_logic.v"]
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "check",
                    "-o", str(tmp_path / "check.vvp"), *map(str, sources),
                    str(tmp_path / "check.v")], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "check.vvp")], capture_output=True,
                            text=True)
    assert "wrong 0" in result.stdout


def test_wrapper_ports_follow_the_deck_order():
    text = bench.wrapper()
    order = [text.index(name) for name in ("count_a", "out_a", "count_b", "out_b",
                                           "count_c", "out_c")]
    assert order == sorted(order)
    assert "5'd8" in text and "5'd16" in text and "5'd24" in text
    deck = bench.DECK.read_text()
    assert "[d_a4 d_a3 d_a2 d_a1 d_a0 d_aout d_b4" in deck


def test_deck_fills_every_placeholder(tmp_path):
    cycles = bench.plan(nominal=False)
    wire = bench.wires(["1.8"])
    pin = [1.727e-15] * 31
    text = bench.deck(cycles, [".include header.spice"], 1e-10, wire, pin,
                      tmp_path / "sfcomp_logic.vvp")
    assert "RAMP" not in text and "LOGIC" not in text
    assert 'sim_args=["sfcomp_logic.vvp"]' in text
    assert ".param wire30 = 1.8000f" in text and ".param pin0 = 1.7270f" in text
    assert f".csparam cycles = {len(cycles)}" in text
    assert text.splitlines()[1] == ".include header.spice"


def deck_output(cycles, shift_vin=None, shift_capture=None, drop=None, by=0.0):
    lines = ["cycle capture_ns vin energy_fj " + " ".join(f"h{k}" for k in range(31)) + " "
             + " ".join(f"{copy}{bit}" for copy in "abc" for bit in
                        ["0", "1", "2", "3", "4"]) + " oa ob oc"]
    for k, (_, vin) in enumerate(cycles):
        if k == drop:
            continue
        capture = (k + 1) * 10 + 5.025 + (by if k == shift_capture else 0)
        value = vin + (by if k == shift_vin else 0)
        hits = ["1.8" if vin > bench.VREF else "0"] * 31
        logic = ["0"] * 18
        lines.append(" ".join([str(k), f"{capture:.3f}", f"{value:.6f}", "4000", *hits, *logic]))
    return "\n".join(lines) + "\n"


def test_table_takes_the_kind_from_the_plan(tmp_path):
    cycles = bench.plan(nominal=True)
    path = tmp_path / "sfcomp.txt"
    path.write_text(deck_output(cycles))
    rows = bench.table(path, cycles).splitlines()
    assert rows[0].split()[:4] == ["kind", "cycle", "vin", "energy_fj"]
    assert [row.split()[0] for row in rows[1:]] == [kind for kind, _ in cycles]


@pytest.mark.parametrize("fault, fails", [({"shift_vin": 2, "by": 0.00009}, False),
                                          ({"shift_vin": 2, "by": 0.00011}, True),
                                          ({"shift_capture": 3, "by": -0.09}, False),
                                          ({"shift_capture": 3, "by": -0.11}, True)])
def test_table_just_off_the_plan_fails(tmp_path, fault, fails):
    cycles = bench.plan(nominal=True)
    path = tmp_path / "sfcomp.txt"
    path.write_text(deck_output(cycles, **fault))
    if fails:
        with pytest.raises(bench.BenchError, match="the plan has"):
            bench.table(path, cycles)
    else:
        bench.table(path, cycles)


def test_table_missing_a_cycle_fails(tmp_path):
    cycles = bench.plan(nominal=True)
    path = tmp_path / "sfcomp.txt"
    path.write_text(deck_output(cycles, drop=4))
    with pytest.raises(bench.BenchError, match="cycles, the plan has"):
        bench.table(path, cycles)


def test_table_not_written_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="was not written"):
        bench.table(tmp_path / "sfcomp.txt", bench.plan())


@pytest.mark.parametrize("message", [
    "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 32/0.",
    "/work/hb/run/sfcomp_logic.vvp: Unable to open input file.",
    "Error: no such vector as vin_k",
])
def test_simulation_that_loses_the_logic_fails(tmp_path, message):
    fake = tmp_path / "fake_ngspice"
    fake.write_text(f"#!/bin/sh\necho 'Circuit: sfcomp'\necho '{message}' >&2\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.spice(tmp_path, "title\n.end\n", command=str(fake))


def test_simulation_that_exits_non_zero_fails(tmp_path):
    fake = tmp_path / "fake_ngspice"
    fake.write_text("#!/bin/sh\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.spice(tmp_path, "title\n.end\n", command=str(fake))


# ------------------------------------------------------------------
# Logic power
# ------------------------------------------------------------------

REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.02e-04   2.08e-06   8.71e-11   1.04e-04   2.2%
Combinational          2.46e-03   2.17e-03   2.58e-09   4.63e-03  97.0%
----------------------------------------------------------------
Total                  2.59e-03   2.18e-03   2.76e-09   4.77e-03 100.0%
"""


def test_logic_power_is_the_report_total():
    assert bench.power_total(REPORT) == pytest.approx(4770.0)


@pytest.mark.parametrize("text, words", [
    ("", "0 Total lines"),
    (REPORT + REPORT, "2 Total lines"),
    (REPORT.replace("4.77e-03", "4.77x-03"), "not a number"),
])
def test_missing_doubled_or_garbled_power_total_fails(text, words):
    with pytest.raises(bench.BenchError, match=words):
        bench.power_total(text)


def test_wrapper_dumps_the_first_copy_alone():
    text = bench.wrapper(dump=True)
    assert '$dumpfile("logic.vcd")' in text
    assert "$dumpvars(0, copy_a)" in text
    assert "$dump" not in bench.wrapper()


def test_logic_power_needs_the_activity_dump(tmp_path):
    with pytest.raises(bench.BenchError, match="wrote no logic.vcd"):
        bench.logic_power(tmp_path, "tt")
    (tmp_path / "logic.vcd").write_text("")
    with pytest.raises(bench.BenchError, match="wrote no logic.vcd"):
        bench.logic_power(tmp_path, "tt")
