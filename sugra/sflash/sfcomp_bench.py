# ------------------------------------------------------------------
# sfcomp_bench.py    bank and routed logic in co-simulation
# ------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from sugra import ROOT
from sugra.analysis import hitload, ramp, sfcomp
from sugra.sflash import ramp_bench, timing_bench

DECK    = ROOT / "benches" / "sfcomp.sp"
ROUTED  = ROOT / "build" / "sflash_logic" / "final.v"
KIT     = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
MODELS  = [KIT / "verilog" / "primitives.v", KIT / "verilog" / "sky130_fd_sc_hd.v"]

UNITS      = 31
VREF       = ramp_bench.VREF
PERIOD     = ramp_bench.PERIOD
THRESHOLDS = {"a": 8, "b": 16, "c": 24}

# bank_ramp's steps, for the same reasons: the power moves by 1% from
# 50 ps to 100 ps, the trip points by under 0.2 mV
TSTEP         = 100e-12
TSTEP_NOMINAL = 50e-12

POWER_CYCLES = 4
POWER_SWING  = 0.05
CAPTURE      = 5.025e-9  # middle of the first capture edge less one period, s

ERROR = re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE)
TOTAL = re.compile(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s", re.MULTILINE)
POWER = ROOT / "benches" / "sfcomp_power.tcl"
VCD   = "logic.vcd"

# A co-simulation that cannot start leaves d_cosim with no ports and
# says so only in these lines, after which the run goes on without
# the logic.
COSIM = re.compile(r"unable to open input file|mismatched xspice/co-simulator|shim failed",
                   re.IGNORECASE)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------
# Input plan
# ------------------------------------------------------------------

def plan(nominal=True):
    """(kind, vin) of every cycle.

    A run without mismatch presets every latch to 0 and then toggles
    every hit. A Monte Carlo sample takes the short rising ramp of
    bank_ramp.
    """
    if nominal:
        cycles = [("preset", VREF - POWER_SWING)]
        cycles += [("power", VREF + POWER_SWING * (-1 if k % 2 else 1))
                   for k in range(POWER_CYCLES)]
        return cycles
    return [("ramp", VREF + value) for value in ramp_bench.steps("short")]


# ------------------------------------------------------------------
# Hit load
# ------------------------------------------------------------------

def wires(values_ff):
    """Wire capacitance in F of every hit, from one value or one a hit."""
    try:
        values = [float(value) for value in values_ff]
    except ValueError:
        raise BenchError(f"wire loads {' '.join(map(str, values_ff))} are not all "
                         f"numbers") from None
    if len(values) == 1:
        values *= UNITS
    if len(values) != UNITS:
        raise BenchError(f"{len(values)} wire loads, give one or {UNITS}")
    if not all(np.isfinite(values)) or min(values) < 0:
        raise BenchError("a wire load is negative or not a number")
    return [value * 1e-15 for value in values]


def joined_wires(pdk):
    """Wire of every hit in the joined layout beyond the bank's own, fF."""
    for path in (timing_bench.JOINED, timing_bench.BANK, ROUTED):
        if not path.is_file():
            raise BenchError(f"{path.relative_to(ROOT)} is missing; run make all")
    try:
        found = hitload.loads(timing_bench.JOINED.read_text(), timing_bench.BANK.read_text(),
                              ROUTED.read_text(), (pdk / LIBERTY).read_text())
    except hitload.HitLoadError as error:
        raise BenchError(str(error)) from None
    return [found[bit][0] * hitload.FEMTO for bit in range(UNITS)]


def logic_power(folder, corner):
    """The logic's power from OpenSTA with the run's own activity, uW."""
    try:
        liberty, rules = timing_bench.kit_files(corner)
    except timing_bench.BenchError as error:
        raise BenchError(str(error)) from None
    vcd = folder / VCD
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise BenchError(f"the co-simulation wrote no {VCD}")
    env = dict(os.environ, TIMING_LIBERTY=str(liberty), TIMING_RULES=str(rules),
               TIMING_VCD=str(vcd), TIMING_SCOPE=f"sfcomp_logic/copy_{next(iter(THRESHOLDS))}")
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                             str(POWER)], cwd=ROOT, env=env, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (folder / "logic_power.log").write_text(output)
    if result.returncode != 0 or ERROR.search(output):
        raise BenchError(f"openroad failed, see {folder / 'logic_power.log'}")
    return power_total(output)


def power_total(report):
    """Total of an OpenSTA power report, uW."""
    totals = TOTAL.findall(report)
    if len(totals) != 1:
        raise BenchError(f"{len(totals)} Total lines in the power report, one expected")
    try:
        return float(totals[0]) * 1e6
    except ValueError:
        raise BenchError(f"power total {totals[0]} is not a number") from None


