# ------------------------------------------------------------------
# logic_path.py    routed logic path in ngspice against OpenSTA
# ------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT       = Path(__file__).resolve().parents[2]
SCRIPT     = ROOT / "benches" / "logic_path.tcl"
EXTRACT    = ROOT / "benches" / "logic_path_cells.tcl"
PDK_ROOT   = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT        = PDK_ROOT / "sky130A"
CELLS      = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
LAYOUTS    = KIT / "libs.ref" / "sky130_fd_sc_hd" / "mag"
MAGICRC    = KIT / "libs.tech" / "magic" / "sky130A.magicrc"
LIBERTY    = KIT / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__{}.lib"
RULES      = KIT / "libs.tech" / "openlane" / "rules.openrcx.sky130A.{}.calibre"
COMBINED   = KIT / "libs.tech" / "combined"

TOP        = "sflash_logic"
ODB        = ROOT / "build" / "sflash_logic" / "final.odb"
NETLIST    = ROOT / "build" / "sflash_logic" / "final.v"
SDC        = ROOT / "flow" / "sflash_logic" / "sflash_logic.sdc"

NTH        = 16
INPUTS     = "hit"
OUTPUT     = "out"
CLOCK      = "clk"
DRIVER     = "sky130_fd_sc_hd__buf_2"

# The drivers' inputs ramp over the Liberty's smallest slew (20 to 80%).
# OpenSTA drives the ports from a step instead, which moves the port
# edge but not the path that follows it.
RAMP_PS    = 10.0
START_PS   = 200.0
# On the routed logic, D's edge moved by 0.25 ps from a 1 ps step to a
# 5 ps one (1418.39 to 1418.64 ps), at a third of the run time.
STEP_PS    = 5.0
# the transient runs to 1.25 times OpenSTA's worst arrival, plus 500 ps
SPAN       = 1.25
SETTLE_PS  = 500.0

SUPPLIES   = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

# simulation over OpenSTA on the same path
AGREEMENT  = (0.85, 1.15)


@dataclass(frozen=True)
class Corner:
    liberty: str
    rules:   str
    vdd:     float
    process: str
    temp:    float


CORNERS = {
    "tt":      Corner("tt_025C_1v80", "nom", 1.80, "tt", 25),
    "ss_hot":  Corner("ss_100C_1v60", "max", 1.60, "ss", 100),
    "ff_cold": Corner("ff_n40C_1v95", "min", 1.95, "ff", -40),
}


class LogicPathError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise LogicPathError(f"{what} is not a number: {text}") from None
    if not math.isfinite(value):
        raise LogicPathError(f"{what} is {text}")
    return value


# ------------------------------------------------------------------
# Routed netlist
# ------------------------------------------------------------------

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Netlist:
    top:       str
    ports:     dict
    instances: list
    aliases:   dict = field(default_factory=dict)

    def net(self, name):
        seen = set()
        while name in self.aliases:
            if name in seen:
                raise LogicPathError(f"assigns of {name} form a loop")
            seen.add(name)
            name = self.aliases[name]
        return name

    def instance(self, name):
        for candidate in self.instances:
            if candidate.name == name:
                return candidate
        raise LogicPathError(f"no instance {name} in the netlist")

    def pin_net(self, pin):
        if pin in self.ports:
            return self.net(pin)
        name, _, port = pin.rpartition("/")
        instance = self.instance(name)
        if port not in instance.pins:
            raise LogicPathError(f"{pin} is not connected in the netlist")
        return self.net(instance.pins[port])


TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{};:,.=#]")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    found = []
    for match in TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise LogicPathError(f"unreadable netlist text: {gap.strip()[:40]}")
        found.append(match.group(0))
        position = match.end()
    if text[position:].strip():
        raise LogicPathError(f"unreadable netlist text: {text[position:].strip()[:40]}")
    return found


def net_name(words, index):
    # an identifier with an optional bit select, or a one-bit constant
    word = words[index]
    if word.startswith("\\"):
        return word[1:], index + 1
    if re.fullmatch(r"1'[bB][01]", word):
        return f"1'b{word[-1]}", index + 1
    if not IDENTIFIER.fullmatch(word):
        raise LogicPathError(f"expected a net, found {word}")
    if index + 3 < len(words) and words[index + 1] == "[" and words[index + 3] == "]":
        return f"{word}[{words[index + 2]}]", index + 4
    return word, index + 1


