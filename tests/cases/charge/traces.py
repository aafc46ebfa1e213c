# ------------------------------------------------------------------
# traces.py    piecewise-linear unit_charge traces
# ------------------------------------------------------------------

import numpy as np

VDD    = 1.8
VREF   = 0.9
SWING  = 0.05
PERIOD = 10e-9
FIRST  = 1e-9
EDGE   = 50e-12
HIGH   = 4.95e-9
RISES  = 11

HEADER = ("time", "v(clk)", "v(hit)", "v(vin)", "v(vref)", "v(vdd)", "i(vdd)", "i(vclk)")


# ------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------
# Every current is a trapezoid or a triangle whose corners are
# timepoints of the trace, so the trapezoid rule gives its area
# exactly. Charges are in C per cycle:
#
# | Current | Shape                                        | Area                     |
# |---------|----------------------------------------------|--------------------------|
# | i(vdd)  | 1 ns flat, 0.1 ns ramps, from 0.5 ns         | rise or fall, delivered  |
# | i(vdd)  | triangle at 5.1 to 5.3 ns                    | credit, returned         |
# | i(vclk) | triangle over the 50 ps rising edge          | edge, delivered          |
# | i(vclk) | triangle at 0.5 to 1.5 ns                    | high, delivered          |
# | i(vclk) | triangle over the falling edge               | edge, returned           |
# | i(vclk) | triangle at 7 to 8 ns, clk low               | stray, delivered         |
#
# Times are from the cycle's rising edge. A delivered charge is a
# negative current, as ngspice gives it.

def trapezoid(start, ramp, flat, area):
    level = area / (flat + ramp)
    return [(start, 0.0), (start + ramp, level), (start + ramp + flat, level),
            (start + 2*ramp + flat, 0.0)]


def triangle(start, width, area):
    return [(start, 0.0), (start + width/2, 2*area/width), (start + width, 0.0)]


def trace(rise=100e-15, fall=60e-15, credit=20e-15, edge=16e-15, high=4e-15,
          stray=2e-15, misses=(), hit_levels=None, rises=RISES):
    """Trace text; hit_levels maps a cycle to the level hit takes in it."""
    stop = FIRST + (rises - 1)*PERIOD + 2e-9
    clk, hit, vin = [(0.0, 0.0)], [(0.0, VDD)], [(0.0, VREF - SWING)]
    i_vdd, i_clk = [], []
    state = VDD
    for cycle in range(rises):
        start = FIRST + cycle*PERIOD
        clk += [(start, 0.0), (start + EDGE, VDD), (start + EDGE + HIGH, VDD),
                (start + 2*EDGE + HIGH, 0.0)]

        # hit settles 2 ns into the cycle
        rising = cycle % 2 == 1
        level = state if cycle in misses else (VDD if rising else 0.0)
        level = (hit_levels or {}).get(cycle, level)
        hit += [(start + 2e-9, state), (start + 2.1e-9, level)]
        state = level

        # vin for the next cycle
        now  = VREF + SWING if rising else VREF - SWING
        then = VREF - SWING if rising else VREF + SWING
        vin += [(start + 7.5e-9, now), (start + 7.6e-9, then)]

        for time, value in trapezoid(start + 0.5e-9, 0.1e-9, 0.9e-9, rise if rising else fall):
            i_vdd.append((time, -value))
        for time, value in triangle(start + 5.1e-9, 0.2e-9, credit):
            i_vdd.append((time, value))
        for time, value in triangle(start, EDGE, edge):
            i_clk.append((time, -value))
        for time, value in triangle(start + 0.5e-9, 1e-9, high):
            i_clk.append((time, -value))
        for time, value in triangle(start + EDGE + HIGH, EDGE, edge):
            i_clk.append((time, value))
        for time, value in triangle(start + 7e-9, 1e-9, stray):
            i_clk.append((time, -value))

    currents = [[(0.0, 0.0)] + i_vdd, [(0.0, 0.0)] + i_clk]
    signals = [clk, hit, vin, [(0.0, VREF)], [(0.0, VDD)]] + currents
    times = sorted({stop} | {time for signal in signals for time, _ in signal})
    columns = [times]
    for signal in signals:
        points = signal + [(stop, signal[-1][1])]
        columns.append(np.interp(times, [time for time, _ in points], [value for _, value in points]))

    lines = [" ".join(f"{name:<18}" for name in HEADER)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value: .12e}" for value in row))
    return "\n".join(lines) + "\n"
