# ------------------------------------------------------------------
# test_logic.py    Icarus testbench of the ones count and compare
# ------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "sflash_logic_tb.sv"
RTL = [ROOT / "rtl" / "sflash_csa.v", ROOT / "rtl" / "sflash_logic.v"]
BUILD = ROOT / "build" / "sflash_logic"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
CELLS = [KIT / "primitives.v", KIT / "sky130_fd_sc_hd.v"]


class BenchError(Exception):
    pass


# ------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------

def simulate(sources, folder, gates=False):
    missing = [str(path) for path in [BENCH, *sources] if not Path(path).is_file()]
    if missing:
        raise BenchError(f"missing: {', '.join(missing)}")

    # zero-delay cell models, so that only the function is judged
    defines = ["-DFUNCTIONAL", "-DUNIT_DELAY="] if gates else []
    program = Path(folder) / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(program), str(BENCH),
                               *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=120)
    return run.stdout


def verdict(output):
    lines = [line.strip() for line in output.splitlines() if line.strip().startswith("BENCH")]
    return lines[-1] if lines and all(line == "BENCH PASS" for line in lines) else "BENCH FAIL"


def patched(tmp_path, old, new):
    source = RTL[1].read_text()
    assert old in source
    copy = tmp_path / "sflash_logic.v"
    copy.write_text(source.replace(old, new))
    return [RTL[0], copy]


# ------------------------------------------------------------------
# RTL and netlists
# ------------------------------------------------------------------

def test_rtl_passes(tmp_path):
    assert verdict(simulate(RTL, tmp_path)) == "BENCH PASS"


def test_synthesised_netlist_passes(tmp_path):
    output = simulate([BUILD / "synth.v", *CELLS], tmp_path, gates=True)
    assert verdict(output) == "BENCH PASS"


def test_routed_netlist_passes(tmp_path):
    output = simulate([BUILD / "final.v", *CELLS], tmp_path, gates=True)
    assert verdict(output) == "BENCH PASS"


# ------------------------------------------------------------------
# Wrong designs and inputs
# ------------------------------------------------------------------

def test_compare_one_past_the_threshold_fails(tmp_path):
    # n_H + 31 - nth sets bit 5 only for n_H > nth, so every equal case reads 0
    sources = patched(tmp_path, "6'd32 - {1'b0, nth}", "6'd31 - {1'b0, nth}")
    output = simulate(sources, tmp_path)
    assert verdict(output) == "BENCH FAIL"
    assert "mismatch" in output


def test_compare_one_short_of_the_threshold_fails(tmp_path):
    sources = patched(tmp_path, "6'd32 - {1'b0, nth}", "6'd33 - {1'b0, nth}")
    assert verdict(simulate(sources, tmp_path)) == "BENCH FAIL"


def test_count_missing_its_top_bit_fails(tmp_path):
    sources = patched(tmp_path, "count <= ones;", "count <= {1'b0, ones[3:0]};")
    assert verdict(simulate(sources, tmp_path)) == "BENCH FAIL"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        simulate([tmp_path / "final.v", *CELLS], tmp_path, gates=True)


def test_garbled_netlist_fails(tmp_path):
    netlist = BUILD / "final.v"
    assert netlist.is_file(), f"{netlist} is not built"
    garbled = tmp_path / "final.v"
    text = netlist.read_text()
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(BenchError, match="iverilog failed"):
        simulate([garbled, *CELLS], tmp_path, gates=True)


def test_output_without_verdict_fails():
    assert verdict("5024 checks, 0 failed\n") == "BENCH FAIL"
    assert verdict("BENCH PASS\nBENCH FAIL\n") == "BENCH FAIL"
    assert verdict("BENCH FAIL\nBENCH PASS\n") == "BENCH FAIL"
