# ------------------------------------------------------------------
# unit_study.py    size trade study of the comparator unit
# ------------------------------------------------------------------

import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from sugra import BUILD, ROOT, tech
from sugra.analysis import cm_range, wiring
from sugra.analysis.cm_range import CmRangeError

POINTS    = ROOT / "benches" / "study_points.toml"
SIZES     = Path("designs") / "sflash" / "sizes.toml"
LIMITS    = Path("signoff") / "sflash.limits.toml"
SCHEMATIC = Path("xschem") / "sflash_unit.sch"
GDS       = Path("build") / "gds" / "sflash_unit.gds"
EXTRACTED = Path("build") / "extracted" / "sflash_unit.spice"
BOUND     = Path("benches") / "cm_range.sp"
HIT_LOAD  = Path("signoff") / "hit_load.spice"
CHARGE    = Path("benches") / "unit_charge.sp"
CONFIG    = Path("signoff") / "sflash.toml"
REPORT    = Path("build") / "signoff" / "sflash" / "report.json"
CELLS     = "cells.spice"
RUNS      = BUILD / "study"

CELL          = "sflash_unit"
BOUND_CORNER  = "ss_hot"
CHARGE_CORNER = "ff_cold"
BOUND_VREF    = 0.9
CHARGE_NAMES  = ("charge_fc", "charge_vdd_fc", "charge_clk_fc")
WIRED         = ("outp", "outn")
WORKERS       = 4

SECTIONS = ("input_pair", "tail", "latch_n", "latch_p", "reset_p", "buffer_n",
            "buffer_p", "sr_n", "sr_p", "out_n", "out_p")
KEYS     = {"kind": str, "w": float, "l": float, "nf": int}

# schematic devices and the section that sizes each
DEVICES = {
    "M0":  "tail",
    "M1":  "input_pair", "M2":  "input_pair",
    "M3":  "latch_n",    "M4":  "latch_n",
    "M5":  "latch_p",    "M6":  "latch_p",
    "M7":  "reset_p",    "M8":  "reset_p",    "M9":  "reset_p",  "M10": "reset_p",
    "M11": "buffer_n",   "M13": "buffer_n",
    "M12": "buffer_p",   "M14": "buffer_p",
    "M15": "sr_n",       "M16": "sr_n",       "M19": "sr_n",     "M20": "sr_n",
    "M17": "sr_p",       "M18": "sr_p",       "M21": "sr_p",     "M22": "sr_p",
    "M23": "out_n",      "M24": "out_p",
}

# the sweep of cm_range.sp, cut to the one vref step at 0.9 V
SWEEP     = "let step = 0\nwhile step lt 10\n  let level = (5 + step)/10\n"
ONE_STEP  = "let step = 4\nwhile step lt 5\n  let level = (5 + step)/10\n"

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"
ERROR     = re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE)
FIGURE    = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.MULTILINE)
BLOCK     = re.compile(r"\{name=(M\d+)\n(.*?)\n\}", re.DOTALL)


class StudyError(Exception):
    pass


# ------------------------------------------------------------------
# Points
# ------------------------------------------------------------------

def check_sizes(sizes, origin):
    missing = [section for section in SECTIONS if section not in sizes]
    if missing:
        raise StudyError(f"{origin} has no section {', '.join(missing)}")
    for section in SECTIONS:
        for key, kind in KEYS.items():
            value = sizes[section].get(key)
            if kind is str:
                good = isinstance(value, str) and value != ""
            elif kind is int:
                good = isinstance(value, int) and not isinstance(value, bool) and value > 0
            else:
                good = (isinstance(value, (int, float)) and not isinstance(value, bool)
                        and math.isfinite(value) and value > 0)
            if not good:
                raise StudyError(f"{origin} has {section}.{key} = {value!r}")
    return sizes


def merge(base, overrides, origin="point"):
    sizes = {section: dict(values) for section, values in base.items()}
    for section, values in overrides.items():
        if section not in SECTIONS:
            raise StudyError(f"{origin} overrides unknown section {section}")
        if not isinstance(values, dict):
            raise StudyError(f"{origin} gives {section} as {values!r}, not a table")
        for key, value in values.items():
            if key not in KEYS:
                raise StudyError(f"{origin} overrides unknown key {section}.{key}")
            if KEYS[key] is float and isinstance(value, int) and not isinstance(value, bool):
                value = float(value)
            sizes[section][key] = value
    return check_sizes(sizes, origin)


