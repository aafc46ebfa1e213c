# ------------------------------------------------------------------
# test_checks.py    ring and dummy checks on planted and real GDS
# ------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cases import planted, planted_arrays
from sugra import ROOT
from sugra.checks import dummies, rings
from sugra.sflash import bank as bank_layout
from sugra.sflash import unit as unit_layout

PLANTED = Path(__file__).parent / "cases" / "rings.toml"
FAULTS = Path(__file__).parent / "faults"


def gds(tmp_path, drawing):
    return drawing.write(tmp_path / f"{drawing.name}.gds")


def failed(result, *words):
    assert not result.passed, result.line
    for word in words:
        assert word in result.message, result.line
    return result


def passed(result, *words):
    assert result.passed, result.line
    for word in words:
        assert word in result.message, result.line
    return result


def ring_check(path, table=PLANTED):
    return rings.check(path, table)


def table(tmp_path, text):
    path = tmp_path / "rings.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def device_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("devices")


@pytest.fixture(scope="module")
def unit_gds(tmp_path_factory, device_folder):
    folder = tmp_path_factory.mktemp("unit")
    path, _ = unit_layout.build(path=folder / "sflash_unit.gds", out=device_folder)
    return path


@pytest.fixture(scope="module")
def bank_gds(tmp_path_factory, device_folder):
    canvas, _, _ = bank_layout.build(out=device_folder)
    return canvas.write(tmp_path_factory.mktemp("bank") / "sflash_bank.gds")


def patched_bank(folder, fault, devices):
    """Bank built from a copy of the sources with one fault patch applied."""
    copy = folder / "copy"
    for tree in ("sugra", "designs"):
        shutil.copytree(ROOT / tree, copy / tree,
                        ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / fault)],
                   cwd=copy, check=True)
    path = folder / "sflash_bank.gds"
    script = ("import sys\n"
              "from sugra.sflash import bank\n"
              "canvas, _, _ = bank.build(out=sys.argv[1])\n"
              "canvas.write(sys.argv[2])\n")
    subprocess.run([sys.executable, "-c", script, str(devices), str(path)], cwd=copy,
                   env={**os.environ, "PYTHONPATH": str(copy)}, check=True)
    return path


# ------------------------------------------------------------------
# Unreadable input
# ------------------------------------------------------------------

@pytest.mark.parametrize("check", [rings.check, dummies.check])
def test_missing_gds_fails(tmp_path, check):
    result = failed(check(tmp_path / "absent.gds"), "no GDS file")
    assert result.cell == "absent"


@pytest.mark.parametrize("check", [rings.check, dummies.check])
def test_garbled_gds_fails(tmp_path, check):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x1c\x00\x02 not a stream " * 8)
    failed(check(path), "cannot be read")


@pytest.mark.parametrize("check", [rings.check, dummies.check])
def test_truncated_gds_fails(tmp_path, check):
    whole = gds(tmp_path, planted.ring_closed()).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    failed(check(path), "cannot be read")


@pytest.mark.parametrize("check", [rings.check, dummies.check])
def test_gds_without_a_top_cell_fails(tmp_path, check):
    failed(check(gds(tmp_path, planted.no_top_cell())), "no top cell")


@pytest.mark.parametrize("check", [rings.check, dummies.check])
def test_gds_with_two_top_cells_fails(tmp_path, check):
    failed(check(gds(tmp_path, planted.two_top_cells())), "2 top cells")


@pytest.mark.parametrize("check", [rings.check, dummies.check])
def test_empty_top_cell_fails(tmp_path, check):
    result = failed(check(gds(tmp_path, planted.empty())), "empty")
    assert result.cell == "empty"


# ------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------

def test_closed_pplus_ring_passes(tmp_path):
    result = passed(ring_check(gds(tmp_path, planted.ring_closed())),
                    "1 ring(s)", "2 gate(s)", "1 p+")
    assert result.line.startswith("PASS rings ring_closed: ")


def test_nplus_ring_in_nwell_passes(tmp_path):
    passed(ring_check(gds(tmp_path, planted.ring_nwell())), "1 ring(s)", "1 gate(s)", "1 n+")


def test_each_kind_of_ring_is_counted(tmp_path):
    passed(ring_check(gds(tmp_path, planted.two_rings())),
           "2 ring(s)", "3 gate(s)", "1 p+, 1 n+")


def test_ring_with_a_segment_missing_fails(tmp_path):
    result = failed(ring_check(gds(tmp_path, planted.ring_open())), "not closed")
    assert result.line.startswith("FAIL rings ring_open: ")


