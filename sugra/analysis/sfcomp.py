# ------------------------------------------------------------------
# sfcomp.py    count, threshold and power of the joined block
# ------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import erfinv

from sugra.analysis import ramp

KINDS      = ("preset", "power", "ramp")
FIRST      = ["kind", "cycle", "vin", "energy_fj"]
BITS       = 5        # width of count
MIN_UNITS  = 2
PERIOD     = 10e-9    # s
COPY       = re.compile(r"^n(\d+)_(count\d|out)$")

# A logic output is an ideal level from the bridge, x at half the
# supply. A level further than this fraction of the supply from both
# rails is read as unresolved.
RESOLVED = 0.1

# hits and logic levels beyond a rail by more than this are no levels
RAIL = ramp.RAIL


class SfcompError(Exception):
    pass


# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------
# One line a cycle. The hits are read at the edge that registers them,
# and each copy of the logic (one n_th each) is read after that edge.

@dataclass
class Copy:
    nth: int
    counts: np.ndarray       # by cycle, -1 where a bit is unresolved
    outs: np.ndarray         # by cycle, 0, 1 or -1


@dataclass
class Record:
    kinds: np.ndarray
    vin: np.ndarray          # V, applied before each decision edge
    energy: np.ndarray       # J drawn from vdd_bank in each cycle
    hits: np.ndarray         # cycles by units, True for hit = 1
    copies: list

    @property
    def units(self):
        return self.hits.shape[1]


def number(text, line, column):
    try:
        return ramp.number(text, line, column)
    except ramp.RampError as error:
        raise SfcompError(str(error)) from None


def level(text, line, column, vdd):
    try:
        return ramp.level(text, line, column, vdd)
    except ramp.RampError as error:
        raise SfcompError(str(error)) from None


def logic(value, vdd):
    if value <= RESOLVED * vdd:
        return 0
    if value >= (1 - RESOLVED) * vdd:
        return 1
    return -1


def columns(header):
    """Units and the copies' n_th from the header, in order."""
    if header[:len(FIRST)] != FIRST:
        raise SfcompError(f"missing header, expected '{' '.join(FIRST)} hit0 hit1 ...'")
    names = header[len(FIRST):]
    units = 0
    while units < len(names) and names[units] == f"hit{units}":
        units += 1
    if units < MIN_UNITS:
        raise SfcompError(f"the header has {units} hit columns, at least {MIN_UNITS} are needed")
    if units >= 2 ** BITS:
        raise SfcompError(f"{units} hits do not fit a {BITS}-bit count")

    # each copy: count0 to count4, then out
    rest = names[units:]
    group = [f"count{bit}" for bit in range(BITS)] + ["out"]
    thresholds = []
    for start in range(0, len(rest), len(group)):
        part = rest[start:start + len(group)]
        match = COPY.match(part[0])
        if match is None:
            raise SfcompError(f"header column {part[0]!r} is neither hit{units} nor a copy's "
                              f"nN_count0")
        nth = int(match[1])
        expected = [f"n{nth}_{name}" for name in group]
        if part != expected:
            missing = [name for name in expected if name not in part]
            raise SfcompError(f"the n_th = {nth} copy lacks "
                              f"{missing[0] if missing else 'its columns in order'}")
        if not 0 < nth <= units or nth in thresholds:
            raise SfcompError(f"copy n_th = {nth} is repeated or outside 1 to {units}")
        thresholds.append(nth)
    if not thresholds:
        raise SfcompError("the header holds no copy of the logic")
    return units, thresholds


