# ------------------------------------------------------------------
# noise.py    input-referred noise of the unit from unit_noise
# ------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, stats

ROOT       = Path(__file__).resolve().parents[2]
DENSITY    = ROOT / "benches" / "unit_noise.sp"
HITS       = ROOT / "benches" / "unit_noise_hits.sp"

F_LOW      = 1e3
MULTIPLES  = (-2, -1, 0, 1, 2)
# 500 decisions a level gave a standard error of 3.2% of noise_mv at
# every corner (CI run at 213c047); 300 keep it near 4.1%, under the 5%
# that allows the cut, and save about 7 minutes of CI.
CYCLES     = 300
UNSETTLED  = 0.05
STEPS      = 10
VREF       = 0.9

FIGURE     = re.compile(r"^\s*([a-z_][a-z_0-9]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
ERROR      = re.compile(r"^\s*error\b", re.IGNORECASE)


class NoiseError(Exception):
    pass


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise NoiseError(f"{match.group(1)} is not a number in: {line.strip()}") from None
            if not math.isfinite(value):
                raise NoiseError(f"{match.group(1)} is {match.group(2)}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError("no line for " + ", ".join(missing))
    return found


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise NoiseError(f"garbled line {number} of {path.name}: {line.strip()}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise NoiseError(f"garbled line {number} of {path.name}: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise NoiseError(f"line {number} of {path.name} is not finite: {line.strip()}")
        rows.append(row)
    if not rows:
        raise NoiseError(f"{path.name} is empty")
    return np.array(rows)


# ------------------------------------------------------------------
# Band power
# ------------------------------------------------------------------

def band_power(frequency, density, f_low, f_high):
    # density is one-sided, in V^2/Hz; the result is in V^2
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.size != density.size:
        raise NoiseError("no density to integrate")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NoiseError("density is not positive and finite everywhere")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("frequencies do not rise")
    if not f_low < f_high:
        raise NoiseError(f"band {f_low:g} Hz to {f_high:g} Hz is empty")
    if f_low < frequency[0] or f_high > frequency[-1]:
        raise NoiseError(f"band {f_low:g} Hz to {f_high:g} Hz lies outside the density, "
                         f"{frequency[0]:g} Hz to {frequency[-1]:g} Hz")

    # The density is taken as a power of f between grid points, which
    # integrates white and 1/f noise exactly on the log grid of .noise.
    log_f = np.log(frequency)
    log_s = np.log(density)
    edges = np.log([f_low, f_high])
    inside = (log_f > edges[0]) & (log_f < edges[1])
    grid = np.concatenate(([edges[0]], log_f[inside], [edges[1]]))
    level = np.interp(grid, log_f, log_s)
    width = np.diff(grid)
    exponent = np.diff(level) / width + 1
    start = np.exp(level[:-1] + grid[:-1])
    growth = np.expm1(exponent * width)
    flat = np.abs(exponent * width) < 1e-12
    pieces = np.where(flat, start * width, start * growth / np.where(flat, 1, exponent))
    return float(np.sum(pieces))


# ------------------------------------------------------------------
# Integration time
# ------------------------------------------------------------------

def crossing(time, signal, level, rising, start=None):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > level
    if rising:
        found = np.flatnonzero(~above[:-1] & above[1:])
    else:
        found = np.flatnonzero(above[:-1] & ~above[1:])
    if start is not None:
        found = found[time[found + 1] > start]
    if found.size == 0:
        return None
    index = found[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def integration_time(time, clk, outp, outn, vdd, vthp):
    if len(time) < 2 or not (len(time) == len(clk) == len(outp) == len(outn)):
        raise NoiseError("no window waveform")
    if not 0 < vthp < vdd:
        raise NoiseError(f"pfet threshold {vthp:g} V is outside 0 to {vdd:g} V")
    start = crossing(time, clk, vdd / 2, rising=True)
    if start is None:
        raise NoiseError("clk never rises through vdd/2")
    first = np.minimum(np.asarray(outp, dtype=float), np.asarray(outn, dtype=float))
    end = crossing(time, first, vdd - vthp, rising=False, start=start)
    if end is None:
        raise NoiseError("no latch output falls a pfet threshold below vdd")
    return end - start


# ------------------------------------------------------------------
# Probit fit
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Probit:
    offset:    float
    sigma:     float
    offset_se: float
    sigma_se:  float


def probit_fit(levels, hits, cycles):
    levels = np.asarray(levels, dtype=float)
    hits = np.asarray(hits, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if levels.size < len(MULTIPLES):
        raise NoiseError(f"{levels.size} levels, the fit needs {len(MULTIPLES)}")
    if not levels.size == hits.size == cycles.size:
        raise NoiseError("levels, hits and cycles differ in length")
    if not np.all(np.isfinite(levels)) or np.unique(levels).size != levels.size:
        raise NoiseError("levels are not distinct finite values")
    if np.any(cycles < 1) or np.any(hits < 0) or np.any(hits > cycles):
        raise NoiseError("hit counts lie outside 0 to the cycle count")
    if np.any(hits != np.round(hits)) or np.any(cycles != np.round(cycles)):
        raise NoiseError("hit counts are not whole numbers")
    if not np.any((hits > 0) & (hits < cycles)):
        raise NoiseError("P(hit) is 0 or 1 at every level, so the noise is not resolved")

    order = np.argsort(levels)
    levels, hits, cycles = levels[order], hits[order], cycles[order]

    # The fit works on levels scaled to their span and on log sigma,
    # so that one set of tolerances serves any noise and cycle count.
    middle = (levels[0] + levels[-1]) / 2
    span = levels[-1] - levels[0]
    scaled = (levels - middle) / span
    total = np.sum(cycles)

    # start from a line through the probits of the clipped fractions
    fraction = np.clip(hits / cycles, 0.5 / cycles, 1 - 0.5 / cycles)
    slope, intercept = np.polyfit(scaled, stats.norm.ppf(fraction), 1)
    if slope <= 0:
        raise NoiseError("P(hit) does not rise with the input")
    start = np.array([-intercept / slope, math.log(1 / slope)])

    def cost(parameters):
        z = (scaled - parameters[0]) / math.exp(parameters[1])
        return -np.sum(hits * stats.norm.logcdf(z)
                       + (cycles - hits) * stats.norm.logsf(z)) / total

    result = optimize.minimize(cost, start, method="Nelder-Mead",
                               options={"xatol": 1e-9, "fatol": 1e-13, "maxiter": 4000})
    if not result.success:
        raise NoiseError(f"probit fit did not converge: {result.message}")
    if result.x[1] > math.log(10):
        raise NoiseError("fitted sigma is far wider than the levels")
    offset = middle + result.x[0] * span
    sigma = math.exp(result.x[1]) * span

    # standard errors from the Fisher information of the binomial counts
    z = (levels - offset) / sigma
    probability = np.clip(stats.norm.cdf(z), 1e-300, 1 - 1e-16)
    weight = cycles * stats.norm.pdf(z) ** 2 / (probability * (1 - probability)) / sigma**2
    information = np.array([[np.sum(weight), np.sum(weight * z)],
                            [np.sum(weight * z), np.sum(weight * z * z)]])
    covariance = np.linalg.inv(information)
    return Probit(offset, sigma, math.sqrt(covariance[0, 0]), math.sqrt(covariance[1, 1]))


# ------------------------------------------------------------------
# Levels and source
# ------------------------------------------------------------------

def probit_levels(trip, expected):
    if not expected > 0:
        raise NoiseError(f"expected noise {expected:g} V is not positive")
    return [trip + multiple * expected for multiple in MULTIPLES]


def trnoise_amplitude(density, spacing):
    # Gaussian samples of rms na every nt, joined by straight lines,
    # have a one-sided density of 2 na^2 nt at low frequency.
    if not density > 0 or not spacing > 0:
        raise NoiseError("trnoise needs a positive density and sample spacing")
    return math.sqrt(density / (2 * spacing))


def count_hits(table, cycles, vdd):
    # wrdata gives a time column ahead of each of the five hit columns
    if table.shape[1] != 2 * len(MULTIPLES):
        raise NoiseError(f"hit table has {table.shape[1]} columns")
    if table.shape[0] != cycles + 2:
        raise NoiseError(f"hit table has {table.shape[0]} samples for {cycles} cycles")
    decisions = table[2:, 1::2]

    # A sample between the logic levels is a decision still settling
    # at the next clk edge. It is left out of P(hit), which needs only
    # the decided cycles, but a level that loses many of them fails.
    high = decisions > 0.8 * vdd
    settled = high | (decisions < 0.2 * vdd)
    counts = np.sum(settled, axis=0)
    if np.any(counts < (1 - UNSETTLED) * cycles):
        raise NoiseError(f"more than {UNSETTLED:.0%} of the decisions at a level are unsettled")
    return [int(count) for count in np.sum(high, axis=0)], [int(count) for count in counts]


def relative_error_pct(error, value):
    if not value > 0:
        raise NoiseError("noise_mv is not positive")
    return 100 * error / value


def noise_ratio(noise_mv, noise_ac_mv):
    if not noise_ac_mv > 0:
        raise NoiseError("noise_ac_mv is not positive")
    return noise_mv / noise_ac_mv


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def compose(deck, lines, destination):
    text = deck.read_text().splitlines()
    destination.write_text("\n".join([text[0], *lines, *text[1:]]) + "\n")


def simulate(deck, run):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)
    errors = [line for line in output.splitlines() if ERROR.match(line)]
    if result.returncode != 0 or errors:
        raise NoiseError(f"ngspice failed on {deck.name}: "
                         + (errors[0].strip() if errors else f"exit {result.returncode}"))
    return output


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise NoiseError(f"{name} is not set")
    return value


def bench(cycles):
    run = Path(environment("SIGNOFF_DIR"))
    includes = [f".include {environment('SIGNOFF_HEADER')}",
                f".include {environment('SIGNOFF_NETLIST')}"]

    # density, window and trip point
    # ngspice runs no .noise under KLU, which the configuration sets for
    # every run, so this deck goes back to the sparse solver
    deck = run / "unit_noise.sp"
    compose(DENSITY, includes + [".option sparse"], deck)
    found = read_figures(simulate(deck, run),
                         ["supply_v", "vthp_v", "trip_mv", "preset_errors", "bracket_errors"])
    if found["preset_errors"] or found["bracket_errors"]:
        raise NoiseError(f"trip point not bracketed: preset_errors {found['preset_errors']:g}, "
                         f"bracket_errors {found['bracket_errors']:g}")
    vdd = found["supply_v"]

    window = read_table(run / "unit_noise_window.txt", 6)
    t_int = integration_time(window[:, 0], window[:, 1], window[:, 3], window[:, 5],
                             vdd, found["vthp_v"])
    band = 1 / (2 * t_int)

    # The density is integrated as simulated from 1 kHz, flicker noise
    # included. The trnoise source gets the mean density over the band,
    # so that both figures carry the same power if the band is right.
    spectrum = read_table(run / "unit_noise_density.txt", 2)
    power = band_power(spectrum[:, 0], spectrum[:, 1] ** 2, F_LOW, band)
    density = power / (band - F_LOW)
    edge = float(np.exp(np.interp(np.log(band), np.log(spectrum[:, 0]),
                                  np.log(spectrum[:, 1] ** 2))))
    noise_ac = math.sqrt(power)

    # decisions under trnoise
    trip = VREF + found["trip_mv"] * 1e-3
    levels = probit_levels(trip, noise_ac)

    # Ten noise samples in the window put the source's corner five
    # times above 1 / t_int, and keep the run within minutes.
    spacing = t_int / STEPS
    amplitude = trnoise_amplitude(density, spacing)
    parameters = [f".param na = {amplitude:.6e}", f".param nt = {spacing:.6e}",
                  *(f".param level{index} = {level:.9f}" for index, level in enumerate(levels)),
                  f".csparam cycles = {cycles}"]
    deck = run / "unit_noise_hits.sp"
    compose(HITS, includes + parameters, deck)
    simulate(deck, run)
    table = read_table(run / "unit_noise_hits.txt", 2 * len(MULTIPLES))
    hits, settled = count_hits(table, cycles, vdd)
    fit = probit_fit(levels, hits, settled)

    print("level_mv  hits  settled")
    for level, count, decided in zip(levels, hits, settled):
        print(f"{(level - VREF) * 1e3:8.4f}  {count:4d}  {decided:7d}")
    noise_mv = fit.sigma * 1e3
    figures = {
        "t_int_ps":          t_int * 1e12,
        "band_mhz":          band * 1e-6,
        "vthp_v":            found["vthp_v"],
        "s_in_v2_hz":        density,
        "s_edge_v2_hz":      edge,
        "trip_mv":           found["trip_mv"],
        "trnoise_na_mv":     amplitude * 1e3,
        "trnoise_nt_ps":     spacing * 1e12,
        "cycles":            cycles,
        "unsettled":         len(levels) * cycles - sum(settled),
        "noise_ac_mv":       noise_ac * 1e3,
        "noise_mv":          noise_mv,
        "noise_se_mv":       fit.sigma_se * 1e3,
        "noise_se_pct":      relative_error_pct(fit.sigma_se * 1e3, noise_mv),
        "offset_fit_mv":     (fit.offset - VREF) * 1e3,
        "offset_se_mv":      fit.offset_se * 1e3,
        "noise_ratio":       noise_ratio(noise_mv, noise_ac * 1e3),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="unit_noise bench of sflash_unit")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="decisions at each level")
    args = parser.parse_args(argv)
    try:
        if args.cycles < 1:
            raise NoiseError("cycles must be at least 1")
        bench(args.cycles)
    except NoiseError as error:
        print(f"unit_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
