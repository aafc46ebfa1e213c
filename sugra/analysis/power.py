# ------------------------------------------------------------------
# power.py    bank supply power from extracted node capacitance
# ------------------------------------------------------------------

import argparse
import functools
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from sugra.analysis import mismatch
from sugra.analysis.mismatch import MismatchError

LIBRARY = Path("libs.tech/combined/sky130.lib.spice")
SECTION = "tt"
KINDS   = ("nfet_01v8", "pfet_01v8")
EPS0    = 8.85418e-12   # F/m, as BSIM4 takes it

# ------------------------------------------------------------------
# Activity
# ------------------------------------------------------------------
# Full charges from vdd per cycle of each node, in the power cycles of
# bank_ramp, where vin alternates 50 mV either side of vref, so every
# hit toggles every cycle.
#
# | Kind         | Nets      | Activity | Operation                                   |
# |--------------|-----------|----------|---------------------------------------------|
# | clock_trunk  | clkb      | 1        | rises with every rising clk edge            |
# | clock_buffer | clkn      | 1        | rises with every falling clk edge           |
# | drains       | dn1, dn2  | 1        | both reset to vdd, both discharged          |
# | outputs      | outp,outn | 0.5      | both reset to vdd, one of them falls fully  |
# | set_rst      | set, rst  | 0.5      | one of the two pulses                       |
# | latch        | q, qb     | 0.5      | toggle, so each rises every other cycle     |
# | stack        | x1, x2    | 0.25     | drop to about half supply as q or qb falls  |
# | hit_driver   | hit       | 0.5      | follows qb                                  |
# | hit_loads    | load      | 0.5      | on hit                                      |
# | tail         | tail      | 0.25     | rises to about 0.45 V through the input     |
# |              |           |          | pair during reset, discharged by the clock  |
#
# The tail and stack swings were read from a transient of the extracted
# unit at tt. The clk input is charged by the clock source and the
# dummies' nodes hold still, so neither is counted.
#
# The estimate leaves out crossover current in the inverters and the
# latch, the 0.35 to 0.4 V droop of the latch output that does not fall,
# the overshoot of clk-coupled nodes above vdd, and leakage. Device
# capacitances are zero-bias values: the junction area term at zero bias
# overstates a 0 to 1.8 V reverse swing 1.3 to 1.4 times, and Cox W L
# at drawn size overstates a gate over the part of its swing below
# threshold. Coupling capacitors count whole on both of their nodes,
# which is right against a quiet neighbour and off where both move.

CLOCK = {
    # kind            net     activity
    "clock_trunk":   ("clkb", 1.0),
    "clock_buffer":  ("clkn", 1.0),
}
UNIT = {
    # kind            nets               activity
    "drains":        (("dn1", "dn2"),    1.0),
    "outputs":       (("outp", "outn"),  0.5),
    "set_rst":       (("set", "rst"),    0.5),
    "latch":         (("q", "qb"),       0.5),
    "stack":         (("x1", "x2"),      0.25),
    "hit_driver":    (("hit",),          0.5),
    "tail":          (("tail",),         0.25),
}
LOAD_ACTIVITY = 0.5

UNIT_NET = re.compile(r"^xunit\[(\d+)\]_(\w+)$")
HIT_NET  = re.compile(r"^hit\[(\d+)\]$")
NUMBER   = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?(f)?$",
                      re.IGNORECASE)
SUFFIX   = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")


class PowerError(Exception):
    pass


# ------------------------------------------------------------------
# Kit constants
# ------------------------------------------------------------------
# Zero-bias values at tt from the kit's combined model library, section
# tt (the nshort_model and pshort_model bins), the same in every bin:
#
# | Constant        | nfet_01v8      | pfet_01v8      | Model parameters |
# |-----------------|----------------|----------------|------------------|
# | Cox             | 8.3248 fF/um2  | 8.1634 fF/um2  | epsrox / toxe    |
# | overlap, a side | 0.24631 fF/um  | 0.064489 fF/um | cgso + cf        |
# | junction area   | 1.35 fF/um2    | 0.7408 fF/um2  | cjs              |
# | sidewall        | 0.036735 fF/um | 0.099261 fF/um | cjsws            |
# | gate edge       | 0.23823 fF/um  | 0.24006 fF/um  | cjswgs           |
#
# Both models have permod = 1, so pd and ps include the gate edge, which
# takes cjswgs in place of cjsws. The drain side takes the source values,
# because the models give no cjd, cjswd or cjswgd.

@dataclass(frozen=True)
class Constants:
    cox: float        # F/m2
    overlap: float    # F/m, one side, fringe included
    area: float       # F/m2
    sidewall: float   # F/m
    edge: float       # F/m, gate edge of the junction
    scale: float      # m per netlist length unit


@functools.lru_cache(maxsize=4)
def models(path):
    return mismatch.Library(path, SECTION)


