# ------------------------------------------------------------------
# kickback.py    input disturbance of the bank from its trace
# ------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

TRACE   = "kickback.txt"
COLUMNS = ("time", "v(clk)", "v(src)", "v(vin_r)", "v(vin_c)")

PERIOD  = 10e-9
FIRST   = 5e-9     # first rising clk edge
SETTLE  = 1        # cycles left out before the window
CYCLES  = 10       # cycles read
BEFORE  = 0.1e-9   # the floating level is read this long before an edge


class KickbackError(Exception):
    pass


# ------------------------------------------------------------------
# Trace
# ------------------------------------------------------------------

def read_trace(path):
    """Columns of the bench's trace as arrays, by name."""
    path = Path(path)
    if not path.is_file():
        raise KickbackError(f"no trace {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise KickbackError(f"{path.name} is empty")
    names = tuple(word.lower() for word in lines[0].split())
    if names != COLUMNS:
        raise KickbackError(f"{path.name} has columns {' '.join(names)}, "
                            f"not {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise KickbackError(f"{path.name} line {number} has {len(words)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise KickbackError(f"{path.name} line {number} does not parse") from None
        if not all(math.isfinite(value) for value in values):
            raise KickbackError(f"{path.name} line {number} is not finite")
        rows.append(values)
    table = np.array(rows)
    if len(table) < 2 or np.any(np.diff(table[:, 0]) < 0):
        raise KickbackError(f"{path.name} holds fewer than two timepoints or goes back in time")
    return {name: table[:, k] for k, name in enumerate(COLUMNS)}


# ------------------------------------------------------------------
# Peaks
# ------------------------------------------------------------------

def window(trace):
    """Start and end of the cycles read, s."""
    start = FIRST + SETTLE * PERIOD
    end = start + CYCLES * PERIOD
    if trace["time"][-1] < end:
        raise KickbackError(f"the trace ends at {trace['time'][-1] * 1e9:.2f} ns, "
                            f"before the {CYCLES} cycles read end at {end * 1e9:.2f} ns")
    return start, end


def peak(time, departure, start, end):
    """(largest departure in magnitude, with its sign, and its time) in the window."""
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        raise KickbackError("no timepoint in the window")
    times, values = time[inside], departure[inside]
    k = int(np.argmax(np.abs(values)))
    return float(values[k]), float(times[k])


def figures(trace):
    start, end = window(trace)
    time = trace["time"]
    resistive, at = peak(time, trace["v(vin_r)"] - trace["v(src)"], start, end)

    # The floating input settles about 10 mV in the first cycle, once,
    # so it is read against its level before the window's first edge.
    level = float(np.interp(start - BEFORE, time, trace["v(vin_c)"]))
    floating, floating_at = peak(time, trace["v(vin_c)"] - level, start, end)
    drift = float(np.interp(end - BEFORE, time, trace["v(vin_c)"])) - level
    return {"kickback_mv":            abs(resistive) * 1e3,
            "kickback_signed_mv":     resistive * 1e3,
            "kickback_at_ns":         at * 1e9,
            "kickback_float_mv":      abs(floating) * 1e3,
            "kickback_float_at_ns":   floating_at * 1e9,
            "kickback_float_drift_mv": drift * 1e3}


# ------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        folder = Path(argv[0])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("kickback: give the run folder, or run under signoff", file=sys.stderr)
        return 2
    try:
        values = figures(read_trace(folder / TRACE))
    except KickbackError as error:
        print(f"kickback: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