def parse(text, vdd):
    if not (math.isfinite(vdd) and vdd > 0):
        raise SfcompError(f"vdd {vdd} V is not a positive supply")
    rows = [(line, fields.split()) for line, fields in enumerate(text.splitlines(), 1)
            if fields.strip()]
    if not rows:
        raise SfcompError("missing header, the table is empty")
    units, thresholds = columns(rows[0][1])
    width = len(rows[0][1])
    if len(rows) < 2:
        raise SfcompError("the table holds no cycle")

    kinds, vin, energy, hits, logic_levels = [], [], [], [], []
    for index, (line, fields) in enumerate(rows[1:]):
        if len(fields) != width:
            raise SfcompError(f"line {line} has {len(fields)} columns, the header has {width}")
        if fields[0] not in KINDS:
            raise SfcompError(f"line {line}: kind {fields[0]!r} is not one of {', '.join(KINDS)}")
        if fields[1] != str(index):
            raise SfcompError(f"line {line}: cycle {fields[1]!r}, expected {index}, "
                              f"a cycle is missing or repeated")
        kinds.append(fields[0])
        vin.append(number(fields[2], line, "vin"))
        energy.append(number(fields[3], line, "energy_fj") * 1e-15)
        start = len(FIRST)
        hits.append([level(value, line, f"hit{unit}", vdd) > vdd / 2
                     for unit, value in enumerate(fields[start:start + units])])
        logic_levels.append([logic(level(value, line, rows[0][1][start + units + offset], vdd),
                                   vdd)
                             for offset, value in enumerate(fields[start + units:])])

    # counts from their bits, least significant first
    levels = np.array(logic_levels, dtype=int).reshape(len(kinds), len(thresholds), BITS + 1)
    weights = 2 ** np.arange(BITS)
    copies = []
    for index, nth in enumerate(thresholds):
        bits = levels[:, index, :BITS]
        counts = np.where(np.any(bits < 0, axis=1), -1, bits @ weights)
        copies.append(Copy(nth=nth, counts=counts, outs=levels[:, index, BITS]))

    return Record(kinds=np.array(kinds), vin=np.array(vin), energy=np.array(energy),
                  hits=np.array(hits, dtype=bool).reshape(len(kinds), units), copies=copies)


def read(path, vdd):
    path = Path(path)
    if not path.is_file():
        raise SfcompError(f"no sfcomp table {path}")
    try:
        return parse(path.read_text(), vdd)
    except SfcompError as error:
        raise SfcompError(f"{path}: {error}") from None


# ------------------------------------------------------------------
# Count and out against the hits
# ------------------------------------------------------------------

def count_errors(record):
    """Cycles in which a copy's count differs from the hits at 1, with a line for each."""
    found = {}
    expected = np.count_nonzero(record.hits, axis=1)
    for copy in record.copies:
        for cycle in np.flatnonzero(copy.counts != expected):
            read = "unresolved" if copy.counts[cycle] < 0 else str(copy.counts[cycle])
            found.setdefault(int(cycle), []).append(f"n_th = {copy.nth} copy reads {read}")
    return [f"cycle {cycle}: {expected[cycle]} hits at 1, " + ", ".join(found[cycle])
            for cycle in sorted(found)]


def out_errors(record):
    """Cycles in which a copy's out differs from n_H >= n_th of the hits."""
    found = {}
    expected = np.count_nonzero(record.hits, axis=1)
    for copy in record.copies:
        wanted = (expected >= copy.nth).astype(int)
        for cycle in np.flatnonzero(copy.outs != wanted):
            read = "unresolved" if copy.outs[cycle] < 0 else str(copy.outs[cycle])
            found.setdefault(int(cycle), []).append(f"n_th = {copy.nth} copy reads out {read}")
    return [f"cycle {cycle}: {expected[cycle]} hits at 1, " + ", ".join(found[cycle])
            for cycle in sorted(found)]


# ------------------------------------------------------------------
# Power
# ------------------------------------------------------------------

def power(record, period=PERIOD):
    """Mean supply power in W over the power cycles, and a note where it
    is left out. Every hit must change state in every power cycle."""
    cycles = np.flatnonzero(record.kinds == "power")
    if len(cycles) == 0:
        return None, None
    if cycles[0] == 0 or np.any(np.diff(cycles) != 1):
        raise SfcompError("the power cycles must follow a preset cycle in one block")

    # an odd count would weigh rising and falling decisions unequally
    if len(cycles) % 2:
        raise SfcompError(f"{len(cycles)} power cycles, an even number is needed")
    changed = record.hits[cycles] != record.hits[cycles - 1]
    still = np.flatnonzero(~np.all(changed, axis=0))
    if len(still):
        return None, (f"hits {', '.join(map(str, still))} do not "
                      f"toggle in every power cycle, so the power is left out")
    return float(np.mean(record.energy[cycles]) / period), None


# ------------------------------------------------------------------
# Transfer curve and thresholds
# ------------------------------------------------------------------

def lsb(nth, units, sigma):
    """Input step over which Eq. 5 rises by one count at n_th."""
    z = math.sqrt(2) * erfinv(2 * (nth / units - 0.5))
    return math.sqrt(2 * math.pi) * sigma * math.exp(z * z / 2) / units


