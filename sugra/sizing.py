# ------------------------------------------------------------------
# sizing.py    input pair sizing of the comparator unit
# ------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from scipy.special import erf, erfinv

from sugra import BUILD, ROOT
from sugra.analysis import mismatch
from sugra.analysis.mismatch import MismatchError

SIZES    = ROOT / "designs" / "sflash" / "sizes.toml"
LIMITS   = ROOT / "signoff" / "sflash.limits.toml"
NETLIST  = BUILD / "netlist" / "sflash_unit.spice"
RUNS     = BUILD / "sizing"
COMMAND  = "python -m sugra.sizing"

TARGET     = 15e-3     # offset sigma of the unit, V
PAIR_KIND  = "nfet_01v8"
GRID       = 0.05      # um
SHIFT      = 5e-3      # gate shift of the sensitivity runs, V
CONTROL    = 0.01      # allowed error of the input device's unit sensitivity
AGREEMENT  = 0.15      # Monte Carlo against calculation, relative
SEEDS      = range(1, 201)
WORKERS    = 4
WIDEST     = 100.0     # um, end of the width search

PRESET     = 50e-3     # vin below vref in the preset cycle, V
BRACKET    = 100e-3    # trip point search either side of vref, V
RESOLUTION = 10e-6     # V

PAIR     = ("XM1", "XM2")
LATCH    = ("XM3", "XM4", "XM5", "XM6", "XM7", "XM8", "XM9", "XM10")
CURRENT  = ("mulu0",)  # instance parameters that scale the current factor
DEVICE   = re.compile(r"^(XM\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\w+)\s+(.*)$",
                      re.MULTILINE)
FIGURE   = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
STATUS   = ["measure_errors", "bracket_errors"]


class SizingError(Exception):
    pass


# ------------------------------------------------------------------
# Kit mismatch
# ------------------------------------------------------------------

def kit_root(kit, pdk_root):
    return Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / kit


def threshold_sigma(kind, w, l, nf=1, kit="sky130A", pdk_root=None):
    """Threshold sigma in volts of one device, sizes in um."""
    return mismatch.threshold_sigma(kind, w, l, nf, kit, pdk_root)


def draws(kind, w, l, nf=1, kit="sky130A", pdk_root=None):
    """Shift of every instance parameter at a draw of one sigma, per finger."""
    params, instance = mismatch.finger(kind, w / nf, l, kit, pdk_root)
    shifts = {}
    for key, value in instance.items():
        if "{" in value or "'" in value:
            shifts[key] = (mismatch.Scope(params, 1.0).value(value)
                           - mismatch.Scope(params, 0.0).value(value))
        else:
            shifts[key] = 0.0
    return shifts, params, instance


def current_factor_sigma(kind, w, l, nf=1, kit="sky130A", pdk_root=None):
    """Relative sigma of the current factor of one device, from the models."""
    shifts, params, instance = draws(kind, w, l, nf, kit, pdk_root)
    variance = 0.0
    for key in CURRENT:
        if shifts.get(key):
            base = mismatch.Scope(params, 0.0).value(instance[key])
            variance += (shifts[key] / base) ** 2
    return math.sqrt(variance / nf)


def pair_offset_sigma(kind, w, l, nf=1, kit="sky130A", pdk_root=None):
    """Eq. 4 offset sigma in volts of a pair of two equal devices."""

    # Eq. 4 turns a current factor draw into offset through half the
    # overdrive. The kit draws none, and a kit that did would need the
    # pair's overdrive here, so such a kit stops the sizing.
    beta = current_factor_sigma(kind, w, l, nf, kit, pdk_root)
    if beta != 0.0:
        raise SizingError(f"{kind} draws its current factor with a relative sigma of "
                          f"{beta:.3g}, and Eq. 4 would need the pair's overdrive")
    return math.sqrt(2) * threshold_sigma(kind, w, l, nf, kit, pdk_root)