def read_verilog(path):
    path = Path(path)
    if not path.is_file():
        raise LogicPathError(f"no netlist {path}")
    words = tokens(path.read_text()) + ["endmodule"]
    if "module" not in words:
        raise LogicPathError(f"{path.name} holds no module")
    index = words.index("module") + 1
    top = words[index]
    index = words.index(";", index) + 1

    ports = {}
    instances = []
    aliases = {}
    try:
        while words[index] != "endmodule":
            word = words[index]
            if word in ("input", "output", "inout", "wire"):
                index += 1
                width = None
                if words[index] == "[":
                    width = (int(words[index + 1]), int(words[index + 3]))
                    index += 5
                while words[index] != ";":
                    name, index = net_name(words, index)
                    if word != "wire":
                        bits = [name] if width is None else [
                            f"{name}[{bit}]" for bit in range(min(width), max(width) + 1)]
                        for bit in bits:
                            ports[bit] = word
                    if words[index] == ",":
                        index += 1
                index += 1
            elif word == "assign":
                target, index = net_name(words, index + 1)
                if words[index] != "=":
                    raise LogicPathError(f"unreadable assign to {target}")
                source, index = net_name(words, index + 1)
                if words[index] != ";":
                    raise LogicPathError(f"assign to {target} is not a plain net")
                aliases[target] = source
                index += 1
            else:
                cell = word
                name, index = net_name(words, index + 1)
                if words[index] != "(":
                    raise LogicPathError(f"unreadable instance {name} of {cell}")
                index += 1
                pins = {}
                while words[index] != ")":
                    if words[index] == ",":
                        index += 1
                        continue
                    if words[index] != "." or words[index + 2] != "(":
                        raise LogicPathError(f"instance {name} has a connection by position")
                    pin = words[index + 1]
                    index += 3
                    if words[index] == ")":
                        index += 1
                        continue
                    pins[pin], index = net_name(words, index)
                    if words[index] != ")":
                        raise LogicPathError(f"pin {name}/{pin} is not a plain net")
                    index += 1
                if words[index + 1] != ";":
                    raise LogicPathError(f"instance {name} is not closed")
                instances.append(Instance(name, cell, pins))
                index += 2
    except (IndexError, ValueError):
        raise LogicPathError(f"{path.name} ends inside a statement") from None
    if index != len(words) - 2:
        raise LogicPathError(f"{path.name} has no endmodule")
    return Netlist(top, ports, instances, aliases)


def read_subcircuits(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            found[words[1]] = words[2:]
    if not found:
        raise LogicPathError(f"no subcircuits in {path}")
    return found


# ------------------------------------------------------------------
# Extracted cells
# ------------------------------------------------------------------

DIFFUSION = ("ad", "as", "pd", "ps")


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_extracted(path, name, ports):
    # The cell's ports must be the kit's by name, in whatever order
    # Magic writes them, and every transistor must carry its drawn
    # diffusion.
    path = Path(path)
    if not path.is_file():
        raise LogicPathError(f"Magic wrote no {path.name}")
    body = None
    for line in joined_lines(path.read_text()):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == name:
            if body is not None:
                raise LogicPathError(f"{path.name} holds {name} twice")
            body = [line]
        elif body is not None and body[-1].split()[0].lower() != ".ends":
            body.append(line)
    if body is None:
        raise LogicPathError(f"{path.name} holds no subcircuit {name}")
    if body[-1].split()[0].lower() != ".ends":
        raise LogicPathError(f"{name} in {path.name} has no .ends")

    found = body[0].split()[2:]
    if len(set(found)) != len(found) or set(found) != set(ports):
        raise LogicPathError(f"extracted {name} has ports {' '.join(found)}, "
                             f"the kit's has {' '.join(ports)}")
    devices = 0
    for line in body[1:-1]:
        words = line.split()
        if words[0][0].lower() not in "xm":
            continue
        devices += 1
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        for key in DIFFUSION:
            if key not in values:
                raise LogicPathError(f"{name}/{words[0]} has no {key}")
            if not number(values[key], f"{name}/{words[0]} {key}") > 0:
                raise LogicPathError(f"{name}/{words[0]} has {key} {values[key]}")
    if not devices:
        raise LogicPathError(f"extracted {name} holds no transistors")
    return found, "\n".join(body)


def extract_cells(run, names, kit, layouts=LAYOUTS):
    # Each kit layout is copied into the run folder and extracted there,
    # with every coupling capacitance and the drawn diffusion.
    folder = Path(run) / "logic_path_cells"
    folder.mkdir(parents=True, exist_ok=True)
    names = sorted(set(names))
    for path in (MAGICRC, EXTRACT):
        if not path.is_file():
            raise LogicPathError(f"no {path} for Magic")
    for name in names:
        layout = Path(layouts) / f"{name}.mag"
        if not layout.is_file():
            raise LogicPathError(f"no layout {layout}")
        if name not in kit:
            raise LogicPathError(f"{name} has no subcircuit in the kit's netlist")
        shutil.copyfile(layout, folder / layout.name)
        (folder / f"{name}.spice").unlink(missing_ok=True)

    settings = {"PDK_ROOT": str(PDK_ROOT), "LOGIC_CELLS": " ".join(names)}
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(EXTRACT)],
                            cwd=folder, capture_output=True, text=True,
                            env={**os.environ, **settings})
    output = result.stdout + result.stderr
    (folder / "extract.log").write_text(output)
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors or "LOGIC_PATH CELLS EXTRACTED" not in output:
        reason = errors[0] if errors else f"exit {result.returncode}"
        raise LogicPathError(f"Magic failed: {reason}")

    subcircuits = {}
    bodies = []
    for name in names:
        subcircuits[name], body = read_extracted(folder / f"{name}.spice", name, kit[name])
        bodies.append(body)
    library = folder / "logic_path_cells.spice"
    library.write_text("* kit cells as Magic extracts them\n\n" + "\n\n".join(bodies) + "\n")
    return library, subcircuits


# ------------------------------------------------------------------
# Liberty functions
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    directions: dict
    functions:  dict


