# ------------------------------------------------------------------
# timing.py    bank decision time and the whole cycle
# ------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

from sugra.analysis.cm_range import Direction, slower

PERIOD_NS     = 10.0
UNITS         = 31
PRESET_UV     = 50000.0
RESOLUTION_UV = 2.0
OVERDRIVES_UV = (1000.0, 100.0)
DIRECTIONS    = ("rise", "fall")

# ngspice echoes six significant digits
PRINTED = 1e-5

PASS_FIELDS = ("direction", "pass", "trial_uv", "wrong_presets", "decided")
TRIP_FIELDS = ("direction", "trip_uv", "width_uv", "broken")
EDGE_FIELDS = ("direction", "overdrive_uv", "trial_uv", "wrong_presets", "decided",
               "glitches", "buffer_ps", "last_ps", "latest")
LOAD_FIELDS = ("pin_ff", "wire_ff")

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
WORST  = re.compile(r"^\s*worst slack(?: max)?\s+" + NUMBER + r"\s*$", re.MULTILINE)
ARRIVAL_LINE = re.compile(r"^\s*" + NUMBER + r"\s+data arrival time\s*$", re.MULTILINE)
INPUT_LINE   = re.compile(r"^\s*" + NUMBER + r"\s+" + NUMBER + r"\s+[v^]\s+input external delay\s*$",
                          re.MULTILINE)
SLACK_LINE   = re.compile(r"^\s*" + NUMBER + r"\s+slack \((?:MET|VIOLATED)\)\s*$", re.MULTILINE)
PORT = re.compile(r"^hit\[(\d+)\]$")


class TimingError(Exception):
    pass


# ------------------------------------------------------------------
# ngspice record
# ------------------------------------------------------------------

def count(value, key):
    if value != int(value) or value < 0:
        raise TimingError(f"{key} is not a count: {value}")
    return int(value)


def fields(line, tag, keys):
    words = line.split()
    if len(words) != 1 + 2*len(keys) or words[0] != tag or tuple(words[1::2]) != keys:
        raise TimingError(f"garbled {tag} line: {line.strip()}")
    values = {}
    for key, text in zip(keys, words[2::2]):
        try:
            value = float(text)
        except ValueError:
            raise TimingError(f"{key} is not a number in: {line.strip()}") from None
        if not math.isfinite(value):
            raise TimingError(f"{key} is {text} in: {line.strip()}")
        values[key] = value
    return values


def close(printed, exact, scale=1.0):
    return abs(printed - exact) <= PRINTED*max(abs(exact), scale)


@dataclass(frozen=True)
class Side:
    name:      str
    trip_uv:   float
    timing:    Direction
    buffer_ps: float
    latest:    int


def records(text):
    """The deck's pass, trip and edge lines, by direction."""
    found = {name: {"passes": [], "trips": [], "edges": []} for name in DIRECTIONS}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("timing_"):
            continue
        tag = words[0]
        if tag == "timing_pass":
            values, group = fields(line, tag, PASS_FIELDS), "passes"
        elif tag == "timing_trip":
            values, group = fields(line, tag, TRIP_FIELDS), "trips"
        elif tag == "timing_edge":
            values, group = fields(line, tag, EDGE_FIELDS), "edges"
        else:
            continue
        index = values["direction"]
        if index not in (0, 1):
            raise TimingError(f"no direction {index} in: {line.strip()}")
        found[DIRECTIONS[int(index)]][group].append(values)
    return found


