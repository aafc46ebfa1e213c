# ------------------------------------------------------------------
# logic_netlist.py    routed logic as a SPICE subcircuit for LVS
# ------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

KIT_SPICE = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice")

MODULE   = re.compile(r"^\s*module\s+(\w+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
PORT     = re.compile(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?(\\?\S+?)\s*;",
                      re.MULTILINE)
INSTANCE = re.compile(r"^\s*(sky130_\w+)\s+(\\?\S+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
PIN      = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
SUBCKT   = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.MULTILINE | re.IGNORECASE)


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------

def kit_cells(texts):
    """Pin order of every kit cell, and whether it holds any device."""
    cells = {}
    for text in texts:
        for match in SUBCKT.finditer(text):
            name, pins = match[1], match[2].split()
            body = text[match.end():text.find(".ends", match.end())]
            devices = any(line.strip()[:1].lower() in ("x", "m", "r", "c")
                          for line in body.splitlines())
            cells[name] = (pins, devices)
    if not cells:
        raise NetlistError("the kit's netlists hold no subcircuit")
    return cells


def kit_texts(pdk_root):
    folder = Path(pdk_root) / KIT_SPICE
    paths = sorted(folder.glob("*.spice"))
    if not paths:
        raise NetlistError(f"no kit netlists in {folder}")
    return [path.read_text() for path in paths]


# ------------------------------------------------------------------
# Routed netlist
# ------------------------------------------------------------------

def net_name(text):
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:]
    if not re.fullmatch(r"[\w\[\]$./]+", text):
        raise NetlistError(f"net {text!r} is neither a wire nor a bit of a bus")
    return text


def ports(verilog):
    module = MODULE.search(verilog)
    if not module:
        raise NetlistError("the routed netlist holds no module")
    found = {}
    for _, high, low, name in PORT.findall(verilog):
        name = net_name(name)
        if high:
            step = -1 if int(high) >= int(low) else 1
            found[name] = [f"{name}[{k}]" for k in range(int(high), int(low) + step, step)]
        else:
            found[name] = [name]
    order = [net_name(word) for word in module[2].replace("\n", " ").split(",") if word.strip()]
    missing = [name for name in order if name not in found]
    if missing:
        raise NetlistError(f"port {missing[0]} of the module is not declared")
    return module[1], [bit for name in order for bit in found[name]]


def subcircuit(verilog, cells):
    """The module as .subckt lines, cells without devices left out."""
    name, pins = ports(verilog)
    lines = [f".subckt {name} {' '.join(pins)}"]
    kept = 0
    for cell, instance, body in INSTANCE.findall(verilog):
        if cell not in cells:
            raise NetlistError(f"{cell} is not a cell of the kit")
        order, devices = cells[cell]
        connections = {pin: net_name(net) for pin, net in PIN.findall(body)}
        unknown = sorted(set(connections) - set(order))
        if unknown:
            raise NetlistError(f"{instance} connects {unknown[0]}, which {cell} does not have")
        missing = [pin for pin in order if pin not in connections]
        if missing:
            raise NetlistError(f"{instance} leaves {cell} pin {missing[0]} open")
        if not devices:
            continue
        instance = net_name(instance).replace("[", "_").replace("]", "_")
        lines.append(f"X{instance} {' '.join(connections[pin] for pin in order)} {cell}")
        kept += 1
    if not kept:
        raise NetlistError(f"{name} holds no cell with devices")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sugra.sflash.logic_netlist")
    parser.add_argument("verilog", type=Path, help="routed netlist with supply pins")
    parser.add_argument("spice", type=Path, help="subcircuit written here")
    parser.add_argument("--pdk-root", default="/opt/pdk")
    args = parser.parse_args(argv)
    try:
        text = subcircuit(args.verilog.read_text(), kit_cells(kit_texts(args.pdk_root)))
    except (OSError, NetlistError) as error:
        print(f"logic_netlist: {error}", file=sys.stderr)
        return 1
    args.spice.parent.mkdir(parents=True, exist_ok=True)
    args.spice.write_text(f"* {args.verilog.name} as a subcircuit, written by "
                          f"sugra.sflash.logic_netlist\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
