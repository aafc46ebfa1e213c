# ------------------------------------------------------------------
# banks.py    numpy model of the bank ramp table
# ------------------------------------------------------------------

import math

import numpy as np
from scipy.special import erfinv

VREF  = 0.9
VDD   = 1.8
UNITS = 31
SIGMA = 0.015
HIGH  = 0.98     # hit levels as fractions of vdd
LOW   = 0.02


# ------------------------------------------------------------------
# Ramps
# ------------------------------------------------------------------
# Inputs less vref in V, rising. The short form takes 14 mV steps
# beyond 60 mV and 8 mV steps within, 26 samples in all.

def short_ramp():
    outer = np.linspace(-0.130, -0.060, 6)
    inner = np.linspace(-0.060, 0.060, 16)
    return np.concatenate([outer[:-1], inner, -outer[-2::-1]])


def long_ramp():
    return np.arange(-130, 131) * 1e-3


# ------------------------------------------------------------------
# Offsets
# ------------------------------------------------------------------

def drawn(seed, sigma=SIGMA, mean=0.0, units=UNITS):
    return mean + sigma * np.random.default_rng(seed).standard_normal(units)


def quantiles(sigma=SIGMA, units=UNITS):
    """Offsets at which Eq. 5 gives (k + 1/2) / N, k from 0 to N - 1."""
    levels = (np.arange(units) + 0.5) / units
    return math.sqrt(2) * sigma * erfinv(2 * (levels - 0.5))


# ------------------------------------------------------------------
# Bank
# ------------------------------------------------------------------

def decisions(offsets, steps, memory=0.0, vref=VREF, falling=False):
    """Hits of the rising ramp and, for a nominal run, of the falling
    ramp that starts one step below the top, samples by units."""
    trips = vref + np.asarray(offsets, dtype=float)
    memory = np.broadcast_to(np.asarray(memory, dtype=float), trips.shape)
    up = vref + np.asarray(steps)
    down = up[-2::-1] if falling else up[:0]

    # memory is the trip after a 0 less the trip after a 1, and each
    # previous decision moves the trip half of it
    state = np.zeros(trips.shape, dtype=bool)
    hits = []
    for vin in np.concatenate([up, down]):
        state = vin > trips + np.where(state, -memory / 2, memory / 2)
        hits.append(state)
    hits = np.array(hits).reshape(-1, len(trips))
    return up, hits[:len(up)], down, hits[len(up):]


def table(up, up_hits, down, down_hits, vdd=VDD):
    units = up_hits.shape[1]
    levels = {True: f"{HIGH * vdd:.4f}", False: f"{LOW * vdd:.4f}"}
    lines = ["direction vin " + " ".join(f"hit{index}" for index in range(units))]
    for direction, vin, hits in (("up", up, up_hits), ("down", down, down_hits)):
        for value, row in zip(vin, hits):
            lines.append(f"{direction} {value:.9f} " + " ".join(levels[bool(hit)] for hit in row))
    return "\n".join(lines) + "\n"


def write(path, offsets, steps=None, memory=0.0, toggles=(), inverted=(), falling=False,
          vref=VREF, vdd=VDD):
    """Table of a bank with ideal comparators. toggles holds (direction, sample, unit)
    triples whose hit is inverted, inverted the units whose hit is inverted throughout.
    falling adds the falling ramp of a nominal run."""
    steps = short_ramp() if steps is None else steps
    up, up_hits, down, down_hits = decisions(offsets, steps, memory, vref, falling)
    flipped = {"up": up_hits, "down": down_hits}
    for direction, sample, unit in toggles:
        flipped[direction][sample, unit] = ~flipped[direction][sample, unit]
    for hits in flipped.values():
        hits[:, list(inverted)] = ~hits[:, list(inverted)]
    path.write_text(table(up, up_hits, down, down_hits, vdd))
    return path