def transfer(record, vref):
    """Figures of the rising ramp, and notes."""
    rows = record.kinds == "ramp"
    vin, hits = record.vin[rows], record.hits[rows]
    if len(vin) < ramp.MIN_SAMPLES:
        raise SfcompError(f"{len(vin)} ramp cycles, at least {ramp.MIN_SAMPLES} are needed")
    if np.any(np.diff(vin) <= 0):
        raise SfcompError("vin does not rise at every ramp cycle")
    bank = ramp.Ramp(units=record.units, up_vin=vin, up_hits=hits,
                     down_vin=vin[:0], down_hits=hits[:0])
    ramp.window(bank, vref)
    ramp.polarity(bank)

    # the units one by one, from their hits
    units = ramp.rising_trips(bank)
    offsets = units.points - vref
    sigma = ramp.spread(offsets)
    values = [("sfcomp_units_sigma_mv", sigma * 1e3),
              ("sfcomp_units_mean_mv", float(np.mean(offsets)) * 1e3)]
    notes = []
    if units.censored.any():
        notes.append(f"units beyond the ramp, placed at its ends: {ramp.listing(units.censored)}")
    if sigma == 0:
        notes.append("every unit trips at the same ramp cycle, so the fit of Eq. 5 and the "
                     "thresholds are left out")
        return values, notes

    # n_H from the registered count, one copy is enough once all agree
    counts = record.copies[0].counts[rows]
    if np.any(counts < 0):
        notes.append("a count is unresolved on the ramp, so the fit of Eq. 5 is left out")
        return values, notes
    between = int(np.count_nonzero((counts > 0) & (counts < record.units)))
    if between < ramp.FIT_POINTS:
        notes.append(f"n_H lies between 0 and {record.units} at {between} ramp cycles, too few "
                     f"for the fit of Eq. 5")
        return values, notes
    fit = ramp.fit(vin, counts, record.units, vref)
    values += [("sfcomp_fit_sigma_mv", fit.grid_sigma * 1e3),
               ("sfcomp_fit_centre_mv", fit.centre * 1e3),
               ("sfcomp_fit_sigma_ratio", fit.grid_sigma / sigma)]
    if fit.bounded:
        notes.append("the fit of Eq. 5 stopped at a bound of its centre or sigma")

    # out of each copy against Eq. 7
    for copy in record.copies:
        outs = copy.outs[rows]
        if np.any(outs < 0):
            notes.append(f"out of the n_th = {copy.nth} copy is unresolved on the ramp, so its "
                         f"threshold is left out")
            continue
        found = ramp.crossings(vin, outs[:, None] > 0)
        if found.censored[0]:
            notes.append(f"out of the n_th = {copy.nth} copy does not turn to 1 inside the ramp, "
                         f"so its threshold is left out")
            continue
        if found.toggled[0]:
            notes.append(f"out of the n_th = {copy.nth} copy turns to 1 more than once, the last "
                         f"is taken")
        threshold = float(found.points[0])
        expected = ramp.effective_threshold(copy.nth, record.units, vref, fit.centre, fit.sigma)
        step = lsb(copy.nth, record.units, fit.sigma)
        values += [(f"sfcomp_threshold_mv_{copy.nth}", (threshold - vref) * 1e3),
                   (f"sfcomp_threshold_error_lsb_{copy.nth}", (threshold - expected) / step)]
    return values, notes


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def figures(record, vref, period=PERIOD):
    """Figures as (name, value) pairs in print order, and note lines."""
    wrong = count_errors(record)
    values = [("sfcomp_count_errors", len(wrong))]
    notes = [f"count: {line}" for line in wrong]
    wrong = out_errors(record)
    values.append(("sfcomp_out_errors", len(wrong)))
    notes += [f"out: {line}" for line in wrong]

    watts, note = power(record, period)
    if watts is not None:
        values.append(("sfcomp_bank_power_uw", watts * 1e6))
    if note:
        notes.append(note)

    if np.any(record.kinds == "ramp"):
        more, more_notes = transfer(record, vref)
        values += more
        notes += more_notes
    return values, notes


def analyse(path, vref, vdd):
    return figures(read(path, vdd), vref)


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sugra.analysis.sfcomp")
    parser.add_argument("table", type=Path, help="table written by the sfcomp bench")
    parser.add_argument("--vref", type=float, required=True, help="reference input, V")
    parser.add_argument("--vdd", type=float, required=True, help="supply, V")
    args = parser.parse_args(argv)
    try:
        values, notes = analyse(args.table, args.vref, args.vdd)
    except (SfcompError, ramp.RampError) as error:
        sys.exit(f"sfcomp: {error}")
    print(ramp.report(values, notes))


if __name__ == "__main__":
    main()
