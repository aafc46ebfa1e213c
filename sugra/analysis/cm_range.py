# ------------------------------------------------------------------
# cm_range.py    common-mode range figures of the unit
# ------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

LEVELS         = tuple(round(0.5 + 0.1*index, 1) for index in range(10))
OPERATING      = 0.9
DECISION_LIMIT = 3.5
TRIP_LIMIT     = 5.0
LATE_FACTOR    = math.log(1e6)

TAG    = "cm_step"
FIELDS = ("vref", "trip_prev0_mv", "trip_prev1_mv",
          "rise_1mv_ps", "rise_0p1mv_ps", "fall_1mv_ps", "fall_0p1mv_ps",
          "preset_errors", "bracket_errors", "timing_errors")
COUNTS = ("preset_errors", "bracket_errors", "timing_errors")

RUN_TAG    = "cm_sweep"
RUN_FIELDS = ("vref_from", "vref_to")


class CmRangeError(Exception):
    pass


# ------------------------------------------------------------------
# Decision time
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Direction:
    name:       str
    t_1mv_ps:   float
    t_0p1mv_ps: float

    @property
    def tau_ps(self):
        return (self.t_0p1mv_ps - self.t_1mv_ps) / math.log(10)

    @property
    def bound_ps(self):
        return self.t_1mv_ps + self.tau_ps * LATE_FACTOR


def slower(first, second):
    if second.bound_ps > first.bound_ps:
        return second
    return first


# ------------------------------------------------------------------
# Steps of the sweep
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Step:
    vref:  float
    trips: tuple = None
    rise:  Direction = None
    fall:  Direction = None

    @property
    def trip_error_mv(self):
        if self.trips is None:
            return None
        return max(abs(trip) for trip in self.trips)

    @property
    def timed(self):
        # A tau that is not positive means hit moved before the latch
        # resolved, so the bound would read low. The step counts as
        # not timed.
        return (self.rise is not None and self.fall is not None
                and self.rise.tau_ps > 0 and self.fall.tau_ps > 0)

    @property
    def slower(self):
        if not self.timed:
            return None
        return slower(self.rise, self.fall)

    @property
    def decision_ns(self):
        if not self.timed:
            return None
        return self.slower.bound_ps / 1e3

    @property
    def holds(self):
        return (self.trip_error_mv is not None and self.trip_error_mv <= TRIP_LIMIT
                and self.decision_ns is not None and self.decision_ns <= DECISION_LIMIT)


def parse_line(line):
    words = line.split()
    if not words or words[0] != TAG or len(words) != 1 + 2*len(FIELDS):
        raise CmRangeError(f"garbled step line: {line.strip()}")
    keys = words[1::2]
    if tuple(keys) != FIELDS:
        raise CmRangeError(f"step line has fields {' '.join(keys)}")
    values = {}
    for key, text in zip(keys, words[2::2]):
        try:
            value = float(text)
        except ValueError:
            raise CmRangeError(f"{key} is not a number in: {line.strip()}") from None
        if not math.isfinite(value):
            raise CmRangeError(f"{key} is {text} in: {line.strip()}")
        values[key] = value
    for key in COUNTS:
        if values[key] < 0 or values[key] != int(values[key]):
            raise CmRangeError(f"{key} is not a count in: {line.strip()}")

    vref = values["vref"]
    trips = rise = fall = None
    if values["preset_errors"] == 0 and values["bracket_errors"] == 0:
        trips = (values["trip_prev0_mv"], values["trip_prev1_mv"])
        if values["timing_errors"] == 0:
            times = [values[key] for key in FIELDS[3:7]]
            if min(times) <= 0:
                raise CmRangeError(f"timed step at {vref} V has a time of zero or less")
            rise = Direction("rise", values["rise_1mv_ps"], values["rise_0p1mv_ps"])
            fall = Direction("fall", values["fall_1mv_ps"], values["fall_0p1mv_ps"])
    return Step(vref, trips, rise, fall)


def parse_run(line):
    words = line.split()
    if len(words) != 1 + 2*len(RUN_FIELDS) or tuple(words[1::2]) != RUN_FIELDS:
        raise CmRangeError(f"garbled sweep line: {line.strip()}")
    try:
        ends = tuple(round(float(text), 3) for text in words[2::2])
    except ValueError:
        raise CmRangeError(f"sweep line has an end that is not a number: {line.strip()}") from None
    if ends == (LEVELS[0], LEVELS[-1]):
        return LEVELS
    if ends == (OPERATING, OPERATING):
        return (OPERATING,)
    raise CmRangeError(f"run from vref {ends[0]} V to {ends[1]} V is neither the sweep"
                       f" nor {OPERATING} V alone")


