# ------------------------------------------------------------------
# ramp.py    trip points and offsets from the bank ramp
# ------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit
from scipy.special import erf, erfinv

DIRECTIONS  = ("up", "down")
MIN_SAMPLES = 3          # per direction
MIN_UNITS   = 2
FIT_POINTS  = 2          # samples with 0 < n_H < N, one per free parameter
RETRACE     = 0.1        # allowed vin mismatch between directions, in smallest steps
LOWEST_NTH  = 6
MARGIN_NTH  = 5          # highest n_th is N less this


class RampError(Exception):
    pass


# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

@dataclass
class Ramp:
    units: int
    up_vin: np.ndarray
    up_hits: np.ndarray      # samples by units, True for hit = 1
    down_vin: np.ndarray
    down_hits: np.ndarray


def number(text, line, column):
    try:
        value = float(text)
    except ValueError:
        raise RampError(f"line {line}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RampError(f"line {line}: {column} is {text}, not a finite value")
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
            order.append(direction)
        values = [number(fields[1], line, "vin")]
        values += [number(value, line, f"hit{index}") for index, value in enumerate(fields[2:])]
        samples[direction].append(values)

    # Checks on each direction
    for direction, values in samples.items():
        if len(values) < MIN_SAMPLES:
            raise RampError(f"{len(values)} {direction} samples, at least {MIN_SAMPLES} are needed")
    arrays = {direction: np.array(values) for direction, values in samples.items()}
    up_vin = arrays["up"][:, 0]
    down_vin = arrays["down"][:, 0]
    if np.any(np.diff(up_vin) <= 0):
        raise RampError("vin does not rise at every up sample")
    if np.any(np.diff(down_vin) >= 0):
        raise RampError("vin does not fall at every down sample")
    retrace(up_vin, down_vin)

    return Ramp(units=units,
                up_vin=up_vin, up_hits=arrays["up"][:, 1:] > vdd / 2,
                down_vin=down_vin, down_hits=arrays["down"][:, 1:] > vdd / 2)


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
# Crossings
# ------------------------------------------------------------------

@dataclass
class Crossings:
    points: np.ndarray       # input at each crossing, V
    censored: np.ndarray
    toggled: np.ndarray


def crossings(vin, states):
    """Midpoint between the last False and the first sample of the final run of True."""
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
    points[low] = vin[0]
    points[high] = vin[-1]
    points[inside] = (vin[last_false[inside]] + vin[last_false[inside] + 1]) / 2
    return Crossings(points=points, censored=low | high, toggled=changes > 1)


# ------------------------------------------------------------------
# Fit of Eq. 5
# ------------------------------------------------------------------

def probability(vin, centre, sigma):
    return 0.5 + 0.5 * erf((vin - centre) / (math.sqrt(2) * sigma))


def fit(vin, counts, units, vref, centre, sigma):
    """Sigma and centre (V, centre less vref) of Eq. 5 fitted to n_H / N."""
    scale = 1e3
    try:
        (centre_mv, sigma_mv), _ = curve_fit(
            probability, (vin - vref) * scale, counts / units,
            p0=[centre * scale, sigma * scale],
            bounds=([-np.inf, 1e-6], [np.inf, np.inf]))
    except (RuntimeError, ValueError) as error:
        raise RampError(f"the fit of Eq. 5 failed: {error}") from None
    return float(centre_mv) / scale, float(sigma_mv) / scale


def effective_threshold(nth, units, vref, centre, sigma):
    """Eq. 7 with the fitted centre added to vref."""
    return math.sqrt(2) * sigma * erfinv(2 * (nth / units - 0.5)) + vref + centre


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def figures(ramp, vref):
    """Figures as (name, value) pairs in print order, and note lines."""
    if not math.isfinite(vref):
        raise RampError(f"vref {vref} V is not a finite value")
    if not ramp.up_vin[0] < vref < ramp.up_vin[-1]:
        raise RampError(f"vref {vref} V lies outside the ramp from {ramp.up_vin[0]} V "
                        f"to {ramp.up_vin[-1]} V")
    units = ramp.units
    up = crossings(ramp.up_vin, ramp.up_hits)
    down = crossings(ramp.down_vin, ~ramp.down_hits)
    up_offsets = up.points - vref
    down_offsets = down.points - vref

    # Trip points one unit at a time
    sigma = float(np.std(up_offsets, ddof=1))
    mean_up = float(np.mean(up_offsets))
    mean_down = float(np.mean(down_offsets))
    worse = mean_down if abs(mean_down) > abs(mean_up) else mean_up
    memory = float(np.max(np.abs(up_offsets - down_offsets)))
    censored = up.censored | down.censored
    toggled = up.toggled | down.toggled
    values = [("sigma_mv", sigma * 1e3),
              ("mean_offset_mv", worse * 1e3),
              ("mean_offset_up_mv", mean_up * 1e3),
              ("mean_offset_down_mv", mean_down * 1e3),
              ("memory_mv_worst", memory * 1e3),
              ("censored_units", int(np.count_nonzero(censored))),
              ("toggled_units", int(np.count_nonzero(toggled)))]
    notes = []
    if censored.any():
        notes.append(f"units beyond the ramp, placed at its ends: {listing(censored)}")
    if toggled.any():
        notes.append(f"units that change more than once in a direction: {listing(toggled)}")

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
    centre, fit_sigma = fit(ramp.up_vin, counts, units, vref, mean_up, sigma)
    values += [("fit_sigma_mv", fit_sigma * 1e3),
               ("fit_centre_mv", centre * 1e3),
               ("fit_sigma_error_pct", (fit_sigma - sigma) / sigma * 100)]

    # Thresholds against Eq. 7
    thresholds = np.arange(LOWEST_NTH, units - MARGIN_NTH + 1)
    if len(thresholds) == 0:
        notes.append(f"{units} units leave no n_th from {LOWEST_NTH} to N - {MARGIN_NTH}, "
                     f"so threshold_error_sigma is left out")
        return values, notes
    reached = crossings(ramp.up_vin, counts[:, None] >= thresholds[None, :])
    expected = effective_threshold(thresholds, units, vref, centre, fit_sigma)
    error = np.max(np.abs(reached.points - expected)) / fit_sigma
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