def bisection(name, passes, trips):
    """Trip point in uV from vref, after replaying the deck's bisection.

    Pass 0 is the far end of the bracket. The near end is the preset
    level, where every preset cycle of the run is a decision.
    """
    sign = 1 if name == "rise" else -1
    if not passes:
        raise TimingError(f"{name}: no bisection pass in the ngspice output")
    if len(trips) != 1:
        raise TimingError(f"{name}: {len(trips)} trip lines, one expected")
    off, on = -sign*PRESET_UV, sign*PRESET_UV
    for index, step in enumerate(passes):
        if step["pass"] != index:
            raise TimingError(f"{name}: pass {step['pass']:g} stands where pass {index} belongs")
        trial = on if index == 0 else (off + on)/2
        if not close(step["trial_uv"], trial, 1.0):
            raise TimingError(f"{name}: pass {index} tried {step['trial_uv']:g} uV, "
                              f"the bisection gives {trial:g} uV")
        wrong = count(step["wrong_presets"], "wrong_presets")
        decided = count(step["decided"], "decided")
        if wrong:
            raise TimingError(f"{name}: the preset cycle of pass {index} left {wrong} "
                              f"latches in the other state")
        if decided > UNITS:
            raise TimingError(f"{name}: pass {index} counts {decided} hits of {UNITS}")
        if index == 0:
            if decided != UNITS:
                raise TimingError(f"{name}: the bisection does not bracket, only {decided} "
                                  f"of {UNITS} hits move at {on:g} uV")
            continue
        if decided == UNITS:
            on = trial
        else:
            off = trial
    if abs(on - off) > RESOLUTION_UV*(1 + PRINTED):
        raise TimingError(f"{name}: the bisection ends {abs(on - off):g} uV wide")
    trip = trips[0]
    if count(trip["broken"], "broken"):
        raise TimingError(f"{name}: the deck broke off its bisection")
    if not close(trip["trip_uv"], (off + on)/2, 1.0):
        raise TimingError(f"{name}: trip point {trip['trip_uv']:g} uV, the passes give "
                          f"{(off + on)/2:g} uV")
    return (off + on)/2


def decision_times(name, edges, trip_uv):
    sign = 1 if name == "rise" else -1
    times = []
    for overdrive in OVERDRIVES_UV:
        found = [edge for edge in edges if close(edge["overdrive_uv"], overdrive)]
        if not found:
            raise TimingError(f"{name}: no hit edge at {overdrive/1e3:g} mV of overdrive")
        if len(found) > 1:
            raise TimingError(f"{name}: {len(found)} cycles at {overdrive/1e3:g} mV of overdrive")
        edge = found[0]
        if not close(edge["trial_uv"], trip_uv + sign*overdrive, 1.0):
            raise TimingError(f"{name}: the {overdrive/1e3:g} mV cycle ran at "
                              f"{edge['trial_uv']:g} uV, not {trip_uv + sign*overdrive:g} uV")
        wrong = count(edge["wrong_presets"], "wrong_presets")
        decided = count(edge["decided"], "decided")
        if wrong or decided != UNITS or edge["last_ps"] <= 0:
            raise TimingError(f"{name}: no hit edge at {overdrive/1e3:g} mV of overdrive "
                              f"({wrong} presets wrong, {decided} of {UNITS} hits moved)")
        glitches = count(edge["glitches"], "glitches")
        if glitches:
            raise TimingError(f"{name}: {glitches} hits cross vdd/2 more than once at "
                              f"{overdrive/1e3:g} mV of overdrive")
        times.append(edge)
    if len(edges) != len(OVERDRIVES_UV):
        raise TimingError(f"{name}: {len(edges)} timed cycles, {len(OVERDRIVES_UV)} expected")
    # tau holds only if one unit is the latest in both cycles. Another
    # unit that is later at 1 mV alone would shorten tau and the bound.
    if times[0]["latest"] != times[1]["latest"]:
        raise TimingError(f"{name}: unit {times[0]['latest']:g} is the latest at 1 mV and unit "
                          f"{times[1]['latest']:g} at 0.1 mV")
    timing = Direction(name, times[0]["last_ps"], times[1]["last_ps"])
    # A tau that is not positive means hit moved before the latch had
    # resolved, and its bound would read low.
    if timing.tau_ps <= 0:
        raise TimingError(f"{name}: tau is {timing.tau_ps:.2f} ps, not positive")
    return timing, times[0]


def sides(text):
    """Rise and fall of the bank, each checked whole."""
    found = records(text)
    result = []
    for name in DIRECTIONS:
        group = found[name]
        trip_uv = bisection(name, group["passes"], group["trips"])
        timing, first = decision_times(name, group["edges"], trip_uv)
        result.append(Side(name, trip_uv, timing, first["buffer_ps"], int(first["latest"])))
    return result


# ------------------------------------------------------------------
# OpenSTA record
# ------------------------------------------------------------------