def resolve(points, base, likes=None):
    """Full sizes of every point, in the order of the file."""
    table = {}
    for name, entry in points.items():
        if not isinstance(entry, dict):
            raise StudyError(f"point {name} is not a table")
        table[name] = dict(entry)
    for name, like in (likes or {}).items():
        if name not in table:
            raise StudyError(f"--like names no point {name}")
        table[name]["like"] = like

    resolved = {}

    def sizes_of(name, chain):
        if name in resolved:
            return resolved[name]
        if name not in table:
            raise StudyError(f"no point {name}")
        if name in chain:
            raise StudyError("points are alike in a loop: " + " -> ".join(chain + [name]))
        entry = dict(table[name])
        like = entry.pop("like", None)
        start = base if like is None else sizes_of(like, chain + [name])
        resolved[name] = merge(start, entry, f"point {name}")
        return resolved[name]

    for name in table:
        sizes_of(name, [])
    return resolved


def load_points(path=POINTS, base=None, likes=None):
    if base is None:
        base = tomllib.loads((ROOT / SIZES).read_text())
    check_sizes(base, SIZES.as_posix())
    points = tomllib.loads(Path(path).read_text()).get("point")
    if not points:
        raise StudyError(f"{Path(path).name} has no [point.NAME] tables")
    return resolve(points, base, likes)


def sizes_text(name, sizes):
    lines = ["# " + "-" * 66,
             f"# sizes.toml    device sizes of study point {name}",
             "# " + "-" * 66]
    for section in SECTIONS:
        size = sizes[section]
        lines += ["", f"[{section}]",
                  f'kind = "{size["kind"]}"',
                  f"w    = {float(size['w'])!r}",
                  f"l    = {float(size['l'])!r}",
                  f"nf   = {size['nf']}"]
    return "\n".join(lines) + "\n"


def number(value):
    return f"{round(value, 6):g}"


def resize_schematic(text, sizes):
    seen = set()

    def resize(match):
        name, body = match.group(1), match.group(2)
        if name not in DEVICES:
            raise StudyError(f"the schematic has a device {name} that no section sizes")
        if name in seen:
            raise StudyError(f"the schematic has two devices {name}")
        seen.add(name)
        size = sizes[DEVICES[name]]
        model = re.search(r"^model=(\S+)$", body, re.MULTILINE)
        if model is None or model.group(1) != size["kind"]:
            drawn = model.group(1) if model else "no model"
            raise StudyError(f"{name} is {drawn} in the schematic, the point asks for {size['kind']}")
        values = {"W": number(size["w"] * size["nf"]), "L": number(size["l"]), "nf": str(size["nf"])}
        for key, value in values.items():
            body, count = re.subn(rf"^{key}=\S+$", f"{key}={value}", body, flags=re.MULTILINE)
            if count != 1:
                raise StudyError(f"{name} in the schematic has {count} lines {key}=")
        return f"{{name={name}\n{body}\n}}"

    text = BLOCK.sub(resize, text)
    missing = sorted(set(DEVICES) - seen, key=lambda name: int(name[1:]))
    if missing:
        raise StudyError(f"the schematic has no device {', '.join(missing)}")
    return text


# ------------------------------------------------------------------
# Extracted unit
# ------------------------------------------------------------------

def wiring_ff(netlist, nets=WIRED):
    """Every extracted capacitor on each net, in fF."""
    try:
        parsed = wiring.parse(netlist)
        return {net: wiring.wiring(parsed, net).total * 1e15 for net in nets}
    except wiring.WiringError as error:
        raise StudyError(f"extracted netlist: {error}") from None


def area_um2(gds, cell=CELL):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise StudyError(f"{gds.name} has no cell {cell}")
    layer = layout.find_layer(*tech.PRBND)
    boxes = [] if layer is None else [shape.dbbox() for shape in top.shapes(layer).each()]
    if len(boxes) != 1:
        raise StudyError(f"{cell} has {len(boxes)} prBoundary shapes, not one")
    return boxes[0].width() * boxes[0].height()


# ------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------

def corner(tree, name):
    for entry in tomllib.loads((tree / LIMITS).read_text()).get("corner", []):
        if entry["name"] == name:
            return entry
    raise StudyError(f"{LIMITS.name} has no corner {name}")


