# ------------------------------------------------------------------
# report.py    datasheet figures of the bank from a sign-off run
# ------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sugra import BUILD, ROOT
from sugra.analysis import ramp
from sugra.sflash import ramp_bench as bench

RUNS    = BUILD / "signoff" / "sflash" / "spec" / "bank_ramp"
FIGURES = ROOT / "doc" / "figures"
VREF    = 0.9
SAMPLES = 30


class ReportError(Exception):
    pass


# ------------------------------------------------------------------
# Reading the sample runs
# ------------------------------------------------------------------

def tables(runs, corner, vdd, samples=SAMPLES):
    """Ramp of every Monte Carlo sample of one corner, in seed order."""
    ramps = []
    for seed in range(1, samples + 1):
        path = Path(runs) / f"{corner}_sample_{seed}" / "bank_ramp.txt"
        if not path.is_file():
            raise ReportError(f"no ramp table for {corner} sample {seed} at {path}")
        text = bench.table(path, bench.plan("short", nominal=False))
        ramps.append(ramp.parse(text, vdd))
    return ramps


def offsets(ramps):
    return np.array([ramp.rising_trips(item).points - VREF for item in ramps])


# ------------------------------------------------------------------
# Trend along the row
# ------------------------------------------------------------------
# Column k of the offsets is hit[k], the k-th active unit from the left
# end of the row (bank.py labels hit[bit] in x order), so the column
# index is the unit's place.

@dataclass
class Trend:
    slope: float             # mV per unit place
    error: float             # standard error of the slope, mV per place
    intercept: float         # at place 0, mV
    points: int

    @property
    def t(self):
        if self.error > 0:
            return self.slope / self.error
        return 0.0 if self.slope == 0 else math.copysign(math.inf, self.slope)


def line(places, values):
    """Ordinary least squares of values against places, the error from n - 2 degrees of freedom."""
    places, values = np.asarray(places, dtype=float), np.asarray(values, dtype=float)
    count = len(values)
    centred = places - places.mean()
    spread = float(np.sum(centred ** 2))
    if count < 3 or spread == 0:
        raise ReportError(f"a line through {count} offsets at {len(np.unique(places))} places "
                          f"has no standard error, at least 3 offsets at 2 places are needed")
    slope = float(np.sum(centred * values) / spread)
    intercept = float(values.mean() - slope * places.mean())
    residuals = values - intercept - slope * places
    error = math.sqrt(float(np.sum(residuals ** 2)) / (count - 2) / spread)
    return Trend(slope=slope, error=error, intercept=intercept, points=count)


def row_offsets(values):
    """The offsets (V) as banks by places, checked."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.size == 0:
        raise ReportError(f"offsets of shape {values.shape} are not banks by units")
    if not np.all(np.isfinite(values)):
        raise ReportError(f"{np.count_nonzero(~np.isfinite(values))} offsets are not finite")
    return values


def trend(values):
    """Slope of every unit's offset against its place, over all banks, in mV."""
    values = row_offsets(values)
    places = np.broadcast_to(np.arange(values.shape[1]), values.shape)
    return line(places.ravel(), values.ravel() * 1e3)


def place_trend(values):
    """Slope of the mean offset of each place, in mV. With every place
    in every bank it is the slope of trend; its error is read from the
    scatter of the place means about the line."""
    values = row_offsets(values)
    return line(np.arange(values.shape[1]), values.mean(axis=0) * 1e3)


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def save(figure, axes, xlabel, ylabel, title, path):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def transfer(item, path, title):
    counts = np.count_nonzero(item.up_hits, axis=1)
    result = ramp.fit(item.up_vin, counts, item.units, VREF)
    vin = (item.up_vin - VREF) * 1e3
    fine = np.linspace(vin[0], vin[-1], 400)
    curve = item.units * 0.5 * (1 + np.vectorize(math.erf)(
        (fine - result.centre * 1e3) / (math.sqrt(2) * result.sigma * 1e3)))

    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.step(vin, counts, where="post", color="0.6", linewidth=0.8)
    axes.plot(vin, counts, "o", markersize=3.5, color="black", label="n_H, extracted bank")
    axes.plot(fine, curve, color="tab:blue",
              label=f"Eq. 5, sigma {result.sigma * 1e3:.2f} mV, centre {result.centre * 1e3:+.2f} mV")
    save(figure, axes, "vin - vref (mV)", "n_H", title, path)
    return result


