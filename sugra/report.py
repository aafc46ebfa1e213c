# ------------------------------------------------------------------
# report.py    datasheet figures of the bank from a sign-off run
# ------------------------------------------------------------------

import argparse
import math
import sys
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
    means = values.mean(axis=1) * 1e3
    sigmas = values.std(axis=1, ddof=1) * 1e3
    print(f"fit of sample 1: sigma {result.sigma * 1e3:.3f} mV, centre {result.centre * 1e3:+.3f} mV")
    print(f"{values.size} units: mean {mean:+.3f} mV, sigma {sigma:.3f} mV")
    print(f"bank sigma {sigmas.min():.3f} to {sigmas.max():.3f} mV, "
          f"bank mean {means.min():+.3f} to {means.max():+.3f} mV")


if __name__ == "__main__":
    main()