def constants(kind, kit="sky130A", pdk_root=None):
    """Zero-bias capacitance constants of one device kind at tt."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    name = f"sky130_fd_pr__{kind}"
    try:
        library = models(root / kit / LIBRARY)
        lines, params, transistor = mismatch.card(library, kind)
    except MismatchError as error:
        raise PowerError(str(error)) from None
    model = transistor.split()[5].lower()
    bins = [mismatch.assignments(line) for line in lines
            if line.split()[0].lower() == ".model"
            and line.split()[1].lower().startswith(model + ".")]
    if not bins:
        raise PowerError(f"{name} has no {model} bins")

    # one value for every bin
    scope = mismatch.Scope(params)
    values = {}
    for key in ("epsrox", "toxe", "cgso", "cgdo", "cf", "cjs", "cjsws", "cjswgs", "permod",
                "cjd", "cjswd", "cjswgd"):
        found = []
        for edges in bins:
            try:
                found.append(scope.value(edges[key]) if key in edges else None)
            except MismatchError as error:
                raise PowerError(f"{name}: {key}: {error}") from None
        first = found[0]
        if any((item is None) != (first is None)
               or (item is not None and not math.isclose(item, first, rel_tol=1e-9))
               for item in found):
            raise PowerError(f"{name} gives {key} differently in its bins")
        values[key] = first

    required = ["epsrox", "toxe", "cgso", "cgdo", "cf", "cjs", "cjsws", "cjswgs", "permod"]
    missing = [key for key in required if values[key] is None]
    if missing:
        raise PowerError(f"{name} gives no {', '.join(missing)}")
    if values["permod"] != 1:
        raise PowerError(f"{name} has permod = {values['permod']:g}, and the junction "
                         f"perimeter here assumes that pd and ps include the gate edge")
    if values["cgso"] != values["cgdo"]:
        raise PowerError(f"{name} has cgso = {values['cgso']:g} and cgdo = {values['cgdo']:g}, "
                         f"and the overlap here is one value for both sides")
    for drain, source in (("cjd", "cjs"), ("cjswd", "cjsws"), ("cjswgd", "cjswgs")):
        if values[drain] is not None and values[drain] != values[source]:
            raise PowerError(f"{name} gives {drain} apart from {source}")

    return Constants(cox=values["epsrox"] * EPS0 / values["toxe"],
                     overlap=values["cgso"] + values["cf"],
                     area=values["cjs"], sidewall=values["cjsws"], edge=values["cjswgs"],
                     scale=library.scale)


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    geometry: dict


@dataclass
class Netlist:
    wires: dict       # net to F, coupling capacitors whole on both nets
    devices: list


def value(text, suffix=True):
    match = NUMBER.match(text)
    if not match or (not suffix and (match.group(2) or match.group(3))):
        raise ValueError(text)
    number = float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(number):
        raise ValueError(text)
    return number


def statements(text):
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise PowerError(f"line {number} continues nothing: {line}")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"no netlist {path}")
    wires, devices = {}, []
    for number, line in statements(path.read_text()):
        words = line.split()
        first = words[0].lower()
        where = f"{path.name} line {number}"
        if first.startswith("."):
            if first not in (".subckt", ".ends", ".end"):
                raise PowerError(f"{where}: {words[0]} is not a flat extraction statement")
        elif first.startswith("c"):
            try:
                if len(words) != 4:
                    raise ValueError(line)
                farads = value(words[3])
                if farads < 0:
                    raise ValueError(line)
            except ValueError:
                raise PowerError(f"{where}: garbled capacitor: {line}") from None
            for net in words[1:3]:
                wires[net] = wires.get(net, 0.0) + farads
        elif first.startswith("x"):
            devices.append(read_device(words, line, where))
        else:
            raise PowerError(f"{where}: cannot use the element {words[0]}")
    if not devices and not wires:
        raise PowerError(f"{path.name} holds no devices and no capacitors")
    return Netlist(wires, devices)


def read_device(words, line, where):
    if len(words) < 6:
        raise PowerError(f"{where}: garbled device: {line}")
    name, drain, gate, source, _, model = words[:6]
    kind = model.lower().removeprefix("sky130_fd_pr__")
    if kind not in KINDS:
        raise PowerError(f"{where}: {name} is a {model}, which has no constants here")
    # Sizes are plain numbers in the kit's scale unit. ngspice scales a
    # size given with a suffix as well, so 0.5u is refused.
    geometry = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        try:
            if not equals:
                raise ValueError(word)
            geometry[key.lower()] = value(text, suffix=False)
        except ValueError:
            raise PowerError(f"{where}: garbled device: {line}") from None
    missing = [key for key in GEOMETRY if key not in geometry]
    if missing:
        raise PowerError(f"{where}: {name} gives no {', '.join(missing)}")
    for key in ("nf", "m", "mult"):
        if geometry.get(key, 1.0) != 1.0:
            raise PowerError(f"{where}: {name} has {key} = {geometry[key]:g}, and an "
                             f"extraction gives every finger as a device")
    if not (geometry["w"] > 0 and geometry["l"] > 0) or min(geometry[key] for key in GEOMETRY) < 0:
        raise PowerError(f"{where}: {name} has a negative or empty size: {line}")
    return Device(name, kind, drain, gate, source, geometry)


# ------------------------------------------------------------------
# Node capacitance
# ------------------------------------------------------------------

@dataclass
class Node:
    wire: float = 0.0
    gate: float = 0.0
    junction: float = 0.0

    @property
    def total(self):
        return self.wire + self.gate + self.junction


def node_capacitance(netlist, table):
    """Capacitance of every net, in F, from wiring, gates and diffusions.

    table maps a device kind to its Constants.
    """
    nodes = {net: Node(wire=farads) for net, farads in netlist.wires.items()}
    for device in netlist.devices:
        constant = table[device.kind]
        size = device.geometry
        scale = constant.scale
        width, length = size["w"] * scale, size["l"] * scale
        gate = nodes.setdefault(device.gate, Node())
        gate.gate += constant.cox * width * length + 2 * constant.overlap * width

        # pd and ps include the gate edge, which takes its own constant
        for net, area, perimeter in ((device.drain, size["ad"], size["pd"]),
                                     (device.source, size["as"], size["ps"])):
            node = nodes.setdefault(net, Node())
            sidewall = max(perimeter * scale - width, 0.0)
            node.junction += (constant.overlap * width + constant.area * area * scale ** 2
                              + constant.sidewall * sidewall + constant.edge * width)
    return nodes


# ------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Term:
    nodes: int
    wire: float       # F, over all nodes of the kind
    gate: float
    junction: float
    load: float
    activity: float
    power_uw: float

    @property
    def capacitance(self):
        return self.wire + self.gate + self.junction + self.load


def units(nodes):
    """Indices of the units whose nets the netlist holds."""
    found = set()
    for net in nodes:
        match = UNIT_NET.match(net) or HIT_NET.match(net)
        if match:
            found.add(int(match.group(1)))
    if not found:
        raise PowerError("the netlist holds no unit nets (xunit[k]_q, hit[k])")
    return sorted(found)


def unit_net(index, name):
    return f"hit[{index}]" if name == "hit" else f"xunit[{index}]_{name}"


def terms(nodes, vdd, frequency, load):
    for name, number in (("vdd", vdd), ("frequency", frequency), ("load", load)):
        if not (math.isfinite(number) and number >= 0) or (name != "load" and number == 0):
            raise PowerError(f"{name} = {number} is not a usable value")
    indices = units(nodes)
    wanted = {kind: [net] for kind, (net, _) in CLOCK.items()}
    for kind, (names, _) in UNIT.items():
        wanted[kind] = [unit_net(index, name) for index in indices for name in names]
    missing = [net for nets in wanted.values() for net in nets if net not in nodes]
    if missing:
        shown = ", ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
        raise PowerError(f"the netlist lacks {shown}, which the activity table needs")

    activity = {kind: entry[-1] for kind, entry in (CLOCK | UNIT).items()}
    found = {}
    for kind, nets in wanted.items():
        wire = sum(nodes[net].wire for net in nets)
        gate = sum(nodes[net].gate for net in nets)
        junction = sum(nodes[net].junction for net in nets)
        power = activity[kind] * (wire + gate + junction) * vdd ** 2 * frequency
        found[kind] = Term(len(nets), wire, gate, junction, 0.0, activity[kind], power * 1e6)
    hits = len(indices) * load
    found["hit_loads"] = Term(len(indices), 0.0, 0.0, 0.0, hits, LOAD_ACTIVITY,
                              LOAD_ACTIVITY * hits * vdd ** 2 * frequency * 1e6)
    return found


def estimate(netlist_path, vdd, frequency, load, kit="sky130A", pdk_root=None):
    """Bank vdd power in uW and its Terms by node kind.

    vdd in V, frequency in Hz, load in F on each hit.
    """
    netlist = read_netlist(netlist_path)
    table = {kind: constants(kind, kit, pdk_root) for kind in KINDS}
    breakdown = terms(node_capacitance(netlist, table), vdd, frequency, load)
    return sum(term.power_uw for term in breakdown.values()), breakdown


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sugra.analysis.power",
                                     description="bank vdd power from node capacitance")
    parser.add_argument("netlist", type=Path, help="flat extracted bank")
    parser.add_argument("--vdd", type=float, default=1.8, help="V")
    parser.add_argument("--frequency", type=float, default=100e6, help="Hz")
    parser.add_argument("--load", type=float, default=15e-15, help="F on each hit")
    args = parser.parse_args(argv)
    try:
        total, breakdown = estimate(args.netlist, args.vdd, args.frequency, args.load)
    except PowerError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    print(f"{'kind':<14}{'nodes':>6}{'wire fF':>10}{'gate fF':>10}{'junction fF':>13}"
          f"{'load fF':>10}{'activity':>10}{'uW':>10}")
    for kind, term in breakdown.items():
        print(f"{kind:<14}{term.nodes:>6}{term.wire * 1e15:>10.2f}{term.gate * 1e15:>10.2f}"
              f"{term.junction * 1e15:>13.2f}{term.load * 1e15:>10.2f}{term.activity:>10.2f}"
              f"{term.power_uw:>10.2f}")
    print(f"power_uw = {total:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
