# ------------------------------------------------------------------
# test_faults.py    planted fault patches apply and stay in bounds
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from sugra import ROOT
from sugra.primitives.strongarm import EDGE, Unit, load_sizes

FAULTS = ROOT / "tests" / "faults"
PATCHES = sorted(FAULTS.glob("*.patch"))

MET4 = (71, 20)
MET5 = (72, 20)
MET4_WIDE_SPACE = 0.4   # met4.5a, beside metal wider than 3 um
MET5_SPACE      = 1.6   # m5.2


def dry_run(patch, folder=ROOT):
    return subprocess.run(["patch", "-p1", "--dry-run", "--quiet", "-i", str(patch)],
                          cwd=folder, capture_output=True, text=True)


def patched_copy(folder, fault, trees):
    copy = folder / "copy"
    for tree in trees:
        shutil.copytree(ROOT / tree, copy / tree, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / fault)],
                   cwd=copy, check=True)
    return copy


def schematic_widths(path):
    text = path.read_text()
    return {name: float(w) for name, w in re.findall(r"name=(M\d+)\nW=([\d.]+)\n", text)}


def extent(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    if index is None:
        return None
    region = db.Region(layout.top_cell().begin_shapes_rec(index))
    if region.is_empty():
        return None
    box = region.bbox()
    return box.left / 1000, box.right / 1000


@pytest.fixture(scope="module")
def device_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("devices")


# ------------------------------------------------------------------
# Every patch
# ------------------------------------------------------------------

def test_there_are_patches():
    names = {patch.stem for patch in PATCHES}
    assert {"wide_input_pair", "latch_stub", "half_tail"} <= names


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.stem)
def test_first_line_names_a_deliberate_bug(patch):
    first = patch.read_text().splitlines()[0]
    assert "deliberate test bug" in first.lower()


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.stem)
def test_patch_applies_to_the_tree(patch):
    run = dry_run(patch)
    assert run.returncode == 0, run.stdout + run.stderr


# A hunk that lands with an offset or fuzz may land on other lines once
# the file moves again, so every patch must apply exactly.
@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.stem)
def test_patch_applies_without_offset_or_fuzz(patch):
    run = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(patch)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert not re.search(r"offset|fuzz", run.stdout + run.stderr, re.IGNORECASE)


def test_patch_with_an_offset_is_found(tmp_path):
    text = (FAULTS / "ring_gap.patch").read_text()
    moved = tmp_path / "moved.patch"
    moved.write_text(re.sub(r"^@@ -(\d+),", lambda match: f"@@ -{int(match.group(1)) + 3},",
                            text, count=1, flags=re.MULTILINE))
    run = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(moved)],
                         cwd=ROOT, capture_output=True, text=True)
    assert re.search(r"offset", run.stdout, re.IGNORECASE)


def test_garbled_patch_does_not_apply(tmp_path):
    text = (FAULTS / "latch_stub.patch").read_text()
    garbled = tmp_path / "garbled.patch"
    garbled.write_text(text.replace("self.pins[\"vss\"]", "self.pins[\"vdd\"]", 1))
    assert dry_run(garbled).returncode != 0


def test_missing_patch_does_not_apply(tmp_path):
    assert dry_run(tmp_path / "absent.patch").returncode != 0


# ------------------------------------------------------------------
# wide_input_pair
# ------------------------------------------------------------------

def test_wide_pair_is_four_times_wider_in_sizes_and_schematic(tmp_path):
    copy = patched_copy(tmp_path, "wide_input_pair.patch", ("designs", "xschem"))
    before = load_sizes()["input_pair"]["w"]
    with open(copy / "designs" / "sflash" / "sizes.toml", "rb") as handle:
        after = tomllib.load(handle)["input_pair"]["w"]
    assert after == pytest.approx(4 * before)

    widths = schematic_widths(copy / "xschem" / "sflash_unit.sch")
    original = schematic_widths(ROOT / "xschem" / "sflash_unit.sch")
    for name in ("M1", "M2"):
        assert widths[name] == pytest.approx(after)
        assert original[name] == pytest.approx(before)
    others = {name: w for name, w in widths.items() if name not in ("M1", "M2")}
    assert others == {name: original[name] for name in others}


def test_wide_pair_is_drawn(tmp_path, device_folder):
    copy = patched_copy(tmp_path, "wide_input_pair.patch", ("designs", "xschem"))
    sizes = load_sizes(copy / "designs" / "sflash" / "sizes.toml")
    unit = Unit(sizes, out=device_folder)
    unit.draw()
    for name in ("M1", "M2"):
        x1, y1, x2, y2 = unit.placed[name].diff
        assert y2 - y1 == pytest.approx(sizes["input_pair"]["w"], abs=0.006)


# ------------------------------------------------------------------
# half_tail
# ------------------------------------------------------------------

def schematic_fingers(path):
    text = path.read_text()
    return {name: (float(w), int(nf)) for name, w, nf in
            re.findall(r"name=(M\d+)\nW=([\d.]+)\nL=[\d.]+\nnf=(\d+)\n", text)}


