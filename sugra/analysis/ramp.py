# ------------------------------------------------------------------
# ramp.py    trip points and offsets from the bank ramp
# ------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.special import erfinv, ndtr

DIRECTIONS   = ("up", "down")
MIN_SAMPLES  = 3          # per direction present
MIN_UNITS    = 2
FIT_POINTS   = 2          # samples with 0 < n_H < N, one per free parameter
RETRACE      = 0.1        # allowed vin error, in smallest steps
WINDOW       = 0.130      # reach of the rising ramp either side of vref, V
NEAR         = 0.060      # inner part of the window, V
NEAR_STEP    = 0.008      # longest step within NEAR, V
FAR_STEP     = 0.016      # longest step beyond, V
GAP          = 1.5        # a step this many times its neighbours has lost a sample
LOWEST_NTH   = 6
MARGIN_NTH   = 5          # highest n_th is N less this

# Trip points lie on the ramp, whose smallest step is 1 mV, so two that
# differ are at least half a step apart and 31 units then spread at least
# 90 uV. A spread under 1 uV is rounding of the parsed inputs and reads 0.
SPREAD_FLOOR = 1e-6       # V

# The recorded runs settle their hits within 1 uV of a rail, and ngspice's
# reltol allows about 2 mV at 1.8 V. A level more than 10 mV beyond a rail
# is no settled logic level and is refused.
RAIL = 0.010              # V


class RampError(Exception):
    pass


# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------
# A sample run holds only up rows. A nominal run adds down rows after
# them, starting at the top sample or one step below it.

@dataclass
class Ramp:
    units: int
    up_vin: np.ndarray
    up_hits: np.ndarray      # samples by units, True for hit = 1
    down_vin: np.ndarray     # empty on a sample run
    down_hits: np.ndarray

    @property
    def falling(self):
        return len(self.down_vin) > 0


