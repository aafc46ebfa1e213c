# ------------------------------------------------------------------
# bank_step.py    time step convergence of the bank ramp
# ------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from sugra import ROOT
from sugra.analysis import hitload, ramp
from sugra.sflash import ramp_bench as bench

LIMITS = ROOT / "signoff" / "sflash.limits.toml"
UNITS  = (0, 1, 7, 14, 15, 16, 23, 30)   # ends, quarters and the centre by the buffer
ROUNDS = 8                               # 8 mV bracket to 0.03 mV
PRESET = -0.05


class StudyError(Exception):
    pass


# ------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------

def corner(name):
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise StudyError(f"no corner {name} in {LIMITS.name}")


def includes(netlist, name, seed):
    entry = corner(name)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    section = entry["process"] + ("_mm" if seed else "")
    return [f".lib {models} {section}",
            f".option seed={seed or 1} klu",
            f".temp {entry['temp']}",
            f".param vdd={entry['vdd']}",
            f".include {hitload.CONFIGURED}",
            f".include {Path(netlist).resolve()}"]


def simulate(folder, cycles, lines, tstep):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bank_ramp.sp").write_text(bench.deck(cycles, lines, tstep))
    result = subprocess.run(["ngspice", "-b", "bank_ramp.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    (folder / "bank_ramp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or bench.ERROR.search(result.stdout + result.stderr):
        raise StudyError(f"ngspice failed in {folder}")
    table = bench.table(folder / "bank_ramp.txt", cycles)
    rows = [line.split() for line in table.splitlines()[1:]]
    return np.array([[float(value) for value in row[2:]] for row in rows])


# ------------------------------------------------------------------
# Bisection of chosen units
# ------------------------------------------------------------------

def trip_points(folder, lines, vdd, tstep):
    # brackets from one rising ramp
    cycles = bench.plan("short", nominal=False)
    hits = simulate(folder / "ramp", cycles, lines, tstep) > vdd / 2
    vin = np.array([value for _, value in cycles])
    low, high = [], []
    for unit in UNITS:
        zeros = np.flatnonzero(~hits[:, unit])
        if len(zeros) == 0 or zeros[-1] == len(vin) - 1:
            raise StudyError(f"unit {unit} does not trip inside the ramp")
        low.append(vin[zeros[-1]])
        high.append(vin[zeros[-1] + 1])
    low, high = np.array(low), np.array(high)

    # each trial follows a preset decision of 0
    for round_ in range(ROUNDS):
        trial = (low + high) / 2
        cycles = [("up", bench.VREF + PRESET)]
        for value in trial:
            cycles += [("up", bench.VREF + PRESET), ("up", value)]
        hits = simulate(folder / f"round{round_}", cycles, lines, tstep) > vdd / 2
        decided = np.array([hits[2 + 2 * k, unit] for k, unit in enumerate(UNITS)])
        high = np.where(decided, trial, high)
        low = np.where(decided, low, trial)
    return (low + high) / 2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/bank_step.py")
    parser.add_argument("netlist", type=Path, help="extracted sflash_bank netlist")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tstep", type=float, required=True, help="transient step, s")
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed of the trip points")
    parser.add_argument("--run", type=Path, required=True, help="run folder")
    parser.add_argument("--power", action="store_true", help="nominal run and its power instead")
    args = parser.parse_args(argv)
    vdd = corner(args.corner)["vdd"]
    args.run.mkdir(parents=True, exist_ok=True)
    try:
        if args.power:
            lines = includes(args.netlist, args.corner, 0)
            values, _ = bench.run(args.run, lines, vdd, "short", True, args.tstep)
            for name, value in values:
                print(f"{name} = {value}")
        else:
            lines = includes(args.netlist, args.corner, args.seed)
            trips = trip_points(args.run, lines, vdd, args.tstep)
            for unit, trip in zip(UNITS, trips):
                print(f"trip_mv_unit{unit} = {(trip - bench.VREF) * 1e3:.4f}")
    except (StudyError, bench.BenchError, ramp.RampError) as error:
        sys.exit(f"bank_step: {error}")


if __name__ == "__main__":
    main()