BRACE = re.compile(r"[{}]")


def block(text, start):
    # the text between the brace that follows start and its partner
    opening = text.find("{", start)
    depth = 0
    for brace in BRACE.finditer(text, max(opening, 0)):
        depth += 1 if brace.group(0) == "{" else -1
        if depth == 0:
            return text[opening + 1:brace.start()]
    raise LogicPathError("unbalanced braces in the Liberty")


def parse_function(text):
    # Liberty precedence: inversion, then XOR, then AND, then OR
    words = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]", text)
    if "".join(words) != re.sub(r"\s+", "", text):
        raise LogicPathError(f"unreadable Liberty function {text}")
    position = 0

    def peek():
        return words[position] if position < len(words) else None

    def take():
        nonlocal position
        position += 1
        return words[position - 1]

    def either():
        terms = [both()]
        while peek() in ("|", "+"):
            take()
            terms.append(both())
        return lambda values: any(term(values) for term in terms)

    def both():
        factors = [exclusive()]
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", ")")):
            if peek() in ("&", "*"):
                take()
            factors.append(exclusive())
        return lambda values: all(factor(values) for factor in factors)

    def exclusive():
        factors = [inverse()]
        while peek() == "^":
            take()
            factors.append(inverse())
        return lambda values: sum(factor(values) for factor in factors) % 2 == 1

    def inverse():
        if peek() == "!":
            take()
            inner = inverse()
            return lambda values: not inner(values)
        inner = atom()
        while peek() == "'":
            take()
            inner = (lambda previous: lambda values: not previous(values))(inner)
        return inner

    def atom():
        word = take() if peek() is not None else None
        if word == "(":
            inner = either()
            if peek() != ")":
                raise LogicPathError(f"unbalanced Liberty function {text}")
            take()
            return inner
        if word in ("0", "1"):
            return lambda values: word == "1"
        if word is None or not re.fullmatch(r"[A-Za-z_]\w*", word):
            raise LogicPathError(f"unreadable Liberty function {text}")
        return lambda values: bool(values[word])

    function = either()
    if position != len(words):
        raise LogicPathError(f"unreadable Liberty function {text}")
    return function


def read_liberty(path, names):
    text = Path(path).read_text()
    cells = {}
    for name in sorted(set(names)):
        match = re.search(rf'\bcell\s*\(\s*"?{re.escape(name)}"?\s*\)', text)
        if match is None:
            raise LogicPathError(f"{name} is not in {Path(path).name}")
        body = block(text, match.end())
        directions = {}
        functions = {}
        for pin in re.finditer(r'(?<![\w])pin\s*\(\s*"?(\w+)"?\s*\)', body):
            inside = block(body, pin.end())
            direction = re.search(r'\bdirection\s*:\s*"?(\w+)"?\s*;', inside)
            if direction is None:
                raise LogicPathError(f"{name}/{pin.group(1)} has no direction")
            directions[pin.group(1)] = direction.group(1)
            function = re.search(r'\bfunction\s*:\s*"([^"]*)"\s*;', inside)
            if direction.group(1) == "output" and function is not None:
                functions[pin.group(1)] = parse_function(function.group(1))
        cells[name] = Cell(directions, functions)
    return cells


# ------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Wire:
    capacitance: float
    resistance:  float


UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6,
         "OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6}


def read_spef(path):
    # Coupling capacitance is grounded on the net whose section lists
    # it, as OpenSTA reads it. Capacitance in farads, resistance in ohms.
    path = Path(path)
    if not path.is_file():
        raise LogicPathError(f"no SPEF {path}")
    names = {}
    wires = {}
    scale = {"C": None, "R": None}
    section = current = None
    total = listed = resistance = 0.0

    def name(word):
        return names.get(word, word).replace("\\", "")

    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        key = words[0]
        where = f"line {line_number} of {path.name}"
        if key in ("*C_UNIT", "*R_UNIT"):
            unit = words[2].upper() if len(words) == 3 else ""
            if unit not in UNITS:
                raise LogicPathError(f"{where}: unknown unit in {line.strip()}")
            scale[key[1]] = number(words[1], where) * UNITS[unit]
        elif key == "*NAME_MAP":
            section = "names"
        elif key == "*PORTS":
            section = "ports"
        elif key == "*D_NET":
            if scale["C"] is None or scale["R"] is None:
                raise LogicPathError(f"{path.name} has no capacitance or resistance unit")
            if len(words) != 3 or current is not None:
                raise LogicPathError(f"{where}: garbled {line.strip()}")
            current = name(words[1])
            total = number(words[2], where) * scale["C"]
            listed = resistance = 0.0
            section = "net"
        elif key in ("*CONN", "*CAP", "*RES"):
            if current is None:
                raise LogicPathError(f"{where}: {key} outside a net")
            section = key
        elif key == "*END":
            if current is None:
                raise LogicPathError(f"{where}: *END outside a net")
            if abs(listed - total) > 1e-3 * total + 1e-21:
                raise LogicPathError(f"net {current}: capacitances add to {listed:.6g} F, "
                                     f"its total is {total:.6g} F")
            wires[current] = Wire(total, resistance)
            current = section = None
        elif section == "names" and key.startswith("*") and len(words) == 2:
            names[key] = words[1]
        elif section == "*CAP":
            if len(words) not in (3, 4):
                raise LogicPathError(f"{where}: garbled capacitance {line.strip()}")
            value = number(words[-1], where) * scale["C"]
            if value < 0:
                raise LogicPathError(f"{where}: negative capacitance")
            listed += value
        elif section == "*RES":
            if len(words) != 4:
                raise LogicPathError(f"{where}: garbled resistance {line.strip()}")
            value = number(words[3], where) * scale["R"]
            if value < 0:
                raise LogicPathError(f"{where}: negative resistance")
            resistance += value
        elif section in ("names", "ports", "*CONN") or key.startswith("*"):
            continue
        else:
            raise LogicPathError(f"{where}: garbled {line.strip()}")
    if current is not None:
        raise LogicPathError(f"net {current} has no *END")
    if not wires:
        raise LogicPathError(f"{path.name} holds no nets")
    return wires