def header(entry, tree=None):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise StudyError("PDK_ROOT is not set")
    models = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [f"* corner {entry['name']}: {entry['process']}, {entry['vdd']} V, {entry['temp']} C",
             f".lib {models} {entry['process']}",
             ".option seed=1 klu",
             f".temp {entry['temp']}",
             f".param vdd={entry['vdd']}"]

    # trees older than the configured hit load wrote 15 fF into the decks
    if tree is not None and (Path(tree) / HIT_LOAD).is_file():
        lines.append(f".include {(Path(tree) / HIT_LOAD).resolve()}")
    return lines + [f".include {CELLS}"]


def compose(deck, lines):
    title, _, body = deck.partition("\n")
    own = [line for line in body.splitlines()
           if line.strip().lower().startswith((".lib", ".include", ".inc "))]
    if own:
        raise StudyError(f"the deck brings its own models or cells: {own[0].strip()}")
    return "\n".join([title] + lines) + "\n" + body


def one_step(deck):
    if deck.count(SWEEP) != 1:
        raise StudyError(f"{BOUND.name} has no vref sweep of the known form")
    return deck.replace(SWEEP, ONE_STEP)


def simulate(folder, deck, netlist):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(netlist, folder / CELLS)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise StudyError(f"ngspice exit {result.returncode} in {folder}")
    if ERROR.search(log):
        raise StudyError(f"ngspice error in {folder}: {ERROR.search(log).group(0).strip()}")
    return result.stdout


def bound(log, vref=BOUND_VREF):
    """Rise and fall bounds in ns and the slower direction, from one cm_step line."""
    lines = [line for line in log.splitlines() if line.strip().startswith(cm_range.TAG)]
    if len(lines) != 1:
        raise StudyError(f"the bound bench printed {len(lines)} {cm_range.TAG} lines, not one")
    try:
        step = cm_range.parse_line(lines[0])
    except CmRangeError as error:
        raise StudyError(str(error)) from None
    if not math.isclose(step.vref, vref, abs_tol=1e-6):
        raise StudyError(f"the bound bench ran at vref {step.vref} V, not {vref} V")
    if step.trips is None:
        raise StudyError("the unit did not trip at the bracket ends")
    if step.rise is None or step.fall is None:
        raise StudyError("the timed cycles did not decide cleanly")
    if not step.timed:
        raise StudyError("a tau of zero or less: hit moved before the latch resolved")
    slower = step.slower
    return {"rise_bound_ns": step.rise.bound_ps / 1e3,
            "fall_bound_ns": step.fall.bound_ps / 1e3,
            "bound_ss_hot_ns": slower.bound_ps / 1e3,
            "slower": slower.name}


def figures(log, names):
    values = {}
    for name, text in FIGURE.findall(log):
        if name not in names:
            continue
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"the bench printed {name} = {text}, which is no number") from None
        if not math.isfinite(value):
            raise StudyError(f"the bench printed {name} = {text}")
        if name in values and values[name] != value:
            raise StudyError(f"the bench printed {name} twice, {values[name]} and {value}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise StudyError(f"the bench printed no {', '.join(missing)}")
    return values


# ------------------------------------------------------------------
# Study
# ------------------------------------------------------------------

@dataclass
class Point:
    name:    str
    sizes:   dict
    folder:  Path
    values:  dict = field(default_factory=dict)
    reasons: list = field(default_factory=list)
    built:   bool = False

    @property
    def tree(self):
        return self.folder / "tree"

    @property
    def status(self):
        return "failed" if self.reasons else "done"


def run_logged(command, cwd, log):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    with open(log, "a") as handle:
        handle.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}\n")
    if result.returncode != 0:
        # make's own closing lines name only the target, so the reason
        # is the last line from the tool that failed
        lines = [line.strip() for line in (result.stdout + result.stderr).splitlines()
                 if line.strip() and not line.startswith("make")]
        raise StudyError(f"{command[0]} exit {result.returncode}: "
                         f"{lines[-1] if lines else 'no output'}")