def minimum_width(kind, l, kit="sky130A", pdk_root=None):
    """Least width in um of any model bin that holds the length l."""
    models = mismatch.library(kit_root(kit, pdk_root) / mismatch.LIBRARY)
    name = f"sky130_fd_pr__{kind}"
    if name not in models.subckts:
        raise MismatchError(f"the models hold no {name}")
    lines = models.subckts[name]
    model = next(line.split()[5].lower() for line in lines if line[0].lower() == "m")

    widths = []
    for line in lines:
        words = line.split()
        if words[0].lower() != ".model" or not words[1].lower().startswith(model + "."):
            continue
        edges = mismatch.assignments(line)
        low, high = float(edges["lmin"]) * (1 - 1e-9), float(edges["lmax"]) * (1 - 1e-9)
        if low <= l * models.scale < high:
            widths.append(float(edges["wmin"]) / models.scale)
    if not widths:
        raise MismatchError(f"no {model} bin holds l = {l:g}")
    return min(widths)


# ------------------------------------------------------------------
# Stochastic flash, Eq. 5 and Eq. 7
# ------------------------------------------------------------------

def probability(vin, vref, sigma):
    """Eq. 5, the share of units whose hit is 1."""
    if not sigma > 0:
        raise SizingError(f"offset sigma must be positive, not {sigma}")
    return 0.5 + 0.5 * erf((vin - vref) / (math.sqrt(2) * sigma))


def effective_threshold(n_th, n_comp, sigma, vref):
    """Eq. 7, the input at which n_th of n_comp units give a hit."""
    if not sigma > 0:
        raise SizingError(f"offset sigma must be positive, not {sigma}")
    if not 0 < n_th < n_comp:
        raise SizingError(f"n_th = {n_th} lies outside 0 < n_th < {n_comp}")
    return math.sqrt(2) * sigma * erfinv(2 * (n_th / n_comp - 0.5)) + vref


# ------------------------------------------------------------------
# Width choice
# ------------------------------------------------------------------

def pair_length(path=SIZES):
    """Length in um of the input pair, [input_pair] l of the sizes file."""
    try:
        section = tomllib.loads(path.read_text())["input_pair"]
    except FileNotFoundError:
        raise SizingError(f"no sizes file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path.name} is no TOML file: {error}") from None
    except KeyError:
        raise SizingError(f"{path.name} has no [input_pair]") from None
    if "l" not in section:
        raise SizingError(f"{path.name} has no l in [input_pair]")
    return checked_length(section["l"], f"[input_pair] l of {path.name}")


def checked_length(value, what="the pair length"):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SizingError(f"{what} must be a positive number of um, not {value!r}")
    return float(value)


def choose_width(latch, pair=None, start=None, target=TARGET, length=None,
                 kit="sky130A", pdk_root=None):
    """Grid width whose total offset sigma lies closest to the target."""
    if (pair is None or start is None) and length is None:
        raise SizingError("the width search needs the pair length")
    if pair is None:
        pair = lambda w: pair_offset_sigma(PAIR_KIND, w, length, kit=kit, pdk_root=pdk_root)
    if start is None:
        start = minimum_width(PAIR_KIND, length, kit, pdk_root)
    first = math.ceil(start / GRID - 1e-9)

    # The total falls as W grows, so the search ends at the first width
    # at or under the target and keeps the nearer of it and the last.
    best = None
    for step in range(first, int(WIDEST / GRID) + 1):
        w = round(step * GRID, 2)
        total = math.hypot(pair(w), latch)
        if best is None or abs(total - target) < abs(best[1] - target):
            best = (w, total)
        if total <= target:
            return best
    raise SizingError(f"no width up to {WIDEST:g} um brings the offset sigma "
                      f"to {target * 1e3:g} mV with a latch share of {latch * 1e3:.2f} mV")


def check_agreement(calculated, simulated, what="offset sigma", limit=AGREEMENT):
    error = (simulated - calculated) / calculated
    if not abs(error) <= limit:
        raise SizingError(f"the Monte Carlo {what} of {simulated * 1e3:.3f} mV differs from "
                          f"the calculated {calculated * 1e3:.3f} mV by {error:+.1%}, "
                          f"more than {limit:.0%}")
    return error


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

def devices(text):
    found = {}
    for name, drain, gate, source, body, kind, rest in DEVICE.findall(text):
        params = dict(word.split("=", 1) for word in rest.split())
        found[name] = {"kind": kind, "gate": gate, "w": float(params["W"]),
                       "l": float(params["L"]), "nf": int(params["nf"])}
    missing = [name for name in PAIR + LATCH if name not in found]
    if missing:
        raise SizingError(f"the unit netlist lacks {', '.join(missing)}")
    return found