# ------------------------------------------------------------------
# OpenSTA report
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    name: str
    edge: str
    time: float
    port: bool = False


@dataclass(frozen=True)
class TimedPath:
    start:   str
    end:     str
    origin:  float
    arrival: float
    points:  tuple

    @property
    def delay(self):
        return self.arrival - self.points[0].time


@dataclass(frozen=True)
class Report:
    register: str
    cell:     str
    derated:  TimedPath
    nominal:  TimedPath


ROW    = re.compile(r"^\s*(\S+)\s+(\S+)\s+([\^v])\s+(.+?)\s*$")
PLAIN  = re.compile(r"^\s*(\S+)\s+(\S+)\s+([a-z].*?)\s*$")


def read_path(lines, section):
    start = end = origin = arrival = None
    points = []
    table = False
    for line in lines:
        text = line.strip()
        if text.startswith("No paths found"):
            raise LogicPathError(f"OpenSTA found no {section} path")
        if text.startswith("Startpoint:"):
            start = text.split()[1]
        elif text.startswith("Endpoint:"):
            end = text.split()[1]
        elif text.startswith("---") and start is not None and arrival is None:
            table = True
        elif table and text.endswith("data arrival time"):
            arrival = number(text.split()[0], "data arrival time") * 1e-9
            break
        elif table and text and not text.endswith("(net)"):
            row = ROW.match(line)
            if row is None:
                plain = PLAIN.match(line)
                if plain is None:
                    raise LogicPathError(f"unreadable path row: {text}")
                number(plain.group(1), f"delay in '{text}'")
                number(plain.group(2), f"time in '{text}'")
                continue
            delay = number(row.group(1), f"delay in '{text}'")
            moment = number(row.group(2), f"time in '{text}'") * 1e-9
            what = row.group(4)
            if delay < -1e-3:
                raise LogicPathError(f"negative delay at {what}")
            if what == "input external delay":
                origin = moment
                continue
            pin = re.fullmatch(r"(\S+) \((.+)\)", what)
            if pin is None:
                raise LogicPathError(f"unreadable path row: {text}")
            points.append(Point(pin.group(1), row.group(3), moment, pin.group(2) in ("in", "out")))
    if start is None or end is None:
        raise LogicPathError(f"{section} path has no start or end")
    if origin is None:
        raise LogicPathError(f"{section} path has no input external delay")
    if arrival is None or not points:
        raise LogicPathError(f"{section} path has no data arrival time")
    if not points[0].port or points[0].name != start:
        raise LogicPathError(f"{section} path does not start at the port {start}")
    if points[-1].edge != "^" or not points[-1].name.endswith("/D"):
        raise LogicPathError(f"{section} path does not end rising at a D pin")
    if abs(points[-1].time - arrival) > 1e-13:
        raise LogicPathError(f"{section} path ends at {points[-1].time:.4e} s, "
                             f"its arrival is {arrival:.4e} s")
    if not origin <= points[0].time <= arrival:
        raise LogicPathError(f"{section} path times do not rise from the input delay")
    return TimedPath(start, end, origin, arrival, tuple(points))


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise LogicPathError(f"OpenSTA wrote no report {path.name}")
    register = cell = None
    sections = {}
    current = None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["logic_path", "register"] and len(words) == 4:
            register, cell = words[2], words[3]
        elif words[:2] == ["logic_path", "section"] and len(words) == 3:
            current = words[2]
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    if register is None:
        raise LogicPathError("OpenSTA report names no register")
    paths = {}
    for name in ("derated", "nominal"):
        if name not in sections:
            raise LogicPathError(f"OpenSTA report has no {name} path")
        paths[name] = read_path(sections[name], name)
        if paths[name].end != register:
            raise LogicPathError(f"{name} path ends at {paths[name].end}, not at {register}")
    return Report(register, cell, paths["derated"], paths["nominal"])


def case_values(nth, ports):
    bits = sum(1 for port in ports if re.fullmatch(r"nth\[\d+\]", port))
    if not bits or not 0 <= nth < 2 ** bits:
        raise LogicPathError(f"n_th {nth} does not fit the {bits} nth ports")
    return {f"nth[{bit}]": (nth >> bit) & 1 for bit in range(bits)}


