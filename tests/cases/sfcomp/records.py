# ------------------------------------------------------------------
# records.py    model tables of the joined block's bench
# ------------------------------------------------------------------

import numpy as np

from cases import banks

VREF       = banks.VREF
VDD        = banks.VDD
UNITS      = banks.UNITS
THRESHOLDS = (8, 16, 24)
SWING      = 0.05
ENERGY_FJ  = {"preset": 3300.0, "rise": 4700.0, "fall": 4300.0}


# ------------------------------------------------------------------
# Cycles
# ------------------------------------------------------------------

def ramp(offsets, steps=None):
    """(kinds, vin, hits) of a rising ramp through a bank of ideal units."""
    steps = banks.short_ramp() if steps is None else steps
    vin, hits, _, _ = banks.decisions(offsets, steps)
    return ["ramp"] * len(vin), vin, hits


def toggling(cycles=4):
    """(kinds, vin, hits) of a preset cycle and power cycles with every hit toggling."""
    vin = [VREF - SWING] + [VREF + SWING * (-1 if k % 2 else 1) for k in range(cycles)]
    hits = np.array([[value > VREF] * UNITS for value in vin])
    return ["preset"] + ["power"] * cycles, np.array(vin), hits


def energies(kinds, hits):
    """Energy in fJ of each cycle, a rising decision drawing more than a falling one."""
    values = []
    for index, kind in enumerate(kinds):
        if kind == "preset":
            values.append(ENERGY_FJ["preset"])
        else:
            values.append(ENERGY_FJ["rise" if hits[index].any() else "fall"])
    return np.array(values)


# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

def header(units=UNITS, thresholds=THRESHOLDS):
    names = ["kind", "cycle", "vin", "energy_fj"] + [f"hit{k}" for k in range(units)]
    for nth in thresholds:
        names += [f"n{nth}_count{bit}" for bit in range(5)] + [f"n{nth}_out"]
    return names


def lines(kinds, vin, hits, counts=None, outs=None, energy=None, thresholds=THRESHOLDS,
          vdd=VDD):
    """Table lines, header first. counts and outs default to what the hits
    give, and each may be a dict of n_th to values a cycle to override."""
    hits = np.asarray(hits, dtype=bool)
    units = hits.shape[1]
    total = np.count_nonzero(hits, axis=1)
    energy = energies(kinds, hits) if energy is None else energy
    counts = counts or {}
    outs = outs or {}
    level = {True: f"{banks.HIGH * vdd:.4f}", False: f"{banks.LOW * vdd:.4f}"}
    rows = [" ".join(header(units, thresholds))]
    for cycle, kind in enumerate(kinds):
        fields = [kind, str(cycle), f"{vin[cycle]:.6f}", f"{energy[cycle]:.3f}"]
        fields += [level[bool(hit)] for hit in hits[cycle]]
        for nth in thresholds:
            count = counts.get(nth, total)[cycle]
            out = outs.get(nth, (total >= nth).astype(int))[cycle]
            fields += [f"{vdd if count >> bit & 1 else 0:g}" for bit in range(5)]
            fields.append(f"{vdd if out else 0:g}")
        rows.append(" ".join(fields))
    return rows


def text(*arguments, **options):
    return "\n".join(lines(*arguments, **options)) + "\n"