def histogram(values, edges, path, title):
    # one bar per step of the ramp, whose midpoint is every trip point in it
    values = values.ravel() * 1e3
    edges = np.asarray(edges) * 1e3
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    counts, _ = np.histogram(values, bins=edges)
    widths = np.diff(edges)
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.bar(edges[:-1], counts / widths, width=widths, align="edge", color="0.7",
             edgecolor="black", linewidth=0.5, label=f"{len(values)} units")
    fine = np.linspace(edges[0], edges[-1], 400)
    density = len(values) * np.exp(-0.5 * ((fine - mean) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi))
    axes.plot(fine, density, color="tab:blue",
              label=f"normal, mean {mean:+.2f} mV, sigma {sigma:.2f} mV")
    save(figure, axes, "offset (mV)", "units per mV", title, path)
    return mean, sigma


def trend_figure(values, result, path, title):
    values = row_offsets(values) * 1e3
    banks, units = values.shape
    places = np.arange(units)
    # banks side by side within a place, so that equal trip points stay apart
    shift = (np.arange(banks) - (banks - 1) / 2) * (0.5 / banks)
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot((places[None, :] + shift[:, None]).ravel(), values.ravel(), ".",
              markersize=2, color="0.6", label=f"{values.size} units, {banks} banks side by side")
    axes.plot(places, values.mean(axis=0), "o", markersize=4, color="black",
              label=f"mean of the {banks} banks at each place")
    ends = np.array([-0.5, units - 0.5])
    axes.plot(ends, result.intercept + result.slope * ends, color="tab:blue",
              label=f"least squares, slope {result.slope:+.3f} +- {result.error:.3f} mV per place")
    low, high = float(values.min()), float(values.max())
    # headroom for the legend above the units
    axes.set_ylim(low - 0.05 * (high - low), high + 0.45 * (high - low))
    axes.set_xlim(ends)
    save(figure, axes, "place in the row, hit bit", "offset (mV)", title, path)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sugra.report")
    parser.add_argument("--runs", type=Path, default=RUNS, help="bank_ramp runs of signoff")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--run", required=True, help="name of the sign-off run, for the titles")
    parser.add_argument("--out", type=Path, default=FIGURES)
    args = parser.parse_args(argv)
    try:
        ramps = tables(args.runs, args.corner, args.vdd)
    except (ReportError, ramp.RampError, bench.BenchError) as error:
        sys.exit(f"report: {error}")

    args.out.mkdir(parents=True, exist_ok=True)
    result = transfer(ramps[0], args.out / "sflash_transfer.png",
                      f"bank_ramp, {args.corner} sample 1, {args.run}")
    values = offsets(ramps)
    mean, sigma = histogram(values, ramps[0].up_vin - VREF, args.out / "sflash_offsets.png",
                            f"bank_ramp, {args.corner} samples 1 to {len(ramps)}, {args.run}")
    row = trend_figure(values, trend(values), args.out / "sflash_offset_trend.png",
                       f"bank_ramp, {args.corner} samples 1 to {len(ramps)}, {args.run}")
    places = place_trend(values)
    means = values.mean(axis=1) * 1e3
    sigmas = values.std(axis=1, ddof=1) * 1e3
    print(f"fit of sample 1: sigma {result.sigma * 1e3:.3f} mV, centre {result.centre * 1e3:+.3f} mV")
    print(f"{values.size} units: mean {mean:+.3f} mV, sigma {sigma:.3f} mV")
    print(f"bank sigma {sigmas.min():.3f} to {sigmas.max():.3f} mV, "
          f"bank mean {means.min():+.3f} to {means.max():+.3f} mV")
    print(f"trend over {row.points} units: slope {row.slope:+.4f} mV per place, "
          f"standard error {row.error:.4f} mV, t {row.t:+.2f}, intercept {row.intercept:+.3f} mV")
    print(f"trend of the {places.points} place means: slope {places.slope:+.4f} mV per place, "
          f"standard error {places.error:.4f} mV, t {places.t:+.2f}")


if __name__ == "__main__":
    main()