def run_sta(run, name, liberty, sdc, case, netlist=None, top=None, spef=None,
            odb=None, rules=None, traced=None):
    report = run / f"{name}.txt"
    report.unlink(missing_ok=True)
    settings = {
        "LOGIC_LIBERTY": str(liberty),
        "LOGIC_SDC":     str(sdc),
        "LOGIC_REPORT":  str(report),
        "LOGIC_CASE":    " ".join(f"{{{port}}} {value}" for port, value in case.items()),
        "LOGIC_OUTPUT":  OUTPUT,
        "LOGIC_FROM":    f"{INPUTS}*",
    }
    if traced is not None:
        settings["LOGIC_START"] = traced[0].name
        settings["LOGIC_THROUGH"] = " ".join(
            f"{'rise' if point.edge == '^' else 'fall'} {{{point.name}}}" for point in traced[1:-1])
    if odb is not None:
        spef = run / "logic_path.spef"
        settings.update(LOGIC_ODB=str(odb), LOGIC_RULES=str(rules), LOGIC_SPEF=str(spef))
        command = ["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)]
        needed = [liberty, sdc, odb, rules]
    else:
        settings.update(LOGIC_VERILOG=str(netlist), LOGIC_TOP=top, LOGIC_SPEF=str(spef))
        command = ["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)]
        needed = [liberty, sdc, netlist, spef]
    for path in needed:
        if not Path(path).is_file():
            raise LogicPathError(f"no {path} for OpenSTA")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, **settings})
    output = result.stdout + result.stderr
    (run / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors:
        raise LogicPathError("OpenSTA failed: " + (errors[0] if errors else f"exit {result.returncode}"))
    return read_report(report), spef


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

@dataclass
class Deck:
    text:   str
    nodes:  dict
    probes: list
    cells:  int


def build_deck(netlist, subcircuits, wires, case, vdd, header, title, stop_ps,
               driver=DRIVER, ramp_ps=RAMP_PS, step_ps=STEP_PS, library=CELLS):
    nodes = {"1'b0": "0", "1'b1": "vdd"}

    def node(net):
        net = netlist.net(net)
        if net not in nodes:
            nodes[net] = f"n{len(nodes) - 1}"
        return nodes[net]

    lines = [f"* {title}", f".include {header}", f".include {library}", ""]

    # supplies and static inputs
    lines += ["* supplies and static inputs", f"vdd vdd 0 {vdd}", f"vclk {node(CLOCK)} 0 0"]
    for port, value in case.items():
        if port not in netlist.ports:
            raise LogicPathError(f"no port {port} in {netlist.top}")
        lines.append(f"v{port.replace('[', '').replace(']', '')} {node(port)} 0 {vdd if value else 0}")

    # step on every input, through the SDC's driving cell
    inputs = sorted((port for port, kind in netlist.ports.items()
                     if kind == "input" and re.fullmatch(rf"{INPUTS}\[\d+\]", port)),
                    key=lambda port: int(port[len(INPUTS) + 1:-1]))
    if not inputs:
        raise LogicPathError(f"no {INPUTS} ports in {netlist.top}")
    full = ramp_ps / 0.6
    begin = START_PS - full / 2
    lines += ["", f"* {INPUTS} ramp, {ramp_ps:g} ps from 20 to 80%",
              f"vramp ramp 0 pwl(0 0 {begin:.4f}p 0 {begin + full:.4f}p {vdd})"]
    for port in inputs:
        bit = port[len(INPUTS) + 1:-1]
        if driver is None:
            lines.append(f"vdrive{bit} {node(port)} ramp 0")
            continue
        connection = [SUPPLIES.get(pin, {"A": "ramp", "X": node(port)}.get(pin))
                      for pin in subcircuits[driver]]
        if None in connection:
            raise LogicPathError(f"driver {driver} has pins other than A and X")
        lines.append(f"xdrive{bit} {' '.join(connection)} {driver}")

    # cells
    lines += ["", "* routed cells"]
    count = 0
    for index, instance in enumerate(netlist.instances):
        if instance.cell not in subcircuits:
            if instance.pins:
                raise LogicPathError(f"no SPICE model of {instance.cell} ({instance.name})")
            continue
        pins = subcircuits[instance.cell]
        if all(pin in SUPPLIES for pin in pins):
            continue
        unknown = set(instance.pins) - set(pins)
        if unknown:
            raise LogicPathError(f"{instance.name} has pins {sorted(unknown)} that "
                                 f"{instance.cell} lacks")
        connection = []
        for pin in pins:
            if pin in SUPPLIES:
                connection.append(SUPPLIES[pin])
            elif pin in instance.pins:
                connection.append(node(instance.pins[pin]))
            else:
                connection.append(f"open{index}_{pin}")
        lines += [f"* {instance.name}", f"x{index} {' '.join(connection)} {instance.cell}"]
        count += 1
    if not count:
        raise LogicPathError("the netlist has no cells to simulate")

    # wires
    lines += ["", "* extracted wire capacitance"]
    fanout = {}
    for net in [*(net for instance in netlist.instances for net in instance.pins.values()),
                *netlist.ports]:
        fanout[netlist.net(net)] = fanout.get(netlist.net(net), 0) + 1
    unknown = sorted(set(wires) - set(nodes) - set(netlist.aliases))
    if unknown:
        raise LogicPathError(f"SPEF nets missing from the netlist: {', '.join(unknown[:5])}")
    bare = sorted(net for net, pins in fanout.items()
                  if pins > 1 and net not in wires and nodes.get(net) not in ("0", "vdd"))
    if bare:
        raise LogicPathError(f"nets without parasitics: {', '.join(bare[:5])}")
    for index, (net, wire) in enumerate(sorted(wires.items())):
        if nodes.get(netlist.net(net)) not in ("0", "vdd"):
            lines.append(f"c{index} {node(net)} 0 {wire.capacitance:.6e}")

    # every net is recorded, for the trace
    probes = ["ramp"] + [name for name in nodes.values() if name not in ("0", "vdd")]
    step = f"{step_ps:g}p"
    lines += ["", f".tran {step} {stop_ps:.0f}p 0 {step}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", "run",
              "wrdata logic_path_waves.txt " + " ".join(f"v({name})" for name in probes),
              ".endc", ".end"]
    return Deck("\n".join(lines) + "\n", nodes, probes, count)


def start(deck, run, folder="ngspice"):
    # ngspice reads the kit's binned models once for the whole deck only
    # in its HSPICE mode, which the kit's own ngspice setup also sets.
    # In the default mode every transistor copies the bins, and the
    # load time grows with the square of the transistor count (170 s
    # in place of 11 s for 335 cells).
    run = Path(run) / folder
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    path = run / "logic_path.sp"
    path.write_text(deck.text)
    (run / "logic_path_waves.txt").unlink(missing_ok=True)
    log = (run / "logic_path.log").open("w")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=run, stdout=log,
                               stderr=subprocess.STDOUT, text=True)
    log.close()
    return process, run