def number(text, line, column):
    try:
        value = float(text)
    except ValueError:
        raise RampError(f"line {line}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RampError(f"line {line}: {column} is {text}, not a finite value")
    return value


def level(text, line, column, vdd):
    value = number(text, line, column)
    if not -RAIL <= value <= vdd + RAIL:
        raise RampError(f"line {line}: {column} {text} V lies outside the supply, 0 to "
                        f"{vdd} V within {RAIL * 1e3:.0f} mV")
    return value


def header_units(fields):
    if len(fields) < 2 + MIN_UNITS or fields[:2] != ["direction", "vin"]:
        raise RampError("missing header, expected 'direction vin hit0 hit1 ...'")
    expected = [f"hit{index}" for index in range(len(fields) - 2)]
    if fields[2:] != expected:
        raise RampError(f"header columns {' '.join(fields[2:])} are not hit0 to "
                        f"hit{len(expected) - 1} in order")
    return len(expected)


def parse(text, vdd):
    if not (math.isfinite(vdd) and vdd > 0):
        raise RampError(f"vdd {vdd} V is not a positive supply")
    rows = [(line, fields.split()) for line, fields in enumerate(text.splitlines(), 1)
            if fields.strip()]
    if not rows:
        raise RampError("missing header, the table is empty")
    units = header_units(rows[0][1])

    # Samples by direction
    columns = units + 2
    samples = {direction: [] for direction in DIRECTIONS}
    order = []
    for line, fields in rows[1:]:
        if len(fields) != columns:
            raise RampError(f"line {line} has {len(fields)} columns, the header has {columns}")
        direction = fields[0]
        if direction not in samples:
            raise RampError(f"line {line}: direction {direction!r} is neither up nor down")
        if not order or order[-1] != direction:
            if direction in order:
                raise RampError(f"line {line}: the {direction} samples are split in two blocks")
            if direction == "down" and not order:
                raise RampError(f"line {line}: the down samples come before the up samples")
            order.append(direction)
        values = [number(fields[1], line, "vin")]
        values += [level(value, line, f"hit{index}", vdd) for index, value in enumerate(fields[2:])]
        samples[direction].append(values)

    # Rising ramp
    if len(samples["up"]) < MIN_SAMPLES:
        raise RampError(f"{len(samples['up'])} up samples, at least {MIN_SAMPLES} are needed")
    up = np.array(samples["up"])
    up_vin = up[:, 0]
    if np.any(np.diff(up_vin) <= 0):
        raise RampError("vin does not rise at every up sample")
    gaps(up_vin)

    # Falling ramp of a nominal run
    down = np.array(samples["down"]).reshape(-1, units + 1)
    down_vin = down[:, 0]
    if len(down) > 0:
        if len(down) < MIN_SAMPLES:
            raise RampError(f"{len(down)} down samples, at least {MIN_SAMPLES} are needed")
        if np.any(np.diff(down_vin) >= 0):
            raise RampError("vin does not fall at every down sample")
        retrace(up_vin, down_vin)

    return Ramp(units=units,
                up_vin=up_vin, up_hits=up[:, 1:] > vdd / 2,
                down_vin=down_vin, down_hits=down[:, 1:] > vdd / 2)


def gaps(vin):
    # A lost sample leaves one step longer than both of its neighbours
    steps = np.diff(vin)
    for index, step in enumerate(steps):
        neighbours = np.concatenate([steps[max(index - 1, 0):index], steps[index + 1:index + 2]])
        if len(neighbours) and np.all(step > GAP * neighbours):
            raise RampError(f"the up samples step {step * 1e3:.1f} mV from {vin[index]:.6f} V, "
                            f"over {GAP} times the steps beside it, a sample is missing")


def retrace(up_vin, down_vin):
    # The falling ramp may start at the top sample or one step below it
    expected = up_vin[::-1]
    if len(down_vin) == len(expected) - 1:
        expected = expected[1:]
    tolerance = RETRACE * np.min(np.diff(up_vin))
    if len(down_vin) != len(expected) or np.any(np.abs(down_vin - expected) > tolerance):
        raise RampError(f"the down samples ({len(down_vin)}) do not retrace the "
                        f"{len(up_vin)} up samples, a sample is missing or moved")


def read(path, vdd):
    path = Path(path)
    if not path.is_file():
        raise RampError(f"no ramp table {path}")
    try:
        return parse(path.read_text(), vdd)
    except RampError as error:
        raise RampError(f"{path}: {error}") from None


# ------------------------------------------------------------------
# Checks against vref
# ------------------------------------------------------------------

def window(ramp, vref):
    """The rising ramp must reach vref +- WINDOW within the step limits."""
    if not math.isfinite(vref):
        raise RampError(f"vref {vref} V is not a finite value")
    vin = ramp.up_vin
    tolerance = RETRACE * np.min(np.diff(vin))
    if vin[0] > vref - WINDOW + tolerance or vin[-1] < vref + WINDOW - tolerance:
        raise RampError(f"the ramp from {vin[0]:.6f} V to {vin[-1]:.6f} V does not reach "
                        f"vref {vref} V +-{WINDOW * 1e3:.0f} mV, a sample is missing at an end")

    distance = np.maximum(np.abs(vin[:-1] - vref), np.abs(vin[1:] - vref))
    limits = np.where(distance <= NEAR + tolerance, NEAR_STEP, FAR_STEP)
    steps = np.diff(vin)
    long = np.flatnonzero(steps > limits + tolerance)
    if len(long):
        index = long[0]
        raise RampError(f"the up samples step {steps[index] * 1e3:.1f} mV from "
                        f"{(vin[index] - vref) * 1e3:+.1f} mV about vref, more than "
                        f"{limits[index] * 1e3:.0f} mV, a sample is missing")


def polarity(ramp):
    """A unit's hit falls as vin rises when a falling step, wherever it is
    placed on the rising ramp, disagrees with fewer of its samples than any
    rising step. A glitch at an end costs a rising step one sample, so it
    does not invert a unit, and a unit that holds one state ties."""
    hits = ramp.up_hits.astype(int)
    samples = len(hits)
    before = np.concatenate([np.zeros((1, ramp.units), dtype=int), np.cumsum(hits, axis=0)])
    place = np.arange(samples + 1)[:, None]

    # A rising step at p disagrees with the 1s before p and the 0s from p
    # on, a falling step with every other sample
    rising = before + (samples - place) - (before[-1] - before)
    falls = np.count_nonzero(samples - rising.max(axis=0) < rising.min(axis=0))
    if falls > ramp.units / 2:
        raise RampError(f"hit falls as vin rises on {falls} of {ramp.units} units, "
                        f"the hit polarity is inverted")


# ------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------

@dataclass
class Crossings:
    points: np.ndarray       # input at each crossing, V
    censored: np.ndarray
    toggled: np.ndarray


def crossings(vin, states, ends=None):
    """Midpoint between the last False and the first sample of the final run of True.
    A censored unit is placed at ends, the window's (first, last) in sample order."""
    first, last = (vin[0], vin[-1]) if ends is None else ends
    samples = len(vin)
    changes = np.count_nonzero(np.diff(states.astype(int), axis=0), axis=0)
    below = np.where(~states, np.arange(samples)[:, None], -1)
    last_false = below.max(axis=0)

    # Censored only when True throughout or False at the last sample. A
    # unit at 1 on the first sample that drops back is a toggle, and its
    # final run still gives a trip inside the window.
    points = np.empty(states.shape[1])
    low = last_false < 0
    high = last_false == samples - 1
    inside = ~(low | high)
    points[low] = first
    points[high] = last
    points[inside] = (vin[last_false[inside]] + vin[last_false[inside] + 1]) / 2
    return Crossings(points=points, censored=low | high, toggled=changes > 1)


def rising_trips(ramp):
    return crossings(ramp.up_vin, ramp.up_hits)


def falling_trips(ramp):
    """Trips of the falling ramp, censored units at the same window ends as rising."""
    vin, hits = ramp.down_vin, ramp.down_hits
    if len(vin) == len(ramp.up_vin) - 1:
        # Starting one step below the top, the falling ramp follows the
        # top decision of the rising one, which is its first sample
        vin = np.concatenate([ramp.up_vin[-1:], vin])
        hits = np.concatenate([ramp.up_hits[-1:], hits])
    return crossings(vin, ~hits, (ramp.up_vin[-1], ramp.up_vin[0]))


def spread(offsets):
    sigma = float(np.std(offsets, ddof=1))
    return 0.0 if sigma < SPREAD_FLOOR else sigma


# ------------------------------------------------------------------
# Fit of Eq. 5
# ------------------------------------------------------------------
# n_H rises by the number of units that trip in each step, so its
# increments are multinomial over the bins (-inf, v0], (v0, v1], ...,
# (v_last, inf) of a normal of unknown centre and sigma.

@dataclass
class Fit:
    centre: float            # less vref, V
    sigma: float             # of the normal, V
    grid_sigma: float        # as the midpoint rule reads it on the ramp, V
    bounded: bool


def monotone(counts):
    """Least-squares non-decreasing fit of n_H, pooling adjacent violators."""
    blocks = []
    for count in counts.astype(float):
        blocks.append([count, 1])
        while len(blocks) > 1 and blocks[-2][0] > blocks[-1][0]:
            value, size = blocks.pop()
            blocks[-1] = [(blocks[-1][0] * blocks[-1][1] + value * size) / (blocks[-1][1] + size),
                          blocks[-1][1] + size]
    return np.concatenate([np.full(size, value) for value, size in blocks])


def bin_masses(edges, centre, sigma):
    """Normal probability of each bin between the sorted edges, -inf and inf added."""
    z = (np.concatenate([[-np.inf], edges, [np.inf]]) - centre) / sigma
    lower, upper = z[:-1], z[1:]
    # Upper tails above the centre, so that far bins keep their digits
    return np.where(lower > 0, ndtr(-lower) - ndtr(-upper), ndtr(upper) - ndtr(lower))


def bin_places(edges):
    """Where the midpoint rule puts a trip in each bin, the outer two at the ends."""
    return np.concatenate([edges[:1], (edges[:-1] + edges[1:]) / 2, edges[-1:]])


def grid_variance(edges, centre, sigma):
    """Variance of the trips of a normal as the midpoint rule reads them."""
    places = bin_places(edges)
    masses = bin_masses(edges, centre, sigma)
    mean = np.sum(masses * places)
    return float(np.sum(masses * (places - mean) ** 2))


def fit(vin, counts, units, vref):
    """Likelihood fit of Eq. 5 to n_H on the rising ramp."""
    scale = 1e3
    edges = (vin - vref) * scale
    increments = np.diff(np.concatenate([[0.0], monotone(counts), [units]]))
    occupied = increments > 0

    def cost(parameters):
        centre, log_sigma = parameters
        masses = bin_masses(edges, centre, math.exp(log_sigma))[occupied]
        return -np.sum(increments[occupied] * np.log(np.maximum(masses, 1e-300)))

    # Start from the binned moments, bounded by the finest step and the whole ramp
    places = bin_places(edges)
    smallest = float(np.min(np.diff(edges)))
    span = float(edges[-1] - edges[0])
    limits = [(edges[0] - span, edges[-1] + span),
              (math.log(1e-3 * smallest), math.log(10 * span))]
    centre = float(np.sum(increments * places) / units)
    deviation = math.sqrt(np.sum(increments * (places - centre) ** 2) / units)
    start = [centre, float(np.clip(math.log(max(deviation, smallest / 2)), *limits[1]))]
    result = minimize(cost, start, method="Nelder-Mead", bounds=limits,
                      options={"xatol": 1e-7, "fatol": 1e-11, "maxiter": 4000})
    if not (result.success and np.all(np.isfinite(result.x))):
        raise RampError(f"the fit of Eq. 5 did not converge: {result.message}")
    centre, log_sigma = (float(value) for value in result.x)
    bounded = any(min(abs(value - low), abs(value - high)) < 1e-6
                  for value, (low, high) in zip(result.x, limits))

    # sigma_mv is the sample deviation of the midpoints. The likelihood
    # sigma divides by N, so it is scaled to N - 1, and it is then read on
    # the same grid by the midpoint rule, which adds the quantisation
    # (about step^2 / 12 in variance) that sigma_mv carries.
    sigma = math.exp(log_sigma) * math.sqrt(units / (units - 1))
    grid_sigma = math.sqrt(grid_variance(edges, centre, sigma))
    return Fit(centre=centre / scale, sigma=sigma / scale, grid_sigma=grid_sigma / scale,
               bounded=bounded)


def effective_threshold(nth, units, vref, centre, sigma):
    """Eq. 7 with the fitted centre added to vref."""
    return math.sqrt(2) * sigma * erfinv(2 * (nth / units - 0.5)) + vref + centre


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def figures(ramp, vref):
    """Figures as (name, value) pairs in print order, and note lines. The
    falling-ramp figures are given only when the table has down rows."""
    window(ramp, vref)
    polarity(ramp)
    units = ramp.units

    # Trip points one unit at a time
    up = rising_trips(ramp)
    offsets = up.points - vref
    sigma = spread(offsets)
    censored = up.censored.copy()
    toggled = up.toggled.copy()
    if ramp.falling:
        down = falling_trips(ramp)
        censored |= down.censored
        toggled |= down.toggled
    values = [("sigma_mv", sigma * 1e3),
              ("mean_offset_mv", float(np.mean(offsets)) * 1e3),
              ("censored_units", int(np.count_nonzero(censored))),
              ("toggled_units", int(np.count_nonzero(toggled)))]
    notes = []
    if censored.any():
        notes.append(f"units beyond the ramp, placed at its ends: {listing(censored)}")
    if toggled.any():
        notes.append(f"units that change more than once in a direction: {listing(toggled)}")

    # Falling ramp of a nominal run
    if ramp.falling:
        values.append(("mean_offset_down_mv", float(np.mean(down.points - vref)) * 1e3))
        inside = ~censored
        if inside.any():
            memory = np.max(np.abs(up.points - down.points)[inside])
            values.append(("memory_mv_worst", float(memory) * 1e3))
        else:
            notes.append("every unit is beyond the ramp, so memory_mv_worst is left out")

    # Fit of n_H on the rising ramp
    counts = np.count_nonzero(ramp.up_hits, axis=1)
    between = int(np.count_nonzero((counts > 0) & (counts < units)))
    if sigma == 0:
        notes.append("every unit trips at the same rising sample, so sigma_mv is 0 and "
                     "the fit of Eq. 5 and its figures are left out")
        return values, notes
    if between < FIT_POINTS:
        notes.append(f"n_H lies between 0 and {units} at {between} rising samples, too few "
                     f"for the fit of Eq. 5, so its figures are left out")
        return values, notes
    result = fit(ramp.up_vin, counts, units, vref)
    values += [("fit_sigma_mv", result.grid_sigma * 1e3),
               ("fit_normal_sigma_mv", result.sigma * 1e3),
               ("fit_centre_mv", result.centre * 1e3),
               ("fit_sigma_error_pct", (result.grid_sigma - sigma) / sigma * 100)]
    if result.bounded:
        notes.append("the fit of Eq. 5 stopped at a bound of its centre or sigma")

    # Thresholds against Eq. 7
    thresholds = np.arange(LOWEST_NTH, units - MARGIN_NTH + 1)
    if len(thresholds) == 0:
        notes.append(f"{units} units leave no n_th from {LOWEST_NTH} to N - {MARGIN_NTH}, "
                     f"so threshold_error_sigma is left out")
        return values, notes
    reached = crossings(ramp.up_vin, counts[:, None] >= thresholds[None, :])
    expected = effective_threshold(thresholds, units, vref, result.centre, result.sigma)
    error = np.max(np.abs(reached.points - expected)) / result.sigma
    values.append(("threshold_error_sigma", float(error)))
    return values, notes


def listing(mask):
    return ", ".join(str(index) for index in np.flatnonzero(mask))


def analyse(path, vref, vdd):
    return figures(read(path, vdd), vref)


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def report(values, notes):
    lines = []
    for name, value in values:
        # Rounded first, so that a residue of -1e-17 prints as 0.0000
        text = str(value) if isinstance(value, int) else f"{round(value, 4) + 0.0:.4f}"
        lines.append(f"{name} = {text}")
    lines += [f"note: {note}" for note in notes]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sugra.analysis.ramp")
    parser.add_argument("table", type=Path, help="table written by the bank_ramp bench")
    parser.add_argument("--vref", type=float, required=True, help="reference input, V")
    parser.add_argument("--vdd", type=float, required=True, help="supply, V, hit threshold at half")
    args = parser.parse_args(argv)
    try:
        values, notes = analyse(args.table, args.vref, args.vdd)
    except RampError as error:
        sys.exit(f"ramp: {error}")
    print(report(values, notes))


if __name__ == "__main__":
    main()