def loads(text):
    """Routed load of every hit pin of the logic, fF, by bit."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("hit_load "):
            continue
        words = line.split()
        if len(words) != 6 or (words[2], words[4]) != LOAD_FIELDS:
            raise TimingError(f"garbled hit_load line: {line.strip()}")
        match = PORT.match(words[1])
        if not match:
            raise TimingError(f"hit_load names no hit bit: {line.strip()}")
        values = []
        for text_value in (words[3], words[5]):
            try:
                value = float(text_value)
            except ValueError:
                raise TimingError(f"hit_load value is not a number: {line.strip()}") from None
            if not math.isfinite(value) or value < 0:
                raise TimingError(f"hit_load value out of range: {line.strip()}")
            values.append(value)
        bit = int(match.group(1))
        if bit in found:
            raise TimingError(f"two loads for hit[{bit}]")
        if values[0] <= 0:
            raise TimingError(f"hit[{bit}] reaches no logic input pin")
        found[bit] = values[0] + values[1]
    missing = [bit for bit in range(UNITS) if bit not in found]
    if missing:
        raise TimingError("no routed load for hit[" + "], hit[".join(map(str, missing)) + "]")
    extra = sorted(set(found) - set(range(UNITS)))
    if extra:
        raise TimingError(f"loads for hit bits beyond {UNITS - 1}: {extra}")
    return [found[bit] for bit in range(UNITS)]


def setup(text, input_ns):
    """Worst setup slack, and the arrival at the out register and the
    logic's share of it, ns.

    The path to the out register must start from hit with the given
    input delay, so that a delay the SDC did not take is caught.
    """
    worst = [float(value) for value in WORST.findall(text)]
    if len(worst) != 1:
        raise TimingError(f"{len(worst)} worst slack lines in the OpenSTA report, one expected")
    arrival = [float(value) for value in ARRIVAL_LINE.findall(text)]
    slack = [float(value) for value in SLACK_LINE.findall(text)]
    start = [(float(delay), float(time)) for delay, time in INPUT_LINE.findall(text)]
    # A full path report gives the arrival twice, the second time
    # negated in the sum that ends in the slack.
    if (len(arrival) != 2 or len(slack) != 1 or len(start) != 1
            or abs(arrival[0] + arrival[1]) > 1e-4):
        raise TimingError("the OpenSTA report holds no single path from hit to the out register")
    delay, time = start[0]
    if abs(delay - input_ns) > 1e-4:
        raise TimingError(f"the path to the out register starts {delay:g} ns after the clock, "
                          f"not at the decision time {input_ns:g} ns")
    if slack[0] < worst[0] - 1e-4:
        raise TimingError(f"the out register's slack {slack[0]:g} ns is below the worst "
                          f"{worst[0]:g} ns")
    return worst[0], arrival[0], arrival[0] - time


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def total(slack_ns):
    return PERIOD_NS - slack_ns


SDC_DELAY = re.compile(r"^\s*set\s+::hit_input_delay\s+(\S+)\s*$", re.MULTILINE)


def sdc_delay(text):
    """The hit input delay that the logic is signed off with, ns."""
    found = SDC_DELAY.findall(text)
    if len(found) != 1:
        raise TimingError(f"{len(found)} settings of hit_input_delay in the SDC, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise TimingError(f"hit_input_delay is not a number: {found[0]}") from None
    if not math.isfinite(value) or value <= 0:
        raise TimingError(f"hit_input_delay is {found[0]}")
    return value


def decision(sides_found):
    rise, fall = sides_found
    return slower(rise.timing, fall.timing)


def figures(sides_found, routed, logic, signed_ns):
    """Printed figures, the row's first, then the details."""
    rise, fall = sides_found
    worst = decision(sides_found)
    slack_ns, arrival_ns, logic_ns = logic
    values = {
        "total_ns":       total(slack_ns),
        "decision_ns":    worst.bound_ps/1e3,
        "hit_margin_ns":  signed_ns - worst.bound_ps/1e3,
        "tau_ps":         worst.tau_ps,
        "rise_bound_ns":  rise.timing.bound_ps/1e3,
        "fall_bound_ns":  fall.timing.bound_ps/1e3,
        "out_arrival_ns": arrival_ns,
        "logic_ns":       logic_ns,
        "routed_load_ff": max(routed),
        "setup_slack_ns": slack_ns,
    }
    for side in sides_found:
        values[f"{side.name}_trip_mv"]     = side.trip_uv/1e3
        values[f"{side.name}_1mv_ps"]      = side.timing.t_1mv_ps
        values[f"{side.name}_0p1mv_ps"]    = side.timing.t_0p1mv_ps
        values[f"{side.name}_tau_ps"]      = side.timing.tau_ps
        values[f"{side.name}_latest_unit"] = side.latest
    values["clock_buffer_ps"] = rise.buffer_ps
    return values


def report(values):
    lines = []
    for name, value in values.items():
        text = f"{value:d}" if isinstance(value, int) else f"{value:.4f}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)