def finish(started, deck):
    process, run = started
    code = process.wait()
    output = (run / "logic_path.log").read_text()
    errors = [line for line in output.splitlines() if re.match(r"^\s*error\b", line, re.IGNORECASE)]
    if code != 0 or errors:
        reason = errors[0].strip() if errors else f"exit {code}"
        raise LogicPathError(f"ngspice failed in {run.name}: {reason}")
    return read_waves(run / "logic_path_waves.txt", deck.probes)


def simulate(deck, run, folder="ngspice"):
    return finish(start(deck, run, folder), deck)


def read_waves(path, probes):
    path = Path(path)
    if not path.is_file():
        raise LogicPathError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if names[1:] != [f"v({probe})" for probe in probes]:
        raise LogicPathError(f"{path.name} columns are not the probes")
    rows = [line for line in lines[1:] if line.strip()]
    if len(rows) < 2:
        raise LogicPathError(f"{path.name} has no transient")
    try:
        table = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise LogicPathError(f"garbled {path.name}: {error}") from None
    if table.shape[1] != len(names):
        raise LogicPathError(f"{path.name} rows are not the probes")
    if not np.all(np.isfinite(table)):
        raise LogicPathError(f"{path.name} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise LogicPathError(f"time does not rise in {path.name}")
    return {name: table[:, column] for column, name in enumerate(["time", *probes])}


# ------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------

def crossings(time, signal, level):
    # every crossing of level, as (time, True rising or False falling)
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > level
    found = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        found.append((float(time[index] + fraction * (time[index + 1] - time[index])),
                      bool(above[index + 1])))
    return found


def final_edge(time, signal, level, rising):
    # the last crossing, after which the signal stays on its new side
    found = crossings(time, signal, level)
    if not found or found[-1][1] != rising:
        return None
    return found[-1][0]


def data_edge(time, signal, vdd, start):
    # D must sit low before the step and settle high after it
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    before = signal[time <= start]
    if before.size == 0 or np.max(before) > 0.2 * vdd:
        raise LogicPathError("D is not low before the step")
    if signal[-1] < 0.8 * vdd:
        raise LogicPathError("no D edge: D does not settle high")
    edge = final_edge(time, signal, vdd / 2, rising=True)
    if edge is None or edge <= start:
        raise LogicPathError("no rising D edge after the step")
    return edge, len(crossings(time, signal, vdd / 2))


def trace(netlist, library, levels, data, moment):
    # Walks back from D's last edge to an input port. At each cell the
    # input change that gave the output its final value, by the cell's
    # Liberty function, is followed: the last input to arrive where all
    # must switch, the first where one controlling input is enough.
    # levels maps a net to its initial level and its crossings.
    drivers = {}
    for instance in netlist.instances:
        cell = library.get(instance.cell)
        if cell is None:
            continue
        for pin, net in instance.pins.items():
            if pin in cell.functions:
                drivers[netlist.net(net)] = (instance, pin)

    points = []
    net, value = data, True
    while net not in netlist.ports:
        if net not in drivers:
            raise LogicPathError(f"net {net} has no driving cell to trace through")
        instance, output = drivers[net]
        cell = library[instance.cell]
        inputs = {pin: netlist.net(other) for pin, other in instance.pins.items()
                  if cell.directions.get(pin) == "input"}
        state = {pin: levels[other][0] for pin, other in inputs.items()}
        events = sorted((when, pin) for pin, other in inputs.items()
                        for when, _ in levels[other][1] if when < moment)
        function = cell.functions[output]
        cause = None
        try:
            settled = function(state) == value
            for when, pin in events:
                state[pin] = not state[pin]
                now = function(state) == value
                if now and not settled:
                    cause = (when, pin)
                settled = now
        except KeyError as error:
            raise LogicPathError(f"{instance.cell}/{output} depends on {error}, "
                                 "which is no input pin") from None
        if not settled or cause is None:
            raise LogicPathError(f"{instance.name}/{output} reaches its final value "
                                 "with no input change to explain it")
        when, pin = cause
        rising = state_after(levels, inputs[pin], when)
        points.append(Point(f"{instance.name}/{output}", "^" if value else "v", moment))
        points.append(Point(f"{instance.name}/{pin}", "^" if rising else "v", when))
        net, value, moment = inputs[pin], rising, when
    points.append(Point(net, "^" if value else "v", moment, port=True))
    return tuple(reversed(points))


def state_after(levels, net, moment):
    initial, edges = levels[net]
    for when, rising in edges:
        if when <= moment:
            initial = rising
    return initial


def ratio(simulated, timed):
    if not simulated > 0 or not timed > 0:
        raise LogicPathError(f"delays must be positive: simulated {simulated:g}, OpenSTA {timed:g}")
    return simulated / timed


def agrees(value, band=AGREEMENT):
    low, high = band
    if not low <= value <= high:
        raise LogicPathError(f"simulation over OpenSTA is {value:.4g}, outside {low:g} to {high:g}")
    return value


def kit_header(run, corner_name):
    # the kit's models as the sign-off configuration's header brings them
    if corner_name not in CORNERS:
        raise LogicPathError(f"no models for corner {corner_name}")
    corner = CORNERS[corner_name]
    process = corner.process
    lines = [f"* kit models at {corner_name}"]
    lines += [f".param {name}=1" if name.endswith("factor") else f".param {name}=0"
              for name in ("MC_MM_SWITCH", "MC_PR_SWITCH", "corner_factor",
                           "process_mc_factor", "mismatch_factor")]
    lines += [f".include {COMBINED}/continuous/{name}.spice" for name in
              (f"parameters_fet_{process}", "parameters_res_nom", "parameters_cap_nom",
               "models_global", "models_fet", "models_bjt", "models_diodes",
               "models_resistors", "models_capacitors")]
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/res_typical__cap_typical.spice",
              f".include {COMBINED}/rescap/res_typical__cap_typical__lin.spice",
              ".option seed=1 klu",
              f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}"]
    path = Path(run) / "kit_models.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Event:
    title:     str
    edge:      float
    crossings: int
    traced:    tuple
    report:    Report

    @property
    def simulated(self):
        return self.edge - self.traced[0].time