def pins(verilog, liberty):
    """Input pin capacitance in F that the routed logic puts on each hit."""
    try:
        found = hitload.logic_pins(verilog, liberty)
    except hitload.HitLoadError as error:
        raise BenchError(str(error)) from None
    return [found[bit] for bit in range(UNITS)]


# ------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------
# The kit's timing models carry only zero delays, and -gspecify stops
# on lpflow_bleeder_1, whose specify block names a VPWR that it does
# not have without power pins. The functional models with UNIT_DELAY
# empty give the same zero-delay logic that the logic's own Icarus
# testbenches run.
#
# Icarus runs once in an ngspice process, and a second d_cosim
# instance stopped the run ("This VVP simulation has already run and
# can not be reused"). The three n_th therefore share one program,
# three copies of the routed netlist on the same hits. The bridges
# draw nothing, so the bank sees one pin load on each hit.

def wrapper(dump=False):
    """Three copies of the logic; with dump, the first writes its activity to VCD."""
    ports = ",\n".join([f"    output wire [4:0]  count_{name},\n    output wire        out_{name}"
                        for name in THRESHOLDS])
    copies = "\n".join(f"    sflash_logic copy_{name} (.clk(clk), .hit(hit), .nth(5'd{nth}), "
                       f".count(count_{name}), .out(out_{name}));"
                       for name, nth in THRESHOLDS.items())
    first = next(iter(THRESHOLDS))
    activity = (f"    initial begin\n        $dumpfile(\"{VCD}\");\n"
                f"        $dumpvars(0, copy_{first});\n    end\n") if dump else ""
    return ("`timescale 1ns / 1ps\n\n"
            "module sfcomp_logic (\n"
            "    input  wire        clk,\n"
            "    input  wire [30:0] hit,\n"
            f"{ports}\n);\n{copies}\n{activity}endmodule\n")


def compile_logic(folder, pdk, dump=False):
    """The routed logic under the kit's models, as a vvp program in folder."""
    sources = [pdk / path for path in MODELS] + [ROUTED]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}; run make logic for the routed netlist")
    top = folder / "sfcomp_logic.v"
    top.write_text(wrapper(dump))

    # The co-simulation steps in the design's finest precision, 1 ps
    # from the kit's models. final.v has no timescale of its own.
    program = folder / "sfcomp_logic.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=",
                             "-s", "sfcomp_logic", "-o", str(program),
                             *map(str, sources), str(top)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed, see {folder / 'iverilog.log'}")
    return program


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

def deck(cycles, includes, tstep, wire, pin, program):
    text = DECK.read_text().splitlines()
    parameters = [f".csparam cycles = {len(cycles)}",
                  f".csparam tstep = {tstep:.4e}",
                  f".csparam tstop = {(len(cycles) + 1) * PERIOD + 0.5e-9:.4e}"]
    parameters += [f".param wire{bit} = {load * 1e15:.4f}f" for bit, load in enumerate(wire)]
    parameters += [f".param pin{bit} = {load * 1e15:.4f}f" for bit, load in enumerate(pin)]
    # ngspice lowers the case of the model line, so the program is
    # named from the run's folder, where ngspice starts
    body = "\n".join(text[1:]).replace("RAMP", ramp_bench.pwl(cycles))
    body = body.replace("LOGIC", program.name)
    return "\n".join([text[0], *includes, *parameters, body]) + "\n"


def table(path, cycles):
    """The deck's lines as the analysis table, each checked against the plan."""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    width = 4 + UNITS + 6 * len(THRESHOLDS)
    if not lines or lines[0][:3] != ["cycle", "capture_ns", "vin"] or len(lines[0]) != width:
        raise BenchError(f"{path.name} has no header")
    if len(lines) - 1 != len(cycles):
        raise BenchError(f"{path.name} has {len(lines) - 1} cycles, the plan has {len(cycles)}")

    header = ["kind", "cycle", "vin", "energy_fj"] + [f"hit{k}" for k in range(UNITS)]
    header += [f"n{nth}_{name}" for nth in THRESHOLDS.values()
               for name in [f"count{bit}" for bit in range(5)] + ["out"]]
    rows = [" ".join(header)]
    for k, fields in enumerate(lines[1:]):
        if len(fields) != width:
            raise BenchError(f"{path.name}: cycle {k} has {len(fields)} columns, not {width}")
        try:
            cycle, capture, vin = int(float(fields[0])), float(fields[1]), float(fields[2])
        except ValueError:
            raise BenchError(f"{path.name}: line {k + 2} does not start with a cycle, "
                             f"a capture time and a vin") from None
        kind, planned = cycles[k]
        expected = ((k + 1) * PERIOD + CAPTURE) * 1e9
        if cycle != k or abs(vin - planned) > 1e-4 or abs(capture - expected) > 0.1:
            raise BenchError(f"{path.name}: cycle {k} reads cycle {cycle} at vin {vin:.6f} V "
                             f"captured at {capture:.3f} ns, the plan has {planned:.6f} V "
                             f"captured at {expected:.3f} ns")
        rows.append(" ".join([kind, str(k), fields[2], fields[3], *fields[4:]]))
    return "\n".join(rows) + "\n"


