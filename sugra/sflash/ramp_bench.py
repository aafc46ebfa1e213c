# ------------------------------------------------------------------
# ramp_bench.py    bank_ramp runs: deck, ngspice, figures
# ------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from sugra import ROOT
from sugra.analysis import ramp

DECK   = ROOT / "benches" / "bank_ramp.sp"
VREF   = 0.9
UNITS  = 31
PERIOD = 10e-9
POWER_CYCLES = 10
POWER_SWING  = 0.05
FIGURE = re.compile(r"^\s*power_uw\s*=\s*(\S+)\s*$", re.MULTILINE)
ERROR  = re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------
# Input plan
# ------------------------------------------------------------------

def steps(form="short"):
    """vin less vref, in V, of the rising ramp.

    The short form steps 8 mV within 60 mV of vref and 14 mV beyond,
    over +-130 mV; the long form steps 1 mV.
    """
    if form == "long":
        return np.arange(-130, 131) * 1e-3
    outer = np.linspace(-130, -60, 6)
    inner = np.arange(-52, 61, 8)
    return np.concatenate([outer, inner, -outer[::-1][1:]]) * 1e-3


def plan(form="short"):
    """(direction, vin) of every cycle: up, down, then the power cycles."""
    rising = steps(form)
    cycles = [("up", VREF + value) for value in rising]
    cycles += [("down", VREF + value) for value in rising[::-1][1:]]
    cycles += [("power", VREF + POWER_SWING * (1 if k % 2 else -1))
               for k in range(POWER_CYCLES)]
    return cycles


def pwl(cycles):
    points = [(0.0, cycles[0][1])]
    for k in range(1, len(cycles)):
        start = k * PERIOD + 1e-9
        points += [(start, cycles[k - 1][1]), (start + 0.1e-9, cycles[k][1])]
    return " ".join(f"{t:.4e} {v:.6f}" for t, v in points)


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

def deck(cycles, includes):
    text = DECK.read_text().splitlines()
    first_power = next(k for k, (kind, _) in enumerate(cycles) if kind == "power")
    parameters = [f".csparam samples = {first_power}",
                  f".csparam tstop = {(len(cycles) + 1) * PERIOD:.4e}",
                  f".csparam power_from = {first_power * PERIOD:.4e}",
                  f".csparam power_to = {len(cycles) * PERIOD:.4e}"]
    body = "\n".join(text[1:]).replace("RAMP", pwl(cycles))
    return "\n".join([text[0], *includes, *parameters, body]) + "\n"


def table(path, cycles):
    """The deck's cycle lines as the ramp table, one direction a block."""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][:2] != ["cycle", "vin"]:
        raise BenchError(f"{path.name} has no header")
    rows = ["direction vin " + " ".join(f"hit{k}" for k in range(UNITS))]
    for fields in lines[1:]:
        if len(fields) != UNITS + 2:
            raise BenchError(f"{path.name}: a line has {len(fields)} columns: {' '.join(fields)}")
        kind = cycles[int(float(fields[0]))][0]
        rows.append(" ".join([kind, *fields[1:]]))
    return "\n".join(rows) + "\n"


def run(folder, includes, vdd, form="short"):
    cycles = plan(form)
    path = folder / "bank_ramp.sp"
    path.write_text(deck(cycles, includes))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (folder / "bank_ramp.log").write_text(output)
    if result.returncode != 0 or ERROR.search(output):
        raise BenchError(f"ngspice failed, see {folder / 'bank_ramp.log'}")
    power = FIGURE.findall(output)
    if len(power) != 1:
        raise BenchError("no power_uw line in the ngspice output")

    values, notes = ramp.figures(ramp.parse(table(folder / "bank_ramp.txt", cycles), vdd), VREF)
    return [("power_uw", float(power[0]))] + values, notes


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sugra.sflash.ramp_bench")
    parser.add_argument("--form", choices=("short", "long"), default="short")
    args = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        includes = [f".include {environment('SIGNOFF_HEADER')}",
                    f".include {environment('SIGNOFF_NETLIST')}"]
        values, notes = run(folder, includes, float(environment("SIGNOFF_VDD")), args.form)
    except (BenchError, ramp.RampError) as error:
        sys.exit(f"bank_ramp: {error}")
    print(ramp.report(values, notes))


if __name__ == "__main__":
    main()
