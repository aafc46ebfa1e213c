# ------------------------------------------------------------------
# hitload.py    load on each hit net of the joined block
# ------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

from sugra import ROOT
from sugra.analysis import wiring

BITS  = 31
FEMTO = 1e15

CONFIGURED = ROOT / "signoff" / "hit_load.spice"
SETTING    = re.compile(r"^\.param\s+hit_load\s*=\s*(\d+(?:\.\d*)?)f\s*$", re.MULTILINE)

# the joined netlist names a hit net hit[k]; the logic's own may write hit_k_
NET = re.compile(r"^hit(?:\[(\d+)\]|_(\d+)_)$")

INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
PIN      = re.compile(r"\.(\w+)\s*\(\s*([^()\s]+)\s*\)")


class HitLoadError(Exception):
    pass


# ------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------

def bit_of(net):
    match = NET.match(net)
    if not match:
        return None
    return int(match[1] if match[1] is not None else match[2])


def net_wiring(text, label):
    """Capacitance in F on every hit net of an extracted netlist."""
    try:
        netlist = wiring.parse(text)
    except wiring.WiringError as error:
        raise HitLoadError(f"{label}: {error}") from None
    totals = {}
    for capacitor in netlist.capacitors:
        for net in (capacitor.first, capacitor.second):
            bit = bit_of(net)
            if bit is not None:
                totals[bit] = totals.get(bit, 0.0) + capacitor.farads
    missing = [bit for bit in range(BITS) if bit not in totals]
    if missing:
        raise HitLoadError(f"{label} has no capacitance on hit[{missing[0]}]"
                           f"{f' and {len(missing) - 1} more' if len(missing) > 1 else ''}")
    return totals


# ------------------------------------------------------------------
# Logic pins
# ------------------------------------------------------------------

def pin_capacitance(liberty, cell, pin):
    """Capacitance in F of one input pin, from a Liberty file in pF."""
    start = liberty.find(f'cell ("{cell}")')
    if start < 0:
        raise HitLoadError(f"the Liberty file has no cell {cell}")
    following = liberty.find("cell (", start + 1)
    body = liberty[start:following if following > 0 else len(liberty)]
    match = re.search(rf'pin \("{pin}"\)\s*\{{(.*?)\n\s*\}}', body, re.DOTALL)
    if not match:
        raise HitLoadError(f"{cell} has no pin {pin} in the Liberty file")
    value = re.search(r"^\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;", match[1], re.MULTILINE)
    if not value:
        raise HitLoadError(f"{cell} pin {pin} gives no capacitance")
    return float(value[1]) * 1e-12


def logic_pins(verilog, liberty):
    """Input pin capacitance in F that the routed logic hangs on each hit."""
    pins = {}
    for cell, _, body in INSTANCE.findall(verilog):
        for pin, net in PIN.findall(body):
            bit = bit_of(net.replace("\\", ""))
            if bit is None:
                continue
            if pin in ("X", "Y", "Q", "Q_N", "COUT", "SUM"):
                raise HitLoadError(f"hit[{bit}] is driven by {cell} pin {pin} in the logic")
            pins[bit] = pins.get(bit, 0.0) + pin_capacitance(liberty, cell, pin)
    missing = [bit for bit in range(BITS) if bit not in pins]
    if missing:
        raise HitLoadError(f"the logic has no cell on hit[{missing[0]}]")
    return pins


# ------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------

def loads(joined, bank, verilog, liberty):
    """Load in F beyond the bank's own wiring on every hit: wire and logic pin.

    The bank's benches simulate its own extracted hit wiring, so that
    part of each joined net is taken off.
    """
    outside = net_wiring(joined, "the joined netlist")
    own = net_wiring(bank, "the bank's netlist")
    pins = logic_pins(verilog, liberty)
    found = {}
    for bit in range(BITS):
        wire = outside[bit] - own[bit]
        if wire < 0:
            raise HitLoadError(f"hit[{bit}] carries less in the joined netlist "
                               f"({outside[bit] * FEMTO:.3f} fF) than in the bank's own "
                               f"({own[bit] * FEMTO:.3f} fF)")
        found[bit] = (wire, pins[bit])
    return found


def largest(found):
    """(bit, load in F) of the most loaded hit; the lower bit on a tie."""
    if not found:
        raise HitLoadError("no hit loads")
    bit = max(sorted(found), key=lambda k: sum(found[k]))
    return bit, sum(found[bit])


def rounded_ff(farads):
    """Load rounded up to the next whole fF."""
    return math.ceil(farads * FEMTO - 1e-9)


def configured(path=CONFIGURED):
    """The hit load in F that the unit and bank benches simulate."""
    path = Path(path)
    if not path.is_file():
        raise HitLoadError(f"no hit load file {path}")
    found = SETTING.findall(path.read_text())
    if len(found) != 1:
        raise HitLoadError(f"{path.name} has no single '.param hit_load = Nf' line")
    return float(found[0]) * 1e-15


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sugra.analysis.hitload")
    parser.add_argument("joined", type=Path, help="extracted netlist of the joined block")
    parser.add_argument("bank", type=Path, help="extracted netlist of the bank alone")
    parser.add_argument("verilog", type=Path, help="routed netlist of the logic")
    parser.add_argument("liberty", type=Path, help="Liberty file of the kit's cells")
    args = parser.parse_args(argv)

    try:
        texts = [path.read_text() for path in (args.joined, args.bank, args.verilog,
                                               args.liberty)]
        found = loads(*texts)
        bit, load = largest(found)
    except (OSError, HitLoadError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for k in range(BITS):
        wire, pin = found[k]
        print(f"hit[{k}] wire_ff {wire * FEMTO:.3f} pin_ff {pin * FEMTO:.3f} "
              f"load_ff {(wire + pin) * FEMTO:.3f}")
    loads_ff = [sum(found[k]) * FEMTO for k in range(BITS)]
    print(f"mean_ff = {sum(loads_ff) / BITS:.3f}")
    print(f"largest_ff = {load * FEMTO:.3f} on hit[{bit}]")
    print(f"hit_load_ff = {rounded_ff(load)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