def drc(tree, log):
    # The copy holds no bank layout, so the run fails on the bank's
    # item and only the unit's item is judged.
    command = ["signoff", "run", CONFIG.as_posix(), "--only", "drc"]
    result = subprocess.run(command, cwd=tree, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    with open(log, "a") as handle:
        handle.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}\n")
    report = tree / REPORT
    if not report.is_file():
        raise StudyError(f"signoff drc wrote no {REPORT}")
    items = json.loads(report.read_text()).get("checks", {}).get("drc", {}).get("items", [])
    mine = [item for item in items if item.get("name") == CELL]
    if len(mine) != 1:
        raise StudyError(f"signoff drc has {len(mine)} items for {CELL}, not one")
    if mine[0].get("status") != "pass":
        raise StudyError(f"drc {mine[0].get('status')}: {mine[0].get('text', '')}")


def prepare(point, source=ROOT):
    if point.folder.exists():
        shutil.rmtree(point.folder)
    point.folder.mkdir(parents=True)
    log = point.folder / "build.log"

    # copy of the working tree
    run_logged(["rsync", "-a", "--exclude", "build/", "--exclude", ".venv/",
                f"{source}/", f"{point.tree}/"], point.folder, log)
    (point.tree / ".venv").symlink_to(source / ".venv")

    # sizes and schematic
    (point.tree / SIZES).write_text(sizes_text(point.name, point.sizes))
    schematic = point.tree / SCHEMATIC
    schematic.write_text(resize_schematic(schematic.read_text(), point.sizes))

    # layout, netlist and extraction
    # .venv/ready is held old, so that make never reinstalls the shared
    # environment from the copy
    run_logged(["make", "-o", ".venv/ready", GDS.as_posix(),
                "build/netlist/sflash_unit.spice"], point.tree, log)
    run_logged(["signoff", "extract", CONFIG.as_posix(), CELL], point.tree, log)
    if not (point.tree / EXTRACTED).is_file():
        raise StudyError(f"signoff extract wrote no {EXTRACTED}")
    drc(point.tree, log)

    point.values["area_um2"] = area_um2(point.tree / GDS)
    wiring = wiring_ff((point.tree / EXTRACTED).read_text())
    for net in WIRED:
        point.values[f"{net}_wiring_ff"] = wiring[net]
    point.built = True


def bench_bound(point):
    deck = one_step((point.tree / BOUND).read_text())
    deck = compose(deck, header(corner(point.tree, BOUND_CORNER), point.tree))
    log = simulate(point.folder / "bound", deck, point.tree / EXTRACTED)
    point.values.update(bound(log))


def post_command(tree, name):
    for entry in tomllib.loads((tree / CONFIG).read_text()).get("bench", []):
        if entry.get("name") == name:
            return entry.get("post")
    return None


def post(tree, folder, command, entry):
    # the post script reads run.log and the deck's own files in SIGNOFF_DIR
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": entry["name"],
           "SIGNOFF_PROCESS": entry["process"], "SIGNOFF_VDD": str(entry["vdd"]),
           "SIGNOFF_TEMP": str(entry["temp"]), "SIGNOFF_SEED": "1"}
    result = subprocess.run(command, shell=True, cwd=tree, env=env, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        lines = [line.strip() for line in result.stderr.splitlines() if line.strip()]
        raise StudyError(f"post script exit {result.returncode}: "
                         f"{lines[-1] if lines else 'no output'}")
    return result.stdout


def bench_charge(point):
    if not (point.tree / CHARGE).is_file():
        raise StudyError(f"no {CHARGE} in the tree")
    deck = (point.tree / CHARGE).read_text()
    entry = corner(point.tree, CHARGE_CORNER)
    folder = point.folder / "charge"
    log = simulate(folder, compose(deck, header(entry, point.tree)), point.tree / EXTRACTED)
    command = post_command(point.tree, CHARGE.stem)
    if command:
        log += post(point.tree, folder, command, entry)
    values = figures(log, CHARGE_NAMES)
    point.values["charge_ff_cold_fc"] = values["charge_fc"]
    point.values["charge_vdd_fc"] = values["charge_vdd_fc"]
    point.values["charge_clk_fc"] = values["charge_clk_fc"]


def attempt(point, step, label):
    try:
        step(point)
    except StudyError as error:
        point.reasons.append(f"{label}: {error}")
    except Exception as error:
        # a fault of one point stays with that point, so the others finish
        point.reasons.append(f"{label}: {type(error).__name__}: {error}")


def study(points, workers=WORKERS, source=ROOT):
    def build(point):
        prepare(point, source)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda point: attempt(point, build, "build"), points))
        jobs = [(point, step, label) for point in points if point.built
                for step, label in ((bench_bound, "bound"), (bench_charge, "charge"))]
        list(pool.map(lambda job: attempt(*job), jobs))
    return points


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