def with_pair_width(text, w):
    return with_pair_parameter(text, "W", w, "width")


def with_pair_length(text, l):
    return with_pair_parameter(text, "L", l, "length")


def with_chosen_length(text, length):
    """Unit netlist with the pair at the chosen length."""

    # The latch share moves with the pair's size, so every run uses the
    # chosen length even where the schematic draws another.
    units = devices(text)
    if all(math.isclose(units[name]["l"], length, rel_tol=1e-9) for name in PAIR):
        return text
    return with_pair_length(text, length)


def with_pair_parameter(text, key, value, what):
    for name in PAIR:
        text, count = re.subn(rf"^({name}\s.*\s{key}=)\S+", rf"\g<1>{value:g}", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise SizingError(f"cannot set the {what} of {name}")
    return text


def with_gate_shift(text, name, shift):
    """Put a source in series with the gate that raises |Vth| by shift."""
    device = devices(text)[name]
    inner = f"shift_{name.lower()}"
    pattern = rf"^({name}\s+\S+\s+){re.escape(device['gate'])}(\s)"
    text, count = re.subn(pattern, rf"\g<1>{inner}\g<2>", text, flags=re.MULTILINE)
    if count != 1:
        raise SizingError(f"cannot find the gate of {name}")

    # An nfet sees its gate lowered and a pfet its gate raised.
    if device["kind"].startswith("nfet"):
        source = f"v{inner} {device['gate']} {inner} {shift!r}"
    else:
        source = f"v{inner} {inner} {device['gate']} {shift!r}"
    return re.sub(r"^\.ends", source + "\n.ends", text, count=1, flags=re.MULTILINE)


# ------------------------------------------------------------------
# Trip point deck
# ------------------------------------------------------------------
# One preset cycle with vin below vref (clk high 5 ns to 10 ns), then
# a decision cycle (15 ns to 20 ns) at the trial level, set at 12.5 ns
# while the unit is in reset. Passes 0 and 1 try the bracket ends.

DECK = """\
sflash_unit trip point for sugra.sizing
.lib {library} {section}
.include unit.spice
{seed}
.temp {temp}

vdd  vdd  0 {vdd}
vss  vss  0 0
vref vref 0 {vref}
vclk clk  0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vsel sel  0 pulse(0 1 12.5n 100p 100p 1 2)
vlow low  0 {low}
vtry try  0 {vref}
bin  in   0 v = v(low) + (v(try) - v(low))*v(sel)

xunit clk in vref hit vdd vss sflash_unit
chit  hit 0 20f

.control
set num_threads=1
save v(hit)

let lo             = {lo}
let hi             = {hi}
let presets        = 0
let decided        = 0
let bracket_errors = 0
let measure_errors = 0
let pass           = 0
while pass lt 2 or hi - lo gt {resolution}
  if pass eq 0
    let trial = lo
  else
    if pass eq 1
      let trial = hi
    else
      let trial = (lo + hi)/2
    end
  end
  alter vtry dc = trial
  tran 2p 25n 0 10p

  let decided[0] = -1
  meas tran before find v(hit) at=14.9n
  meas tran after find v(hit) at=24.9n
  let decided[0] = after gt {half}
  let presets[0] = presets + (before gt {half})
  destroy all

  if decided lt 0
    let measure_errors = measure_errors + 1
  end
  if pass eq 0
    let bracket_errors = bracket_errors + decided
  end
  if pass eq 1
    let bracket_errors = bracket_errors + 1 - decided
  end
  if pass gt 1
    if decided gt 0
      let hi = trial
    else
      let lo = trial
    end
  end
  let pass = pass + 1
end

let offset_mv = ((lo + hi)/2 - {vref})*1e3
echo measure_errors = $&measure_errors
echo bracket_errors = $&bracket_errors
echo presets = $&presets
echo offset_mv = $&offset_mv
{draws}
.endc

.end
"""

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"


def corner(name="tt", path=LIMITS):
    for row in tomllib.loads(path.read_text()).get("corner", []):
        if row["name"] == name:
            return row
    raise SizingError(f"{path.name} has no corner {name}")


def deck(draws, corner, section, seed=None, pdk_root=None, kit="sky130A",
         resolution=RESOLUTION):
    # reference at mid supply
    vref = corner["vdd"] / 2
    library = kit_root(kit, pdk_root) / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = []
    for name, kind in draws:
        vector = f"{name.lower()}_delvto"
        lines.append(f"let {vector} = @m.xunit.{name.lower()}.msky130_fd_pr__{kind}[delvto]")
        lines.append(f"echo {vector} = $&{vector}")
    return DECK.format(library=library, section=section, temp=corner["temp"],
                       seed=f".option seed={seed}" if seed is not None else "",
                       vdd=corner["vdd"], vref=vref, low=round(vref - PRESET, 6),
                       lo=round(vref - BRACKET, 6), hi=round(vref + BRACKET, 6),
                       resolution=resolution, half=corner["vdd"] / 2,
                       draws="\n".join(lines))


def figures(text, names):
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise SizingError(f"ngspice printed {name} = {value}, which is no number") from None
    missing = [name for name in STATUS + list(names) if name not in values]
    if missing:
        raise SizingError(f"ngspice printed no {', '.join(missing)}")
    if values["measure_errors"] != 0:
        raise SizingError("a measure of hit failed in ngspice")
    if values["bracket_errors"] != 0:
        raise SizingError(f"the trip point lies more than {BRACKET * 1e3:g} mV from vref")
    return values


def simulate(folder, netlist, corner, section, seed=None, draws=(), pdk_root=None,
             resolution=RESOLUTION):
    """Trip point of one unit in mV, with the draws ngspice printed."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "unit.spice").write_text(netlist)
    (folder / "run.sp").write_text(deck(draws, corner, section, seed, pdk_root,
                                        resolution=resolution))

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SizingError(f"ngspice failed in {folder}, exit {result.returncode}")
    names = ["presets", "offset_mv"] + [f"{name.lower()}_delvto" for name, _ in draws]
    try:
        return figures(result.stdout, names)
    except SizingError as error:
        raise SizingError(f"{folder}: {error}") from None


def parallel(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: simulate(**job), jobs))


# ------------------------------------------------------------------
# Latch share
# ------------------------------------------------------------------
# The kit's mismatch moves only delvto, and a threshold shift acts as
# a DC source in series with the gate. Each device gets +SHIFT and
# -SHIFT in turn, and the trip point's slope is its sensitivity. The
# share is the root sum of squares of sensitivity times the device's
# kit sigma, since every draw is independent, which also makes the
# sign convention of a pfet's delvto irrelevant. XM1 runs alongside
# as the control: its gate source is the input itself, so its slope
# must come out as one.

def latch_share(netlist, corner, folder, pdk_root=None):
    units = devices(netlist)
    names = ("XM1",) + LATCH
    jobs = []
    for name in names:
        for sign, label in ((1, "plus"), (-1, "minus")):
            jobs.append({"folder": folder / f"{name.lower()}_{label}",
                         "netlist": with_gate_shift(netlist, name, sign * SHIFT),
                         "corner": corner, "section": "tt", "pdk_root": pdk_root})
    trips = iter(parallel(jobs))

    sensitivity = {}
    for name in names:
        plus, minus = next(trips)["offset_mv"], next(trips)["offset_mv"]
        sensitivity[name] = (plus - minus) * 1e-3 / (2 * SHIFT)
    sigma = {name: threshold_sigma(units[name]["kind"], units[name]["w"], units[name]["l"],
                                   pdk_root=pdk_root) for name in LATCH}
    return combine(sensitivity, sigma), sensitivity, sigma


def combine(sensitivity, sigma):
    control = sensitivity["XM1"]
    if not abs(control - 1) <= CONTROL:
        raise SizingError(f"a gate shift on XM1 moves the trip point by "
                          f"{control:.4f} of itself, not 1")
    missing = [name for name in LATCH if name not in sensitivity or name not in sigma]
    if missing:
        raise SizingError(f"no sensitivity or sigma for {', '.join(missing)}")
    return math.sqrt(sum((sensitivity[name] * sigma[name]) ** 2 for name in LATCH))


# ------------------------------------------------------------------
# Monte Carlo
# ------------------------------------------------------------------

def monte_carlo(netlist, corner, folder, seeds=SEEDS, pdk_root=None):
    units = devices(netlist)
    drawn = [(name, units[name]["kind"]) for name in PAIR + LATCH]
    jobs = [{"folder": folder / f"seed_{seed:03d}", "netlist": netlist, "corner": corner,
             "section": "tt_mm", "seed": seed, "draws": drawn, "pdk_root": pdk_root}
            for seed in seeds]
    jobs.append({**jobs[0], "folder": folder / f"seed_{seeds[0]:03d}_again"})
    results = parallel(jobs)
    return dict(zip(seeds, results[:-1])), results[-1]


def check_seeds(samples, again):
    """One seed gives the same draws twice, and no two seeds the same."""
    first = next(iter(samples.values()))
    if again != first:
        raise SizingError("one seed gave different draws in two runs")
    keys = sorted(key for key in first if key.endswith("_delvto"))
    if not keys:
        raise SizingError("the Monte Carlo printed no draws")
    seen = {}
    for seed, sample in samples.items():
        vector = tuple(sample[key] for key in keys)
        if vector in seen:
            raise SizingError(f"seeds {seen[vector]} and {seed} gave the same draws")
        seen[vector] = seed


def draw_sigma(samples, names):
    """Pooled sample sigma of delvto over devices of one kit sigma each."""
    pooled = []
    for name in names:
        values = [sample[f"{name.lower()}_delvto"] for sample in samples.values()]
        mean = statistics.fmean(values)
        pooled += [value - mean for value in values]
    return math.sqrt(sum(value * value for value in pooled) / (len(pooled) - len(names)))


# ------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------

def write_sizes(result, path=SIZES, command=COMMAND):
    match = re.match(r"(#\s-{20,}\n#[^\n]*\n#\s-{20,}\n)[^\[]*(\[.*)", path.read_text(), re.DOTALL)
    if not match:
        raise SizingError(f"{path.name} has no banner and sections")
    banner, body = match.groups()
    for key in ("w", "l"):
        body, count = re.subn(rf"(\[input_pair\][^\[]*?\n{key}\s*=\s*)\S+",
                              rf"\g<1>{float(result[key])!r}", body)
        if count != 1:
            raise SizingError(f"{path.name} has no {key} in [input_pair]")

    seeds = result["seeds"]
    if result["current_factor_sigma"] == 0:
        current = ("The kit draws no current factor, so Eq. 4 adds nothing to the "
                   "pair's threshold term. ")
    else:
        current = (f"The pair's current factor draw has a relative sigma of "
                   f"{result['current_factor_sigma']:.4g}. ")
    text = (f"This file is generated by {command}, which solves the input pair's w "
            f"for its l and keeps every other value. At tt the input pair of "
            f"W = {result['w']:g} um and L = {result['l']:g} um gives "
            f"{result['pair_mv']:.2f} mV of offset sigma and the latch "
            f"{result['latch_mv']:.2f} mV, so the unit's calculated sigma is "
            f"{result['calculated_mv']:.2f} mV. {current}A Monte Carlo of the unit over "
            f"{len(seeds)} samples with seeds {seeds[0]} to {seeds[-1]} gave "
            f"{result['simulated_mv']:.2f} mV.")
    header = textwrap.fill(text, width=68, initial_indent="# ", subsequent_indent="# ",
                           break_on_hyphens=False) + "\n\n"
    path.write_text(banner + header + body)


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def run(pdk_root=None, sizes=SIZES, netlist=NETLIST, runs=RUNS, length=None):
    start = time.monotonic()

    # pair length, from the sizes file unless given
    listed = pair_length(sizes)
    length = listed if length is None else checked_length(length, "--length")
    command = COMMAND if length == listed else f"{COMMAND} --length {length:g}"

    # A length that no model bin holds stops here, before any ngspice run.
    minimum_width(PAIR_KIND, length, pdk_root=pdk_root)

    if not netlist.is_file():
        raise SizingError(f"no unit netlist {netlist}; run make all first")
    text = netlist.read_text()
    tt = corner("tt")
    if runs.exists():
        shutil.rmtree(runs)

    text = with_chosen_length(text, length)

    # latch share at the drawn width, then once more at the chosen one
    present = devices(text)["XM1"]["w"]
    first, sensitivity, sigma = latch_share(text, tt, runs / f"latch_w{present:g}", pdk_root)
    w, _ = choose_width(first, length=length, pdk_root=pdk_root)
    print(f"latch share at W = {present:g} um, L = {length:g} um: {first * 1e3:.3f} mV, "
          f"first choice W = {w:g} um")
    latch = first
    if w != present:
        sized = with_pair_width(text, w)
        latch, sensitivity, sigma = latch_share(sized, tt, runs / f"latch_w{w:g}", pdk_root)
        w, _ = choose_width(latch, length=length, pdk_root=pdk_root)
        print(f"latch share at the first choice: {latch * 1e3:.3f} mV, W = {w:g} um")
    sized = with_pair_width(text, w)

    pair = pair_offset_sigma(PAIR_KIND, w, length, pdk_root=pdk_root)
    beta = current_factor_sigma(PAIR_KIND, w, length, pdk_root=pdk_root)
    calculated = math.hypot(pair, latch)

    # Monte Carlo at the chosen width
    samples, again = monte_carlo(sized, tt, runs / "monte_carlo", pdk_root=pdk_root)
    check_seeds(samples, again)
    offsets = [sample["offset_mv"] * 1e-3 for sample in samples.values()]
    simulated = statistics.stdev(offsets)
    pair_draws = draw_sigma(samples, PAIR)
    pair_kit = threshold_sigma(PAIR_KIND, w, length, pdk_root=pdk_root)

    result = {
        "w": w, "l": length, "seeds": list(SEEDS),
        "pair_mv": pair * 1e3, "latch_mv": latch * 1e3, "latch_first_mv": first * 1e3,
        "current_factor_sigma": beta,
        "calculated_mv": calculated * 1e3, "simulated_mv": simulated * 1e3,
        "mean_offset_mv": statistics.fmean(offsets) * 1e3,
        "preset_hits": sum(sample["presets"] > 0 for sample in samples.values()),
        "pair_threshold_mv": pair_kit * 1e3, "pair_draws_mv": pair_draws * 1e3,
        "sensitivity": sensitivity,
        "threshold_sigma_mv": {name: value * 1e3 for name, value in sigma.items()},
        "offsets_mv": [offset * 1e3 for offset in offsets],
    }
    result["error"] = check_agreement(calculated, simulated)
    result["draw_error"] = check_agreement(pair_kit, pair_draws, "threshold sigma of XM1 and XM2")
    result["seconds"] = round(time.monotonic() - start)
    (runs / "sizing.json").write_text(json.dumps(result, indent=1) + "\n")
    write_sizes(result, sizes, command)
    return result


def arguments(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Size the comparator's input pair.")
    parser.add_argument("--length", type=float, metavar="UM",
                        help="input pair length in um, in place of [input_pair] l of sizes.toml")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        result = run(length=options.length)
    except (SizingError, MismatchError) as error:
        sys.exit(f"sizing: {error}")

    for name, value in result["sensitivity"].items():
        sigma = result["threshold_sigma_mv"].get(name)
        extra = f"  threshold sigma {sigma:.3f} mV" if sigma else ""
        print(f"sensitivity {name:5s} {value:+.4f}{extra}")
    print(f"current factor sigma of the pair devices: {result['current_factor_sigma']:g}")
    print(f"W = {result['w']:g} um, L = {result['l']:g} um: pair {result['pair_mv']:.3f} mV, latch "
          f"{result['latch_mv']:.3f} mV, calculated {result['calculated_mv']:.3f} mV")
    print(f"Monte Carlo: {result['simulated_mv']:.3f} mV ({result['error']:+.1%}), mean "
          f"{result['mean_offset_mv']:+.3f} mV, {result['preset_hits']} presets gave a hit")
    print(f"pair threshold sigma: kit {result['pair_threshold_mv']:.3f} mV, ngspice draws "
          f"{result['pair_draws_mv']:.3f} mV ({result['draw_error']:+.1%})")
    print(f"{result['seconds']} s, wrote {SIZES.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