def environment(name, default=None):
    value = os.environ.get(name, default)
    if not value:
        raise LogicPathError(f"{name} is not set")
    return value


def event(title, waves, deck, netlist, library, data, pin, vdd, timing):
    # The path that set D's last edge is timed by OpenSTA. The worst
    # path may rest on an input falling or on a side input that this
    # event never sets, and is reported beside it.
    start = final_edge(waves["time"], waves["ramp"], vdd / 2, rising=True)
    edge, count = data_edge(waves["time"], waves[deck.nodes[data]], vdd, start)
    levels = {}
    for net, name in deck.nodes.items():
        if name not in ("0", "vdd"):
            signal = waves[name]
            levels[net] = (bool(signal[0] > vdd / 2), crossings(waves["time"], signal, vdd / 2))
    traced = trace(netlist, library, levels, data, edge) + (Point(pin, "^", edge),)
    if not re.fullmatch(rf"{INPUTS}\[\d+\]", traced[0].name):
        raise LogicPathError(f"D's edge in the {title} traces back to {traced[0].name}, "
                             "not to an input")
    report = timing(traced)
    if [(point.name, point.edge) for point in report.nominal.points] != \
            [(point.name, point.edge) for point in traced]:
        raise LogicPathError(f"OpenSTA's path leaves the one traced in the {title}")
    return Event(title, edge, count, traced, report)


def print_event(found):
    path = found.report.nominal
    port = found.traced[0].time
    print(f"{found.title}: traced from {found.traced[0].name}")
    print("point                              edge   sta_ps   sim_ps")
    for timed, simulated in zip(path.points, found.traced):
        print(f"{timed.name:34s} {'rise' if timed.edge == '^' else 'fall':4s} "
              f"{(timed.time - path.points[0].time) * 1e12:8.1f} "
              f"{(simulated.time - port) * 1e12:8.1f}")