COLUMNS = ("point", "status", "pair_w", "pair_l", "latch_n_w", "latch_p_w", "sr_n_w", "sr_p_w",
           "tail_w", "tail_nf", "rise_bound_ns", "fall_bound_ns", "bound_ss_hot_ns", "slower",
           "charge_ff_cold_fc", "charge_vdd_fc", "charge_clk_fc",
           "outp_wiring_ff", "outn_wiring_ff", "area_um2", "reason")


def row(point):
    sizes = point.sizes
    entry = {"point": point.name, "status": point.status,
             "pair_w": sizes["input_pair"]["w"], "pair_l": sizes["input_pair"]["l"],
             "latch_n_w": sizes["latch_n"]["w"], "latch_p_w": sizes["latch_p"]["w"],
             "sr_n_w": sizes["sr_n"]["w"], "sr_p_w": sizes["sr_p"]["w"],
             "tail_w": sizes["tail"]["w"], "tail_nf": sizes["tail"]["nf"],
             "reason": "; ".join(point.reasons)}
    for name in COLUMNS:
        if name not in entry:
            value = point.values.get(name)
            entry[name] = f"{value:.6g}" if isinstance(value, float) else (value or "")
    return entry


def write_csv(points, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for point in points:
            writer.writerow(row(point))


def table(points):
    def figure(point, name, digits):
        value = point.values.get(name)
        return "failed" if value is None else f"{value:.{digits}f}"

    head = ("point", "pair W/L", "latch W", "SR W n/p", "tail nf", "bound_ss_hot_ns",
            "charge_ff_cold_fc", "outp/outn fF", "area um2", "status")
    rows = []
    for point in points:
        sizes = point.sizes
        latch = f"{sizes['latch_n']['w']:g}"
        if sizes["latch_p"]["w"] != sizes["latch_n"]["w"]:
            latch += f"/{sizes['latch_p']['w']:g}"
        wiring = "failed"
        if "outp_wiring_ff" in point.values:
            wiring = (f"{point.values['outp_wiring_ff']:.2f}/"
                      f"{point.values['outn_wiring_ff']:.2f}")
        bound_text = figure(point, "bound_ss_hot_ns", 3)
        if "slower" in point.values:
            bound_text += f" ({point.values['slower']})"
        rows.append((point.name,
                     f"{sizes['input_pair']['w']:g}/{sizes['input_pair']['l']:g}",
                     latch, f"{sizes['sr_n']['w']:g}/{sizes['sr_p']['w']:g}",
                     str(sizes["tail"]["nf"]), bound_text,
                     figure(point, "charge_ff_cold_fc", 1), wiring,
                     figure(point, "area_um2", 2), point.status))
    widths = [max(len(text) for text in column) for column in zip(head, *rows)]
    lines = ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
             for line in [head] + rows]
    for point in points:
        for reason in point.reasons:
            lines.append(f"{point.name}: {reason}")
    return lines


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/unit_study.py")
    parser.add_argument("--points", help="names from study_points.toml, comma separated "
                                         "(default: every point)")
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help="points built and ngspice runs at once, one thread each")
    parser.add_argument("--like", action="append", default=[], metavar="POINT=BASE",
                        help="take POINT's overrides on BASE, e.g. one_finger_tail=fast")
    parser.add_argument("--runs", type=Path, default=RUNS, help="run folder")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    try:
        likes = {}
        for text in args.like:
            name, equals, base = text.partition("=")
            if not equals or not name or not base:
                raise StudyError(f"--like takes POINT=BASE, not {text}")
            likes[name] = base
        known = load_points(likes=likes)
        names = list(known) if not args.points else [
            name.strip() for name in args.points.split(",") if name.strip()]
        unknown = [name for name in names if name not in known]
        if unknown:
            raise StudyError(f"no point {', '.join(unknown)} in {POINTS.name}")
    except (StudyError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"unit_study: {error}")

    runs = args.runs.resolve()
    runs.mkdir(parents=True, exist_ok=True)
    points = [Point(name, known[name], runs / name) for name in names]
    study(points, args.workers)

    write_csv(points, runs / "results.csv")
    for line in table(points):
        print(line)
    print(f"wrote {runs / 'results.csv'}")
    return 1 if any(point.reasons for point in points) else 0


if __name__ == "__main__":
    sys.exit(main())