def test_device_outside_the_ring_fails(tmp_path):
    failed(ring_check(gds(tmp_path, planted.ring_device_outside())),
           "1 of 2 gate(s)", "outside every ring", "(6.100, 1.300)")


def test_gate_on_the_hole_edge_passes(tmp_path):
    passed(ring_check(gds(tmp_path, planted.ring_gate_at_edge(0.0))))


def test_gate_one_grid_step_into_the_tap_fails(tmp_path):
    failed(ring_check(gds(tmp_path, planted.ring_gate_at_edge(0.005))), "outside every ring")


def test_implant_flush_with_the_tap_passes(tmp_path):
    passed(ring_check(gds(tmp_path, planted.ring_implant(0.0))), "p+")


def test_implant_one_grid_step_short_fails(tmp_path):
    failed(ring_check(gds(tmp_path, planted.ring_implant(-0.005))),
           "not wholly under one implant")


def test_ring_without_implant_fails(tmp_path):
    failed(ring_check(gds(tmp_path, planted.ring_no_implant())),
           "not wholly under one implant", "not covered")


def test_ring_under_both_implants_fails(tmp_path):
    failed(ring_check(gds(tmp_path, planted.ring_both_implants())),
           "not wholly under one implant", "both nsdm and psdm")


def test_pplus_ring_in_nwell_fails(tmp_path):
    failed(ring_check(gds(tmp_path, planted.ring_pplus_in_nwell())), "p+ ring", "nwell")


def test_nplus_ring_outside_nwell_fails(tmp_path):
    failed(ring_check(gds(tmp_path, planted.ring_nplus_outside_nwell())),
           "n+ ring", "not wholly inside nwell")


def test_cell_without_tap_fails(tmp_path):
    failed(ring_check(gds(tmp_path, planted.matched())), "no tap")


def test_unit_has_rails_but_no_ring(unit_gds):
    result = failed(rings.check(unit_gds), "not closed", "3 open tap shape(s)")
    assert result.cell == "sflash_unit"



# ------------------------------------------------------------------
# Required rings and their nets
# ------------------------------------------------------------------

@pytest.mark.parametrize("first", ["p+", "n+"])
def test_nested_rings_pass_in_either_drawing_order(tmp_path, first):
    passed(ring_check(gds(tmp_path, planted.nested(first))),
           "2 ring(s)", "1 p+, 1 n+", "n+ on vdd, p+ on vss")


@pytest.mark.parametrize("first", ["p+", "n+"])
@pytest.mark.parametrize("cut,found", [("p+", "n+ on vdd"), ("n+", "p+ on vss")])
def test_nested_ring_cut_fails_inside_the_other(tmp_path, first, cut, found):
    net = {"p+": "vss", "n+": "vdd"}[cut]
    failed(ring_check(gds(tmp_path, planted.nested(first, cut))),
           f"no closed {cut} ring on {net}", f"found are {found}")


def test_ring_on_the_wrong_net_fails(tmp_path):
    failed(ring_check(gds(tmp_path, planted.ring_labelled("vdd"))),
           "no closed p+ ring on vss", "found are p+ on vdd")


def test_ring_of_the_wrong_kind_fails(tmp_path):
    path = table(tmp_path, 'ring_nwell = [{ kind = "p+", net = "vdd" }]\n')
    failed(ring_check(gds(tmp_path, planted.ring_nwell()), path),
           "no closed p+ ring on vdd", "found are n+ on vdd")


@pytest.mark.parametrize("nets", [("vss", "vdd"), ("vdd", "vss")])
def test_ring_on_two_ports_fails(tmp_path, nets):
    failed(ring_check(gds(tmp_path, planted.ring_labelled(*nets))),
           "no closed p+ ring on vss", "found are p+ on vdd and vss")


def test_label_at_the_pad_edge_passes(tmp_path):
    passed(ring_check(gds(tmp_path, planted.ring_labelled("vss", shift=planted.PAD / 2))),
           "p+ on vss")


def test_label_one_grid_step_off_the_pad_fails(tmp_path):
    shift = planted.PAD / 2 + 0.005
    failed(ring_check(gds(tmp_path, planted.ring_labelled("vss", shift=shift))),
           "found are p+ on no labelled net")


def test_unlabelled_ring_fails(tmp_path):
    failed(ring_check(gds(tmp_path, planted.ring_labelled())),
           "no closed p+ ring on vss", "p+ on no labelled net")


def test_label_on_metal_apart_from_the_ring_fails(tmp_path):
    failed(ring_check(gds(tmp_path, planted.ring_label_apart())), "p+ on no labelled net")