def bench(run, header, corner_name, netlist_path, sdc, odb=None, spef=None, top=TOP,
          nth=NTH, vdd=None, step_ps=STEP_PS):
    if corner_name not in CORNERS:
        raise LogicPathError(f"no Liberty for corner {corner_name}")
    corner = CORNERS[corner_name]
    if vdd is not None and abs(vdd - corner.vdd) > 1e-6:
        raise LogicPathError(f"supply {vdd:g} V differs from the Liberty's {corner.vdd:g} V")
    liberty = Path(str(LIBERTY).format(corner.liberty))
    header = Path(header).resolve()
    run = Path(run).resolve()
    run.mkdir(parents=True, exist_ok=True)
    clock = time.monotonic()

    # worst path, and the parasitics
    netlist = read_verilog(netlist_path)
    case = case_values(nth, netlist.ports)
    worst, spef = run_sta(run, "logic_path_worst", liberty, sdc, case, netlist=netlist_path,
                          top=top, spef=spef, odb=odb, rules=Path(str(RULES).format(corner.rules)))

    # The kit's SPICE netlist of the cells holds no diffusion areas and
    # no wiring inside the cells, and runs faster than the Liberty. The
    # cells as Magic extracts them give logic_ratio, and the kit's
    # netlist gives logic_ratio_kit beside it.
    kit = read_subcircuits(CELLS)
    used = {instance.cell for instance in netlist.instances
            if instance.pins and instance.cell in kit} | {DRIVER}
    cells, extracted = extract_cells(run, used, kit)

    # all inputs rise together, on both netlists of the cells
    wires = read_spef(spef)
    stop = START_PS + SPAN * worst.nominal.delay * 1e12 + SETTLE_PS
    title = f"logic_path {top} {corner_name}"
    decks = {
        "extracted": build_deck(netlist, extracted, wires, case, corner.vdd, header,
                                f"{title}, extracted cells", stop, step_ps=step_ps, library=cells),
        "kit":       build_deck(netlist, kit, wires, case, corner.vdd, header,
                                f"{title}, kit cells", stop, step_ps=step_ps),
    }
    started = {}
    waves = {}
    try:
        for name, deck in decks.items():
            started[name] = start(deck, run, f"ngspice_{name}")
        for name, deck in decks.items():
            waves[name] = finish(started.pop(name), deck)
    finally:
        for process, _ in started.values():
            process.kill()
            process.wait()

    # each event's own path through OpenSTA
    pin = worst.nominal.points[-1].name
    data = netlist.pin_net(pin)
    library = read_liberty(liberty, {instance.cell for instance in netlist.instances})
    reports = {}

    def timing(traced):
        key = tuple((point.name, point.edge) for point in traced)
        if key not in reports:
            reports[key], _ = run_sta(run, f"logic_path_traced{len(reports)}", liberty, sdc, case,
                                      netlist=netlist_path, top=top, spef=spef, traced=traced)
        return reports[key]

    events = {name: event(f"{name} cells", waves[name], decks[name], netlist, library, data,
                          pin, corner.vdd, timing)
              for name in decks}

    # stages
    print(f"register {worst.register} ({worst.cell}), worst from {worst.nominal.start}")
    for found in events.values():
        print_event(found)

    drawn, bare = events["extracted"], events["kit"]
    figures = {
        "logic_sim_ps":          drawn.simulated * 1e12,
        "logic_sta_ps":          drawn.report.nominal.delay * 1e12,
        "logic_sim_kit_ps":      bare.simulated * 1e12,
        "logic_sta_kit_ps":      bare.report.nominal.delay * 1e12,
        "logic_sta_derated_ps":  drawn.report.derated.delay * 1e12,
        "logic_sta_worst_ps":    worst.nominal.delay * 1e12,
        "logic_stages":          sum(1 for point in drawn.traced if not point.port) // 2,
        "logic_cells":           decks["extracted"].cells,
        "logic_cell_kinds":      len(extracted),
        "logic_d_crossings":     drawn.crossings,
        "logic_wire_rc_ps":      max(wire.capacitance * wire.resistance for wire in wires.values()) * 1e12,
    }
    figures["logic_ratio"] = ratio(figures["logic_sim_ps"], figures["logic_sta_ps"])
    figures["logic_ratio_kit"] = ratio(figures["logic_sim_kit_ps"], figures["logic_sta_kit_ps"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"wall time {time.monotonic() - clock:.1f} s")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="one logic path of sflash_logic in ngspice against OpenSTA")
    parser.add_argument("--odb", type=Path, default=ODB, help="routed database, extracted afresh")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="routed Verilog netlist")
    parser.add_argument("--spef", type=Path, help="parasitics, instead of extracting the database")
    parser.add_argument("--sdc", type=Path, default=SDC)
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--nth", type=int, default=NTH)
    parser.add_argument("--step-ps", type=float, default=STEP_PS)
    parser.add_argument("--run", type=Path, help="run folder (default SIGNOFF_DIR)")
    parser.add_argument("--corner", help="simulate on the kit's own models at this corner "
                                         "(default SIGNOFF_HEADER at SIGNOFF_CORNER)")
    args = parser.parse_args(argv)
    try:
        run = args.run or Path(environment("SIGNOFF_DIR"))
        if args.corner:
            run.mkdir(parents=True, exist_ok=True)
            corner, header, vdd = args.corner, kit_header(run, args.corner), None
        else:
            corner, header = environment("SIGNOFF_CORNER", "tt"), environment("SIGNOFF_HEADER")
            vdd = os.environ.get("SIGNOFF_VDD")
        figures = bench(run, header, corner, args.netlist, args.sdc,
                        odb=None if args.spef else args.odb, spef=args.spef,
                        top=args.top, nth=args.nth, step_ps=args.step_ps,
                        vdd=None if vdd is None else number(vdd, "SIGNOFF_VDD"))
        agrees(figures["logic_ratio"])
    except LogicPathError as error:
        print(f"logic_path: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
