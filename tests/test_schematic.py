# ------------------------------------------------------------------
# test_schematic.py    LVS netlists of the Sugra schematics
# ------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "sflash_unit.sch"
RCFILE = ROOT / "xschem" / "xschemrc"
SIZES = ROOT / "designs" / "sflash" / "sizes.toml"
INSTANCES = ROOT / "designs" / "primitives" / "instances.toml"

PORTS = ["clk", "vin", "vref", "hit", "vdd", "vss"]

PAIR = {
    "ports": ["da", "db", "ga", "gb", "s", "vss"],
    "devices": {"XMA": ["da", "ga", "s", "vss"], "XMB": ["db", "gb", "s", "vss"]},
}

PRIMITIVES = {
    "pair_interdigitated": PAIR,
    "pair_common_centroid": PAIR,
    "mirror": {
        "ports": ["ref", "out", "vss"],
        "devices": {"XMR": ["ref", "ref", "vss", "vss"],
                    "XMO": ["out", "ref", "vss", "vss"]},
    },
    "guard_ring_ptap": {
        "ports": ["d", "g", "s", "vss"],
        "devices": {"XM": ["d", "g", "s", "vss"]},
    },
    "guard_ring_ntap": {
        "ports": ["d", "g", "s", "vdd"],
        "devices": {"XM": ["d", "g", "s", "vdd"]},
    },
}

SECTIONS = {
    "XM0":  "tail",
    "XM1":  "input_pair",
    "XM2":  "input_pair",
    "XM3":  "latch_n",
    "XM4":  "latch_n",
    "XM5":  "latch_p",
    "XM6":  "latch_p",
    "XM7":  "reset_p",
    "XM8":  "reset_p",
    "XM9":  "reset_p",
    "XM10": "reset_p",
    "XM11": "buffer_n",
    "XM12": "buffer_p",
    "XM13": "buffer_n",
    "XM14": "buffer_p",
    "XM15": "sr_n",
    "XM16": "sr_n",
    "XM17": "sr_p",
    "XM18": "sr_p",
    "XM19": "sr_n",
    "XM20": "sr_n",
    "XM21": "sr_p",
    "XM22": "sr_p",
    "XM23": "out_n",
    "XM24": "out_p",
}


def netlist(schematic, output, home):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")

    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    output.mkdir(parents=True, exist_ok=True)
    command = [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", str(RCFILE),
        "-o", str(output),
        "--tcl", "set undo_type memory; set top_is_subckt 1; set lvs_netlist 1",
        str(schematic),
    ]
    result = subprocess.run(command, env={**os.environ, "HOME": str(home)},
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr

    spice = output / (schematic.stem + ".spice")
    assert spice.is_file(), result.stderr
    return spice.read_text()


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def test_unit_netlist(tmp_path):
    lines = logical_lines(netlist(SCHEMATIC, tmp_path / "netlist", tmp_path / "home"))
    sizes = tomllib.loads(SIZES.read_text())

    # ports
    subckt = [line.split() for line in lines if line.lower().startswith(".subckt")]
    assert len(subckt) == 1
    assert subckt[0][1] == "sflash_unit"
    assert subckt[0][2:] == PORTS

    # devices
    devices = [line.split() for line in lines if line[:1].upper() == "X"]
    assert len(devices) == 25
    assert sorted(device[0] for device in devices) == sorted(SECTIONS)

    # sizes
    for device in devices:
        name, model = device[0], device[5]
        parameters = dict(word.split("=", 1) for word in device[6:])
        section = sizes[SECTIONS[name]]
        assert model == "sky130_fd_pr__" + section["kind"], name
        assert set(parameters) <= {"L", "W", "nf", "m"}, name
        assert int(parameters["nf"]) == section["nf"], name
        assert math.isclose(float(parameters["L"]), section["l"], rel_tol=1e-9), name
        assert math.isclose(float(parameters["W"]), section["w"] * section["nf"],
                            rel_tol=1e-9), name


def fingers(name, instance):
    if name.startswith("pair_"):
        return {"XMA": 2 * instance["pattern"].count("A"),
                "XMB": 2 * instance["pattern"].count("B")}
    if name == "mirror":
        return {"XMR": 2, "XMO": 2 * instance["ratio"]}
    return {"XM": 1}


@pytest.mark.parametrize("name", sorted(PRIMITIVES))
def test_primitive_netlist(name, tmp_path):
    schematic = ROOT / "xschem" / (name + ".sch")
    lines = logical_lines(netlist(schematic, tmp_path / "netlist", tmp_path / "home"))
    instance = tomllib.loads(INSTANCES.read_text())[name]
    expected = PRIMITIVES[name]

    # ports
    subckt = [line.split() for line in lines if line.lower().startswith(".subckt")]
    assert len(subckt) == 1
    assert subckt[0][1] == name
    assert subckt[0][2:] == expected["ports"]

    # devices
    devices = [line.split() for line in lines if line[:1].upper() == "X"]
    assert len(devices) == len(expected["devices"])
    assert sorted(device[0] for device in devices) == sorted(expected["devices"])

    # sizes
    counts = fingers(name, instance)
    for device in devices:
        device_name, model = device[0], device[5]
        parameters = dict(word.split("=", 1) for word in device[6:])
        assert device[1:5] == expected["devices"][device_name], device_name
        assert model == "sky130_fd_pr__" + instance["kind"], device_name
        assert set(parameters) <= {"L", "W", "nf", "m"}, device_name
        assert int(parameters["nf"]) == counts[device_name], device_name
        assert math.isclose(float(parameters["L"]), instance["l"],
                            rel_tol=1e-9), device_name
        assert math.isclose(float(parameters["W"]), instance["w"] * counts[device_name],
                            rel_tol=1e-9), device_name


def test_strongarm_netlist(tmp_path):
    schematic = ROOT / "xschem" / "strongarm.sch"
    lines = logical_lines(netlist(schematic, tmp_path / "netlist", tmp_path / "home"))

    # top cell
    subckt = [line.split() for line in lines if line.lower().startswith(".subckt")]
    assert [words[1] for words in subckt] == ["strongarm", "sflash_unit"]
    assert subckt[0][2:] == PORTS

    # unit instance
    top = lines[lines.index(" ".join(subckt[0])):]
    top = top[:next(index for index, line in enumerate(top)
                    if line.lower().startswith(".ends"))]
    instances = [line.split() for line in top if line[:1].upper() == "X"]
    assert len(instances) == 1
    assert instances[0][-1] == "sflash_unit"
    assert instances[0][1:-1] == PORTS