def test_ring_reaches_its_label_through_via1(tmp_path):
    passed(ring_check(gds(tmp_path, planted.ring_on_met2())), "p+ on vss")


def test_ring_does_not_reach_across_a_channel(tmp_path):
    failed(ring_check(gds(tmp_path, planted.ring_through_channel())), "p+ on no labelled net")


def test_ring_beyond_the_table_fails(tmp_path):
    path = table(tmp_path, 'two_rings = [{ kind = "p+", net = "vss" }]\n')
    failed(ring_check(gds(tmp_path, planted.two_rings()), path),
           "the n+ ring on vdd", "not one the ring table asks for")


# ------------------------------------------------------------------
# Ring table
# ------------------------------------------------------------------

def test_cell_without_an_entry_fails(tmp_path):
    result = failed(rings.check(gds(tmp_path, planted.ring_closed())),
                    "no entry in the ring table rings.toml")
    assert result.cell == "ring_closed"


def test_missing_table_fails(tmp_path):
    failed(ring_check(gds(tmp_path, planted.ring_closed()), tmp_path / "absent.toml"),
           "no ring table at")


def test_garbled_table_fails(tmp_path):
    path = table(tmp_path, "ring_closed = [{ kind = \n")
    failed(ring_check(gds(tmp_path, planted.ring_closed()), path), "cannot be read")


@pytest.mark.parametrize("entry", [
    '[]',
    '"p+ vss"',
    '[{ kind = "p", net = "vss" }]',
    '[{ kind = "p+" }]',
    '[{ kind = "p+", net = "" }]',
    '[{ kind = "p+", net = "vss", width = 0.41 }]',
])
def test_malformed_entry_fails(tmp_path, entry):
    path = table(tmp_path, f"ring_closed = {entry}\n")
    failed(ring_check(gds(tmp_path, planted.ring_closed()), path), "is not a list of rings")


# ------------------------------------------------------------------
# Bank
# ------------------------------------------------------------------

def test_bank_has_both_rings(bank_gds):
    result = passed(rings.check(bank_gds), "2 ring(s)", "p+ on vss, n+ on vdd")
    assert result.cell == "sflash_bank"


@pytest.mark.parametrize("fault,says", [
    ("bank_ring_ptap_cut.patch", "no closed p+ ring on vss"),
    ("bank_ring_ntap_cut.patch", "no closed n+ ring on vdd"),
])
def test_bank_with_a_ring_cut_fails(tmp_path, device_folder, bank_gds, fault, says):
    # bank_gds fills the device folder, so the copy generates no device
    failed(rings.check(patched_bank(tmp_path, fault, device_folder)), says)


# ------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_matched_row_with_both_dummies_passes(tmp_path, kind):
    result = passed(dummies.check(gds(tmp_path, planted.matched(kind=kind))),
                    "1 matched row(s)")
    assert result.line.startswith(f"PASS dummies matched_{kind}: ")


@pytest.mark.parametrize("missing,named,clear", [
    ("left", "on the left", "right"),
    ("right", "on the right", "left"),
    ("both", "on the left and right", None),
])
def test_matched_row_without_an_end_dummy_fails(tmp_path, missing, named, clear):
    result = failed(dummies.check(gds(tmp_path, planted.matched(missing))),
                    "end dummy missing", named)
    if clear:
        assert clear not in result.message


@pytest.mark.parametrize("rotation,missing,named", [
    (1, None, None),
    (1, "left", "on the bottom"),
    (1, "right", "on the top"),
    (3, "left", "on the top"),
])
def test_vertical_row_takes_its_ends_along_y(tmp_path, rotation, missing, named):
    result = dummies.check(gds(tmp_path, planted.matched(missing, rotation=rotation)))
    if named:
        failed(result, "end dummy missing", named)
    else:
        passed(result, "1 matched row(s)")


def test_shortest_matched_row_passes(tmp_path):
    passed(dummies.check(gds(tmp_path, planted.row("pair", *planted.PAIR))), "1 matched row(s)")


def test_two_devices_without_dummies_fail(tmp_path):
    drawing = planted.row("bare_pair", ["ga", "gb"], ["da", "s", "db"])
    failed(dummies.check(gds(tmp_path, drawing)), "2 fingers", "on the left and right")


def test_end_finger_with_its_drain_apart_is_no_dummy(tmp_path):
    failed(dummies.check(gds(tmp_path, planted.pair_open_dummy())),
           "end dummy missing on the right")


