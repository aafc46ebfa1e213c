# ------------------------------------------------------------------
# charge.py    unit charge per cycle from the unit_charge trace
# ------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from sugra.analysis import hitload, power
from sugra.analysis.power import PowerError

TRACE    = "unit_charge.txt"
CELLS    = "cells.spice"
COLUMNS  = ("time", "v(clk)", "v(hit)", "v(vin)", "v(vref)", "v(vdd)", "i(vdd)", "i(vclk)")

SETTLE   = 4        # cycles left out from the start
CYCLES   = 6        # cycles measured, an even count
LOAD     = 15e-15   # F on hit
HIT_RAIL = 0.1      # hit within this fraction of vdd from a rail
CLK_RAIL = 1e-3     # clk within this fraction of vdd from a rail


class ChargeError(Exception):
    pass


# ------------------------------------------------------------------
# Trace
# ------------------------------------------------------------------

@dataclass
class Trace:
    time:  list
    clk:   list
    hit:   list
    vin:   list
    vref:  list
    vdd:   list
    i_vdd: list
    i_clk: list


def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise ChargeError(f"no trace {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ChargeError(f"{path.name} is empty")
    names = tuple(word.lower() for word in lines[0].split())
    if names != COLUMNS:
        raise ChargeError(f"{path.name} has columns {' '.join(names)}, not {' '.join(COLUMNS)}")

    columns = [[] for _ in COLUMNS]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise ChargeError(f"{path.name} line {number} has {len(words)} columns")
        for column, word in zip(columns, words):
            try:
                value = float(word)
            except ValueError:
                raise ChargeError(f"{path.name} line {number}: {word} is not a number") from None
            if not math.isfinite(value):
                raise ChargeError(f"{path.name} line {number}: {word} is not finite")
            column.append(value)

    time = columns[0]
    if len(time) < 2:
        raise ChargeError(f"{path.name} holds fewer than two timepoints")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise ChargeError(f"{path.name} goes back in time")
    if min(columns[5]) <= 0:
        raise ChargeError(f"{path.name} has a vdd of zero or less")
    return Trace(*columns)


# ------------------------------------------------------------------
# Cycles
# ------------------------------------------------------------------
# A cycle runs from the start of one rising clk edge to the start of
# the next. The clock driver's pull-up stays on until the falling
# edge, so the charge it feeds while clk is high (the tail gate as
# tail falls, the couplings of outp and outn as they fall) is drawn
# from its supply as well. What clk gives back at the falling edge
# flows to ground and is not credited.

@dataclass(frozen=True)
class Cycle:
    start:  int       # sample at the start of the rising edge
    high:   int       # sample at the end of the rising edge
    fall:   int       # sample at the start of the falling edge
    end:    int       # sample at the start of the next rising edge


def last_at_or_below(values, index, level):
    while index >= 0 and values[index] > level:
        index -= 1
    return index


def last_at_or_above(values, index, level):
    while index >= 0 and values[index] < level:
        index -= 1
    return index


def first_at_or_above(values, index, level):
    while index < len(values) and values[index] < level:
        index += 1
    return index


def cycles(trace):
    """Whole clk cycles of the trace, in order."""
    clk, vdd = trace.clk, trace.vdd
    rises, falls = [], []
    for index in range(len(clk) - 1):
        half = 0.5 * vdd[index]
        if clk[index] < half <= clk[index + 1]:
            start = last_at_or_below(clk, index, CLK_RAIL * vdd[index])
            if start < 0:
                raise ChargeError(f"clk rises at {trace.time[index]:.4g} s from no low level")
            rises.append(start)
        elif clk[index] >= half > clk[index + 1]:
            start = last_at_or_above(clk, index, (1 - CLK_RAIL) * vdd[index])
            if start < 0:
                raise ChargeError(f"clk falls at {trace.time[index]:.4g} s from no high level")
            falls.append(start)

    found = []
    for start, end in zip(rises, rises[1:]):
        inside = [fall for fall in falls if start < fall < end]
        if len(inside) != 1:
            raise ChargeError(f"the clk cycle from {trace.time[start]:.4g} s has "
                              f"{len(inside)} falling edges")
        high = first_at_or_above(clk, start, (1 - CLK_RAIL) * vdd[start])
        if not high < inside[0]:
            raise ChargeError(f"clk never reaches vdd in the cycle from {trace.time[start]:.4g} s")
        found.append(Cycle(start, high, inside[0], end))
    return found


# ------------------------------------------------------------------
# Charge
# ------------------------------------------------------------------
# ngspice gives a source's current from its positive node through the
# source, so a source that delivers charge reads negative.

def delivered(trace, current, first, last):
    """Charge in C that a source delivers between two samples."""
    time = trace.time
    return -sum(0.5 * (current[index] + current[index + 1]) * (time[index + 1] - time[index])
                for index in range(first, last))


@dataclass(frozen=True)
class Measured:
    rising:   bool       # hit should rise in this cycle
    toggled:  bool
    vdd:      float      # C from the vdd source over the cycle
    clk:      float      # C into clk from the rising edge to the falling edge
    clk_edge: float      # C into clk during the rising edge alone


def toggled(trace, cycle, rising):
    before, after = trace.hit[cycle.start], trace.hit[cycle.end]
    low  = HIT_RAIL * trace.vdd[cycle.start]
    high = (1 - HIT_RAIL) * trace.vdd[cycle.start]
    if rising:
        return before <= low and after >= high
    return before >= high and after <= low


def measure(trace, settle=SETTLE, count=CYCLES):
    found = cycles(trace)
    if len(found) < settle + count:
        raise ChargeError(f"the trace holds {len(found)} whole clk cycles, and the bench "
                          f"needs {settle + count}")
    measured = []
    for cycle in found[settle:settle + count]:
        rising = trace.vin[cycle.start] > trace.vref[cycle.start]
        measured.append(Measured(
            rising=rising,
            toggled=toggled(trace, cycle, rising),
            vdd=delivered(trace, trace.i_vdd, cycle.start, cycle.end),
            clk=delivered(trace, trace.i_clk, cycle.start, cycle.fall),
            clk_edge=delivered(trace, trace.i_clk, cycle.start, cycle.high)))
    return measured


def figures(measured):
    """Figures in fC per cycle, without charge figures unless hit toggled every cycle."""
    if not measured or len(measured) % 2:
        raise ChargeError(f"{len(measured)} measured cycles, and the count must be even and not zero")
    count = len(measured)
    values = {"cycles": count,
              "toggled_cycles": sum(1 for cycle in measured if cycle.toggled)}
    if values["toggled_cycles"] < count:
        return values

    values["charge_vdd_fc"] = sum(cycle.vdd for cycle in measured) / count * 1e15
    values["charge_clk_fc"] = sum(cycle.clk for cycle in measured) / count * 1e15
    values["charge_fc"] = values["charge_vdd_fc"] + values["charge_clk_fc"]
    values["charge_clk_edge_fc"] = sum(cycle.clk_edge for cycle in measured) / count * 1e15
    return values


# ------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------
# C V per cycle with the unit's node activities of the bank power
# estimate, plus the hit load and the whole clk node, which the clock
# driver charges on every rising edge. The device constants are the
# kit's tt values at zero bias, with the same omissions as that
# estimate.

CLOCK_ACTIVITY = 1.0


@dataclass(frozen=True)
class Share:
    nets:        tuple
    capacitance: float   # F, over all nets of the share
    activity:    float
    supply:      str     # vdd or clk

    def charge(self, vdd):
        return self.activity * self.capacitance * vdd


def shares(nodes, load=LOAD):
    wanted = {kind: names for kind, (names, _) in power.UNIT.items()}
    wanted["clock_input"] = ("clk",)
    missing = [net for names in wanted.values() for net in names if net not in nodes]
    if missing:
        raise ChargeError(f"the netlist lacks {', '.join(missing)}, which the activity table needs")

    found = {}
    for kind, (names, activity) in power.UNIT.items():
        found[kind] = Share(names, sum(nodes[net].total for net in names), activity, "vdd")
    found["hit_load"] = Share(("hit",), load, power.LOAD_ACTIVITY, "vdd")
    found["clock_input"] = Share(("clk",), nodes["clk"].total, CLOCK_ACTIVITY, "clk")
    return found


def totals(found, vdd):
    """Charge per cycle in fC from vdd and from clk."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise ChargeError(f"vdd = {vdd} is not a usable value")
    return {supply: sum(share.charge(vdd) for share in found.values()
                        if share.supply == supply) * 1e15
            for supply in ("vdd", "clk")}


def estimate(netlist_path, vdd, load=LOAD, kit="sky130A", pdk_root=None):
    """Charge per cycle in fC from vdd and from clk, with the Shares."""
    if not (math.isfinite(load) and load >= 0):
        raise ChargeError(f"load = {load} is not a usable value")
    try:
        netlist = power.read_netlist(netlist_path)
        table = {kind: power.constants(kind, kit, pdk_root) for kind in power.KINDS}
    except PowerError as error:
        raise ChargeError(str(error)) from None
    found = shares(power.node_capacitance(netlist, table), load)
    return totals(found, vdd), found


# ------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------

def table(measured):
    lines = ["cycle  hit      vdd_fC   clk_fC   clk_edge_fC  toggled"]
    for number, cycle in enumerate(measured, SETTLE):
        lines.append(f"{number:>5}  {'rise' if cycle.rising else 'fall':<6}"
                     f"{cycle.vdd * 1e15:>8.2f} {cycle.clk * 1e15:>8.2f} "
                     f"{cycle.clk_edge * 1e15:>12.2f}  {'yes' if cycle.toggled else 'no':>7}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        folder = Path(argv[0])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("charge: give the run folder, or run under signoff", file=sys.stderr)
        return 2
    try:
        trace = read_trace(folder / TRACE)
        measured = measure(trace)
        values = figures(measured)
    except ChargeError as error:
        print(f"charge: {error}", file=sys.stderr)
        return 1

    for line in table(measured):
        print(line)
    if values["toggled_cycles"] < values["cycles"]:
        print(f"charge: hit missed its toggle in {values['cycles'] - values['toggled_cycles']} "
              f"of {values['cycles']} cycles, so no charge is given", file=sys.stderr)

    # The estimate needs the flat extraction, which a schematic run
    # does not have, so its absence leaves only the estimate out.
    vdd = trace.vdd[0]
    try:
        hand, _ = estimate(folder / CELLS, vdd, hitload.configured())
    except (ChargeError, hitload.HitLoadError) as error:
        print(f"charge: no estimate: {error}", file=sys.stderr)
    else:
        values["charge_hand_fc"] = hand["vdd"] + hand["clk"]
        if "charge_fc" in values:
            values["charge_ratio"] = values["charge_fc"] / values["charge_hand_fc"]

    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
