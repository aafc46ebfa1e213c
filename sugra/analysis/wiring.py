# ------------------------------------------------------------------
# wiring.py    wiring capacitance of nets in an extracted netlist
# ------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

NETS     = ("outp", "outn", "q", "qb", "clk", "set", "rst", "dn1", "dn2")
SUPPLIES = ("vss", "vdd", "0")
SHOWN    = 3
FEMTO    = 1e15

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE  = re.compile(r"^(?P<number>[+-]?(?:\d+\.?\d*|\.\d+)(?P<exponent>e[+-]?\d+)?)"
                    r"(?P<scale>meg|[tgkmunpfa])?(?P<unit>f)?$", re.IGNORECASE)


class WiringError(Exception):
    pass


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Capacitor:
    name:   str
    first:  str
    second: str
    farads: float


@dataclass(frozen=True)
class Netlist:
    capacitors: tuple
    nets:       frozenset


def capacitance(text):
    match = VALUE.match(text)
    if match is None:
        raise WiringError(f"capacitance {text} cannot be read")

    # SPICE would read 1e-15f as 1e-30 F, and such a value almost
    # always means farads, so an exponent with a scale is refused.
    scale = match["scale"]
    if match["exponent"] and scale:
        raise WiringError(f"capacitance {text} has both an exponent and a scale")
    value = float(match["number"]) * SCALES.get((scale or "").lower(), 1.0)
    if not math.isfinite(value):
        raise WiringError(f"capacitance {text} is not finite")
    if value < 0:
        raise WiringError(f"capacitance {text} is negative")
    return value


def statements(text):
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise WiringError(f"line {number}: continuation with no line before it")
            current = (current[0], current[1] + " " + stripped[1:])
            continue
        if current is not None:
            yield current
        current = (number, stripped)
    if current is not None:
        yield current


def parse(text):
    if not text.strip():
        raise WiringError("netlist is empty")

    capacitors = []
    nets = set()
    for number, statement in statements(text):
        words = statement.lower().split()
        kind = words[0][0]

        if kind == ".":
            continue

        if kind == "x":
            positional = [word for word in words if "=" not in word]
            if len(positional) < 3:
                raise WiringError(f"line {number}: device has no terminals: {statement}")
            nets.update(positional[1:-1])
            continue

        if kind == "c":
            if len(words) != 4:
                raise WiringError(f"line {number}: expected Cname net net value: {statement}")
            name, first, second, value = words
            try:
                farads = capacitance(value)
            except WiringError as error:
                raise WiringError(f"line {number}: {error}") from None
            capacitors.append(Capacitor(name, first, second, farads))
            nets.update((first, second))
            continue

        # Resistors split a net into pieces the report would not see,
        # so any element other than a device or a capacitor is refused.
        raise WiringError(f"line {number}: cannot read: {statement}")

    if not capacitors and not nets:
        raise WiringError("netlist holds no devices and no capacitors")
    return Netlist(tuple(capacitors), frozenset(nets))


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error.strerror}") from None
    try:
        return parse(text)
    except WiringError as error:
        raise WiringError(f"{path}: {error}") from None


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Wiring:
    net:        str
    total:      float
    supply:     float
    neighbours: tuple

    @property
    def largest(self):
        return self.neighbours[:SHOWN]


def full_name(net, prefix):
    return net if net in SUPPLIES else prefix + net


def wiring(netlist, net, prefix=""):
    full = full_name(net, prefix)
    if full not in netlist.nets:
        raise WiringError(f"net {full} is on no device and no capacitor")

    def shown(name):
        return name[len(prefix):] if prefix and name.startswith(prefix) else name

    total = supply = 0.0
    coupling = {}
    for capacitor in netlist.capacitors:
        # A capacitor with both ends on one net holds no charge.
        if capacitor.first == capacitor.second:
            continue
        if full == capacitor.first:
            other = capacitor.second
        elif full == capacitor.second:
            other = capacitor.first
        else:
            continue
        total += capacitor.farads
        if other in SUPPLIES:
            supply += capacitor.farads
        else:
            coupling[shown(other)] = coupling.get(shown(other), 0.0) + capacitor.farads

    neighbours = tuple(sorted(coupling.items(), key=lambda item: (-item[1], item[0])))
    return Wiring(net, total, supply, neighbours)


def report(netlist, nets=NETS, prefix=""):
    nets = [net.lower() for net in nets]
    missing = [full_name(net, prefix) for net in nets
               if full_name(net, prefix) not in netlist.nets]
    if missing:
        raise WiringError(f"no such net in the netlist: {', '.join(missing)}")
    return [wiring(netlist, net, prefix) for net in nets]


# ------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------

def femto(farads, digits=4):
    return f"{farads * FEMTO:.{digits}f}"


def lines(rows):
    text = []
    for row in rows:
        largest = ",".join(f"{name}:{femto(value)}" for name, value in row.neighbours) or "-"
        text.append(f"wiring {row.net} total_ff={femto(row.total)}"
                    f" supply_ff={femto(row.supply)} largest={largest}")
    for row in rows:
        text.append(f"{row.net}_wiring_ff = {femto(row.total)}")
    return text


def rst_table(rows):
    text = [".. list-table::",
            "   :header-rows: 1",
            "   :widths: 12 14 18 56",
            "",
            "   * - Net",
            "     - Total (fF)",
            "     - To supplies (fF)",
            "     - Largest neighbours (fF)"]
    for row in rows:
        largest = ", ".join(f"{name} {femto(value, 3)}" for name, value in row.largest)
        text += [f"   * - {row.net}",
                 f"     - {femto(row.total, 3)}",
                 f"     - {femto(row.supply, 3)}",
                 f"     - {largest or 'none'}"]
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wiring",
                                     description="wiring capacitance of extracted nets")
    parser.add_argument("netlist", help="flat extracted netlist")
    parser.add_argument("--nets", default=",".join(NETS),
                        help="comma-separated nets (default: %(default)s)")
    parser.add_argument("--prefix", default="",
                        help="instance prefix of the nets, such as xunit[5]_")
    parser.add_argument("--rst", action="store_true",
                        help="print a reStructuredText table instead")
    arguments = parser.parse_args(argv)

    try:
        nets = [net.strip() for net in arguments.nets.split(",")]
        if not all(nets):
            raise WiringError(f"empty name in --nets {arguments.nets!r}")
        rows = report(read(arguments.netlist), nets, arguments.prefix.lower())
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1

    for line in rst_table(rows) if arguments.rst else lines(rows):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