def test_multi_finger_device_is_no_matched_row(tmp_path):
    passed(dummies.check(gds(tmp_path, planted.row("single", *planted.SINGLE))),
           "no matched row", "4 transistor(s)")


def test_one_finger_diffusions_are_no_row(tmp_path):
    passed(dummies.check(gds(tmp_path, planted.ring_closed())),
           "no matched row", "2 diffusion(s)")


def test_cell_without_diffusion_fails(tmp_path):
    failed(dummies.check(gds(tmp_path, planted.no_diffusion())), "no diffusion")


def test_gate_without_implant_fails(tmp_path):
    failed(dummies.check(gds(tmp_path, planted.gate_without_implant())),
           "extracts as 0 transistors")


def test_gate_off_the_diffusion_end_fails(tmp_path):
    failed(dummies.check(gds(tmp_path, planted.gate_off_the_end())),
           "extraction reported", "gate shape ignored")


def test_unit_has_no_matched_row(unit_gds):
    result = passed(dummies.check(unit_gds), "no matched row", "26 transistor(s)")
    assert result.cell == "sflash_unit"


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def command(check, *arguments):
    options = ["--table", str(PLANTED)] if check == "rings" else []
    return subprocess.run([sys.executable, "-m", f"sugra.checks.{check}", *options,
                           *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("check,good,bad", [
    ("rings", planted.ring_closed, planted.ring_open),
    ("dummies", planted.matched, lambda: planted.matched("left")),
])
def test_command_exit_codes(tmp_path, check, good, bad):
    good_path = gds(tmp_path, good())
    bad_path = gds(tmp_path, bad())

    run = command(check, good_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.startswith(f"PASS {check} ")

    run = command(check, bad_path)
    assert run.returncode == 1
    assert run.stdout.startswith(f"FAIL {check} ")

    run = command(check, good_path, bad_path, tmp_path / "absent.gds")
    assert run.returncode == 1
    verdicts = [line.split()[0] for line in run.stdout.splitlines()]
    assert verdicts == ["PASS", "FAIL", "FAIL"]

    assert command(check).returncode == 2
    assert command(check, "--no-such-option", good_path).returncode == 2


def test_rings_command_reads_its_table(tmp_path):
    path = gds(tmp_path, planted.ring_closed())
    run = subprocess.run([sys.executable, "-m", "sugra.checks.rings", str(path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "no entry in the ring table" in run.stdout

    run = subprocess.run([sys.executable, "-m", "sugra.checks.rings", "--table",
                          str(tmp_path / "absent.toml"), str(path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "no ring table at" in run.stdout


# ------------------------------------------------------------------
# MIM arrays
# ------------------------------------------------------------------

SIDES = ("left", "right", "bottom", "top")


def test_cap_array_in_a_full_ring_passes(tmp_path):
    result = passed(dummies.check(gds(tmp_path, planted_arrays.cap_ring())),
                    "1 MIM array(s)", "full dummy ring")
    assert result.line.startswith("PASS dummies cap_ring: ")


@pytest.mark.parametrize("side", SIDES)
def test_cap_array_with_a_ring_dummy_missing_fails(tmp_path, side):
    result = failed(dummies.check(gds(tmp_path, planted_arrays.cap_ring_gap(side))),
                    "4 by 4 MIM array", f"a dummy missing on the {side} side at")
    for other in set(SIDES) - {side}:
        assert other not in result.message


def test_cap_array_corner_names_both_sides(tmp_path):
    drawing = planted_arrays.cap_ring("cap_no_corner", missing=[(0, 0)])
    failed(dummies.check(gds(tmp_path, drawing)),
           "a dummy missing on the left and bottom sides at (-0.730, 0.000) um")


@pytest.mark.parametrize("side", SIDES)
def test_active_unit_in_the_ring_fails(tmp_path, side):
    result = failed(dummies.check(gds(tmp_path, planted_arrays.cap_ring_active(side))),
                    f"an active unit on the {side} side of the dummy ring")
    assert "missing" not in result.message


def test_cap_array_of_dummies_only_is_not_judged(tmp_path):
    passed(dummies.check(gds(tmp_path, planted_arrays.cap_dummies_only())),
           "no MIM array among 9 MIM capacitor(s)")


def test_lone_capacitor_is_not_judged(tmp_path):
    passed(dummies.check(gds(tmp_path, planted_arrays.cap_lone())),
           "no MIM array among 1 MIM capacitor(s)")


def test_capacitor_within_the_array_gap_joins_the_array(tmp_path):
    drawing = planted_arrays.cap_ring_stray(dummies.ARRAY_GAP)
    failed(dummies.check(gds(tmp_path, drawing)), "5 by 4 MIM array",
           "an active unit on the right side", "a dummy missing on the right side")


def test_capacitor_past_the_array_gap_stands_apart(tmp_path):
    drawing = planted_arrays.cap_ring_stray(dummies.ARRAY_GAP + 0.005)
    passed(dummies.check(gds(tmp_path, drawing)), "1 MIM array(s)")


@pytest.mark.parametrize("direction", [-1, 1])
def test_unit_within_the_column_tolerance_passes(tmp_path, direction):
    drawing = planted_arrays.cap_ring(shift=((0, 1), direction * dummies.TOLERANCE))
    passed(dummies.check(gds(tmp_path, drawing)), "1 MIM array(s)")


@pytest.mark.parametrize("direction", [-1, 1])
def test_unit_past_the_column_tolerance_fails(tmp_path, direction):
    shift = direction * (dummies.TOLERANCE + 0.005)
    drawing = planted_arrays.cap_ring(shift=((0, 1), shift))
    failed(dummies.check(gds(tmp_path, drawing)), "5 by 4 MIM array",
           "a dummy missing on the left")


def test_capm_without_met3_fails(tmp_path):
    failed(dummies.check(gds(tmp_path, planted_arrays.cap_without_plate())),
           "the MIM capacitor at (0.000, 0.000) um has no met3 under its capm")


# ------------------------------------------------------------------
# Resistor rows
# ------------------------------------------------------------------

def test_resistor_row_with_both_dummies_passes(tmp_path):
    result = passed(dummies.check(gds(tmp_path, planted_arrays.res_row())),
                    "1 resistor row(s)", "a dummy at both ends")
    assert result.line.startswith("PASS dummies res_row: ")


@pytest.mark.parametrize("missing,named,clear", [
    ("left", "on the left", "right"),
    ("right", "on the right", "left"),
    ("both", "on the left and right", None),
])
def test_resistor_row_without_an_end_dummy_fails(tmp_path, missing, named, clear):
    drawing = planted_arrays.res_row(f"res_no_{missing}", missing=missing)
    result = failed(dummies.check(gds(tmp_path, drawing)), "resistor row",
                    "end dummy missing", named)
    if clear:
        assert clear not in result.message


@pytest.mark.parametrize("missing,named", [
    (None, None),
    ("left", "on the bottom"),
    ("right", "on the top"),
])
def test_vertical_resistor_row_takes_its_ends_along_y(tmp_path, missing, named):
    drawing = planted_arrays.res_row(missing=missing, rotation=1)
    result = dummies.check(gds(tmp_path, drawing))
    if named:
        failed(result, "end dummy missing", named)
    else:
        passed(result, "1 resistor row(s)")


def test_end_dummy_at_the_row_gap_passes(tmp_path):
    drawing = planted_arrays.res_row(gap=dummies.ROW_GAP)
    passed(dummies.check(gds(tmp_path, drawing)), "1 resistor row(s)")


def test_end_dummy_past_the_row_gap_fails(tmp_path):
    drawing = planted_arrays.res_row(gap=dummies.ROW_GAP + 0.005)
    failed(dummies.check(gds(tmp_path, drawing)), "end dummy missing on the right")


@pytest.mark.parametrize("change", [-0.005, 0.005])
def test_end_dummy_of_another_length_is_no_dummy_of_the_row(tmp_path, change):
    drawing = planted_arrays.res_row(length=planted_arrays.BODY_L + change)
    failed(dummies.check(gds(tmp_path, drawing)), "end dummy missing on the right")


def test_one_active_resistor_is_no_row(tmp_path):
    drawing = planted_arrays.res_row("res_single", units=1, missing="both")
    passed(dummies.check(gds(tmp_path, drawing)), "no resistor row among 1 resistor(s)")


def test_resistor_body_without_heads_fails(tmp_path):
    failed(dummies.check(gds(tmp_path, planted_arrays.res_without_heads())),
           "touches 0 poly head(s), two are expected")


def test_dummies_command_reads_arrays(tmp_path):
    good = gds(tmp_path, planted_arrays.cap_ring())
    bad = gds(tmp_path, planted_arrays.res_row("res_no_left", missing="left"))
    run = command("dummies", good, bad)
    assert run.returncode == 1
    assert [line.split()[:3] for line in run.stdout.splitlines()] == [
        ["PASS", "dummies", "cap_ring:"], ["FAIL", "dummies", "res_no_left:"]]