def spice(folder, text, command="ngspice"):
    path = folder / "sfcomp.sp"
    path.write_text(text)
    start = time.monotonic()
    result = subprocess.run([command, "-b", path.name], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    (folder / "sfcomp.log").write_text(output)
    if result.returncode != 0 or ERROR.search(output) or COSIM.search(output):
        raise BenchError(f"ngspice failed, see {folder / 'sfcomp.log'}")
    return seconds


def run(folder, includes, vdd, pdk, wire_ff, nominal=True, tstep=None, corner="tt"):
    cycles = plan(nominal)
    tstep = tstep or (TSTEP_NOMINAL if nominal else TSTEP)
    wire = wires(wire_ff)
    pin = pins(ROUTED.read_text(), (pdk / LIBERTY).read_text())

    start = time.monotonic()
    program = compile_logic(folder, pdk, dump=nominal)
    compiled = time.monotonic() - start
    simulated = spice(folder, deck(cycles, includes, tstep, wire, pin, program))

    (folder / "sfcomp_table.txt").write_text(table(folder / "sfcomp.txt", cycles))
    record = sfcomp.read(folder / "sfcomp_table.txt", vdd)
    values, notes = sfcomp.figures(record, VREF, PERIOD)

    # bank_ramp's own power run with the same load on every hit
    if nominal:
        found = dict(values)
        if "sfcomp_bank_power_uw" not in found:
            raise BenchError("no bank power with every hit toggling")
        ramp_folder = folder / "bank_ramp"
        ramp_folder.mkdir(exist_ok=True)
        loads = [w + p for w, p in zip(wire, pin)]
        ramp_values, _ = ramp_bench.run(ramp_folder, includes, vdd, loads=loads)
        ramp_power = dict(ramp_values).get("power_uw")
        if ramp_power is None:
            raise BenchError("bank_ramp gave no power at the joined loads")
        values.append(("sfcomp_ramp_power_uw", ramp_power))
        values.append(("sfcomp_power_agreement", found["sfcomp_bank_power_uw"] / ramp_power))
        values.append(("sfcomp_logic_power_uw", logic_power(folder, corner)))

    notes.append(f"largest hit load {max(w + p for w, p in zip(wire, pin)) * 1e15:.3f} fF, "
                 f"pin {max(pin) * 1e15:.3f} fF of it")
    if not nominal:
        notes.append("threshold errors in LSB at n_th, the input over which Eq. 5 with the "
                     "fitted sigma and centre rises by one count")
    notes.append(f"iverilog {compiled:.1f} s, ngspice {simulated:.1f} s for {len(cycles) + 1} "
                 f"cycles at {tstep * 1e12:.0f} ps")
    return values, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sugra.sflash.sfcomp_bench")
    parser.add_argument("--wire", nargs="+", metavar="FF",
                        help="wire capacitance of each hit in fF, one for all or one a hit "
                             "from hit0 (default: the joined layout's)")
    parser.add_argument("--tstep", type=float, help="transient step, s")
    args = parser.parse_args(argv)
    try:
        folder = Path(ramp_bench.environment("SIGNOFF_DIR"))
        includes = [f".include {ramp_bench.environment('SIGNOFF_HEADER')}",
                    f".include {ramp_bench.environment('SIGNOFF_NETLIST')}"]
        pdk = Path(ramp_bench.environment("PDK_ROOT"))
        # signoff leaves the seed empty on the runs without mismatch
        nominal = not os.environ.get("SIGNOFF_SEED")
        wire = args.wire or joined_wires(pdk)
        vdd = float(ramp_bench.environment("SIGNOFF_VDD"))
        corner = ramp_bench.environment("SIGNOFF_CORNER")
        values, notes = run(folder, includes, vdd, pdk, wire, nominal, args.tstep, corner)
    except (BenchError, ramp_bench.BenchError, sfcomp.SfcompError, ramp.RampError) as error:
        sys.exit(f"sfcomp: {error}")
    print(ramp.report(values, notes))


if __name__ == "__main__":
    main()
