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
from sugra.analysis import hitload, power, ramp

DECK   = ROOT / "benches" / "bank_ramp.sp"
VREF   = 0.9
UNITS  = 31
PERIOD = 10e-9
# The samples hold their trip points within 0.2 mV of a 50 ps run at
# 100 ps, but the power moves by 1.07%, so the nominal run, which
# alone gives power_uw, steps 50 ps.
TSTEP         = 100e-12
TSTEP_NOMINAL = 50e-12
POWER_CYCLES = 10
POWER_SWING  = 0.05
POWER_SHIFT  = 2e-9      # power window starts and ends clear of the clock edges
FIGURE = re.compile(r"^\s*power_uw\s*=\s*(\S+)\s*$", re.MULTILINE)
ERROR  = re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE)
HIT_LOAD = re.compile(r"^(ch(\d+)\s+h\d+\s+0\s+)\{hit_load\}\s*$")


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


def plan(form="short", nominal=True):
    """(direction, vin) of every cycle.

    A Monte Carlo sample ramps up only. The nominal run also ramps back
    down on the same grid and ends in the power cycles, the first of
    them above vref so that every hit toggles in each of them.
    """
    rising = steps(form)
    cycles = [("up", VREF + value) for value in rising]
    if nominal:
        cycles += [("down", VREF + value) for value in rising[::-1][1:]]
        cycles += [("power", VREF + POWER_SWING * (-1 if k % 2 else 1))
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

def deck(cycles, includes, tstep=TSTEP, loads=None):
    """The run's deck; loads, in F by hit, replace the one configured hit load."""
    text = DECK.read_text().splitlines()
    if loads is not None:
        if len(loads) != UNITS:
            raise BenchError(f"{len(loads)} hit loads, {UNITS} expected")
        found = 0
        for k, line in enumerate(text):
            match = HIT_LOAD.match(line)
            if match:
                text[k] = f"{match[1]}{loads[int(match[2])] * 1e15:.4f}f"
                found += 1
        if found != UNITS:
            raise BenchError(f"{DECK.name} loads {found} hits with {{hit_load}}, not {UNITS}")
    toggling = [k for k, (kind, _) in enumerate(cycles) if kind == "power"]
    window = (toggling[0] * PERIOD + POWER_SHIFT, (toggling[-1] + 1) * PERIOD + POWER_SHIFT) \
        if toggling else (0.0, 0.0)
    parameters = [f".csparam samples = {len(cycles)}",
                  f".csparam tstep = {tstep:.4e}",
                  f".csparam tstop = {(len(cycles) + 1) * PERIOD:.4e}",
                  f".csparam power_from = {window[0]:.4e}",
                  f".csparam power_to = {window[1]:.4e}"]
    body = "\n".join(text[1:]).replace("RAMP", pwl(cycles))
    return "\n".join([text[0], *includes, *parameters, body]) + "\n"


def evaluations(path, cycles):
    """(kind, fields) of every cycle the deck wrote.

    Each line's vin must be the planned vin of its own cycle, which
    catches a vin read after the input has moved on.
    """
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][:2] != ["cycle", "vin"]:
        raise BenchError(f"{path.name} has no header")
    if len(lines) - 1 != len(cycles):
        raise BenchError(f"{path.name} has {len(lines) - 1} samples, the plan has {len(cycles)}")
    rows = []
    for k, fields in enumerate(lines[1:]):
        if len(fields) != UNITS + 2:
            raise BenchError(f"{path.name}: a line has {len(fields)} columns: {' '.join(fields)}")
        try:
            cycle, vin = int(float(fields[0])), float(fields[1])
        except ValueError:
            raise BenchError(f"{path.name}: line {k + 2} does not start with a cycle "
                             f"and a vin: {' '.join(fields[:2])}") from None
        kind, planned = cycles[k]
        if cycle != k or abs(vin - planned) > 1e-4:
            raise BenchError(f"{path.name}: sample {k} reads cycle {cycle} at vin {vin:.6f} V, "
                             f"the plan has cycle {k} at {planned:.6f} V")
        rows.append((kind, fields[1:]))
    return rows


def table(path, cycles):
    """The deck's ramp lines as the ramp table, one direction a block."""
    rows = ["direction vin " + " ".join(f"hit{k}" for k in range(UNITS))]
    rows += [" ".join([kind, *fields]) for kind, fields in evaluations(path, cycles)
             if kind != "power"]
    return "\n".join(rows) + "\n"


def followers(path, cycles, vdd):
    """Units whose hit follows vin in every power cycle."""
    rows = [fields for kind, fields in evaluations(path, cycles) if kind == "power"]
    if not rows:
        raise BenchError(f"{path.name} holds no power cycle")
    try:
        values = np.array([[float(value) for value in fields] for fields in rows])
    except ValueError:
        raise BenchError(f"{path.name}: a power cycle's line does not parse") from None
    above = values[:, :1] > VREF
    return int(np.count_nonzero(np.all((values[:, 1:] > vdd / 2) == above, axis=0)))


def hit_load():
    try:
        return hitload.configured()
    except hitload.HitLoadError as error:
        raise BenchError(str(error)) from None


def run(folder, includes, vdd, form="short", nominal=True, tstep=TSTEP, netlist=None,
        loads=None):
    cycles = plan(form, nominal)
    path = folder / "bank_ramp.sp"
    path.write_text(deck(cycles, includes, tstep, loads))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (folder / "bank_ramp.log").write_text(output)
    if result.returncode != 0 or ERROR.search(output):
        raise BenchError(f"ngspice failed, see {folder / 'bank_ramp.log'}")

    values, notes = ramp.figures(ramp.parse(table(folder / "bank_ramp.txt", cycles), vdd), VREF)
    printed = FIGURE.findall(output)
    if nominal:
        if len(printed) != 1:
            raise BenchError("no power_uw line in the ngspice output")

        # the row's power is that of every hit toggling, nothing less
        following = followers(folder / "bank_ramp.txt", cycles, vdd)
        values.append(("power_units_toggling", following))
        if following < UNITS:
            notes.append(f"only {following} of {UNITS} hits follow vin in every power cycle, "
                         f"so power_uw is left out")
            return values, notes
        values = [("power_uw", float(printed[0]))] + values

        # C V^2 f of the extracted node capacitances, at the tt constants
        if netlist is not None:
            try:
                hand, _ = power.estimate(netlist, vdd, 1 / PERIOD, hit_load())
            except power.PowerError as error:
                raise BenchError(f"power estimate: {error}") from None
            values += [("power_hand_uw", hand), ("power_ratio", float(printed[0]) / hand)]
    elif printed:
        raise BenchError("a sample run printed power_uw, which only the nominal run measures")
    return values, notes


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sugra.sflash.ramp_bench")
    parser.add_argument("--form", choices=("short", "long"), default="short")
    parser.add_argument("--tstep", type=float, help="transient step, s")
    args = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        netlist = environment("SIGNOFF_NETLIST")
        includes = [f".include {environment('SIGNOFF_HEADER')}", f".include {netlist}"]
        # signoff leaves the seed empty on the runs without mismatch
        nominal = not os.environ.get("SIGNOFF_SEED")
        tstep = args.tstep or (TSTEP_NOMINAL if nominal else TSTEP)
        values, notes = run(folder, includes, float(environment("SIGNOFF_VDD")),
                            args.form, nominal, tstep, netlist)
    except (BenchError, ramp.RampError) as error:
        sys.exit(f"bank_ramp: {error}")
    print(ramp.report(values, notes))


if __name__ == "__main__":
    main()