def test_half_tail_drops_one_finger_in_sizes_and_schematic(tmp_path):
    copy = patched_copy(tmp_path, "half_tail.patch", ("designs", "xschem"))
    before = load_sizes()["tail"]
    after = load_sizes(copy / "designs" / "sflash" / "sizes.toml")["tail"]
    assert (before["nf"], after["nf"]) == (2, 1)
    assert after["w"] == before["w"]

    fingers = schematic_fingers(copy / "xschem" / "sflash_unit.sch")
    original = schematic_fingers(ROOT / "xschem" / "sflash_unit.sch")
    assert original["M0"] == (pytest.approx(2 * before["w"]), 2)
    assert fingers["M0"] == (pytest.approx(after["w"]), 1)
    others = {name: value for name, value in fingers.items() if name != "M0"}
    assert others == {name: original[name] for name in others}


def fault_entries():
    with open(ROOT / "signoff" / "sflash.toml", "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["fault"]}


def test_half_tail_is_caught_in_ci_on_the_unit_and_at_release_on_the_bank():
    entries = fault_entries()
    unit, bank = entries["half_tail"], entries["half_tail_bank"]
    assert unit["patch"] == bank["patch"] == "tests/faults/half_tail.patch"
    assert unit["fails"] == "spec:unit_decision"
    assert not unit.get("release", False)
    assert bank["fails"] == "spec:hit_margin"
    assert bank["release"] is True
    assert "sflash_bank" not in unit["build"]
    for target in ("build/gds/sflash_unit.gds", "build/netlist/sflash_unit.spice"):
        assert target in unit["build"].split()
    for target in ("build/gds/sflash_bank.gds", "build/netlist/sflash_bank.spice"):
        assert target in bank["build"].split()


def test_half_tail_is_drawn(tmp_path, device_folder):
    copy = patched_copy(tmp_path, "half_tail.patch", ("designs", "xschem"))
    unit = Unit(load_sizes(copy / "designs" / "sflash" / "sizes.toml"), out=device_folder)
    unit.draw()
    assert "M0a" in unit.placed
    assert "M0b" not in unit.placed
    x1, y1, x2, y2 = unit.placed["M0a"].diff
    assert y2 - y1 == pytest.approx(0.5, abs=0.006)


# ------------------------------------------------------------------
# latch_stub
# ------------------------------------------------------------------
# The bank places units at a pitch of 2 EDGE, so each plate must keep
# half its layer's spacing from the unit's edge.

@pytest.fixture(scope="module")
def stub_gds(tmp_path_factory, device_folder):
    folder = tmp_path_factory.mktemp("stub")
    copy = patched_copy(folder, "latch_stub.patch", ("sugra", "designs"))
    path = folder / "sflash_unit.gds"
    script = ("import sys\n"
              "from sugra.sflash import unit\n"
              "unit.build(path=sys.argv[2], out=sys.argv[1])\n")
    subprocess.run([sys.executable, "-c", script, str(device_folder), str(path)], cwd=copy,
                   env={**os.environ, "PYTHONPATH": str(copy)}, check=True)
    return path


@pytest.fixture(scope="module")
def clean_gds(tmp_path_factory, device_folder):
    from sugra.sflash import unit
    path, _ = unit.build(path=tmp_path_factory.mktemp("clean") / "sflash_unit.gds",
                         out=device_folder)
    return path


def test_clean_unit_has_no_met4_or_met5(clean_gds):
    assert extent(clean_gds, MET4) is None
    assert extent(clean_gds, MET5) is None


@pytest.mark.parametrize("layer,space", [(MET4, MET4_WIDE_SPACE), (MET5, MET5_SPACE)],
                         ids=["met4", "met5"])
def test_stub_stays_within_the_pitch(stub_gds, layer, space):
    left, right = extent(stub_gds, layer)
    assert -EDGE + space / 2 <= left
    assert right <= EDGE - space / 2


# ------------------------------------------------------------------
# cap_ring_gap and no_res_dummy
# ------------------------------------------------------------------

@pytest.mark.parametrize("patch, cell, says", [
    ("cap_ring_gap.patch", "cap_array", "dummy missing on the left side"),
    ("no_res_dummy.patch", "res_array", "end dummy missing on the right"),
])
def test_array_fault_is_drawn_and_found(tmp_path, device_folder, patch, cell, says):
    from sugra.checks import dummies
    copy = patched_copy(tmp_path, patch, ("sugra", "designs"))
    path = tmp_path / f"{cell}.gds"
    script = ("import sys\n"
              "from sugra.primitives import instances\n"
              "instances.build(sys.argv[3], out=sys.argv[1]).write(sys.argv[2])\n")
    subprocess.run([sys.executable, "-c", script, str(device_folder), str(path), cell],
                   cwd=copy, env={**os.environ, "PYTHONPATH": str(copy)}, check=True)
    result = dummies.check(path)
    assert not result.passed and says in result.message, result.line