def run_levels(text):
    # A log from before the deck printed its cm_sweep line holds the
    # whole sweep.
    lines = [line for line in text.splitlines() if line.split()[:1] == [RUN_TAG]]
    if not lines:
        return LEVELS
    if len(lines) > 1:
        raise CmRangeError(f"{len(lines)} sweep lines in one run")
    return parse_run(lines[0])


def parse(text):
    levels = run_levels(text)
    steps = {}
    for line in text.splitlines():
        if not line.strip().startswith(TAG):
            continue
        step = parse_line(line)
        level = round(step.vref, 3)
        if level not in LEVELS:
            raise CmRangeError(f"step at vref {step.vref} V is not on the sweep")
        if level not in levels:
            raise CmRangeError(f"step at vref {step.vref} V is outside the run")
        if level in steps:
            raise CmRangeError(f"two steps at vref {level} V")
        steps[level] = step
    missing = [level for level in levels if level not in steps]
    if missing:
        raise CmRangeError("no step at vref " + ", ".join(f"{level} V" for level in missing))
    return [steps[level] for level in levels]


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def common_mode_range(steps):
    levels = [round(step.vref, 3) for step in steps]
    if levels != list(LEVELS):
        raise CmRangeError("steps do not cover the sweep in order")
    centre = levels.index(OPERATING)
    if not steps[centre].holds:
        return None
    low = high = centre
    while low > 0 and steps[low - 1].holds:
        low -= 1
    while high < len(steps) - 1 and steps[high + 1].holds:
        high += 1
    return steps[low].vref, steps[high].vref


def figures(steps):
    # The range needs the whole sweep, and the operating level alone
    # gives only the figures of its own step.
    values = {}
    levels = [round(step.vref, 3) for step in steps]
    if levels != [OPERATING]:
        span = common_mode_range(steps)
        if span is None:
            values["cm_empty"] = 1
        else:
            values["cm_empty"] = 0
            values["cm_low_v"], values["cm_high_v"] = span

    centre = steps[levels.index(OPERATING)]
    if centre.decision_ns is not None:
        values["decision_ns_at_0p9"] = centre.decision_ns

    errors = [step.trip_error_mv for step in steps if step.trip_error_mv is not None]
    if errors:
        values["trip_error_mv_worst"] = max(errors)
    values["untripped_steps"] = len(steps) - len(errors)
    values["untimed_steps"] = sum(1 for step in steps if not step.timed)
    return values


def cell(value, width, digits):
    if value is None:
        return f"{'-':>{width}}"
    return f"{value:{width}.{digits}f}"


def table(steps):
    lines = ["vref_v  trip0_mv  trip1_mv  rise_ps  rise_tau  rise_bound"
             "  fall_ps  fall_tau  fall_bound  decision_ns  holds"]
    for step in steps:
        trips = step.trips or (None, None)
        columns = [cell(step.vref, 6, 2), cell(trips[0], 8, 3), cell(trips[1], 8, 3)]
        for direction in (step.rise, step.fall):
            columns += [cell(direction and direction.t_1mv_ps, 7, 1),
                        cell(direction and direction.tau_ps, 8, 1),
                        cell(direction and direction.bound_ps, 10, 1)]
        columns += [cell(step.decision_ns, 11, 4), f"{'yes' if step.holds else 'no':>5}"]
        lines.append("  ".join(columns))
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        log = Path(argv[0])
    elif "SIGNOFF_DIR" in os.environ:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("cm_range: give the run log, or run under signoff", file=sys.stderr)
        return 2
    try:
        steps = parse(log.read_text())
        values = figures(steps)
    except (OSError, CmRangeError) as error:
        print(f"cm_range: {error}", file=sys.stderr)
        return 1

    for line in table(steps):
        print(line)
    formats = {"cm_low_v": ".1f", "cm_high_v": ".1f", "decision_ns_at_0p9": ".4f",
               "trip_error_mv_worst": ".3f"}
    for name, value in values.items():
        print(f"{name} = {value:{formats.get(name, 'd')}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
