# ------------------------------------------------------------------
# mismatch.py    threshold mismatch from the kit's own models
# ------------------------------------------------------------------

import ast
import functools
import math
import operator
import os
import re
from pathlib import Path

LIBRARY = Path("libs.tech/combined/sky130.lib.spice")
SECTION = "tt_mm"

SUFFIX     = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
              "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER     = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpf])[a-z]*(?![\w(])")
NAME       = re.compile(r"\b([a-z_]\w*)\b(?!\s*\()")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)")
INCLUDE    = re.compile(r'^\.include\s+"?([^"\s]+)"?', re.IGNORECASE)
COMMENT    = re.compile(r";|\s\$")

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow}
FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max,
             "exp": math.exp, "log": math.log}


class MismatchError(Exception):
    pass


# ------------------------------------------------------------------
# Model library
# ------------------------------------------------------------------

def statements(text):
    joined = []
    for raw in text.splitlines():
        line = COMMENT.split(raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


class Library:
    def __init__(self, path, section):
        if not path.is_file():
            raise MismatchError(f"no model library {path}")
        match = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl",
                          path.read_text(), re.MULTILINE | re.DOTALL)
        if not match:
            raise MismatchError(f"{path} has no section {section}")
        self.params = {}
        self.subckts = {}
        self.scale = 1.0
        self.read(path, match.group(1))

    def read(self, path, text):
        subckt = None
        for line in statements(text):
            word = line.split()[0].lower()
            if word == ".include":
                included = (path.parent / INCLUDE.match(line).group(1)).resolve()
                if not included.is_file():
                    raise MismatchError(f"{path} includes {included}, which is missing")
                self.read(included, included.read_text())
            elif word == ".subckt":
                subckt = line.split()[1].lower()
                self.subckts[subckt] = [line]
            elif word == ".ends":
                subckt = None
            elif subckt:
                self.subckts[subckt].append(line)
            elif word == ".param":
                self.params.update(assignments(line))
            elif word in (".option", ".options") and "scale" in assignments(line):
                self.scale = Scope({}).value(assignments(line)["scale"])


def assignments(line):
    return {name.lower(): value for name, value in ASSIGNMENT.findall(line)}


@functools.lru_cache(maxsize=4)
def library(path):
    return Library(path, SECTION)


# ------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------

class Scope:
    def __init__(self, params, draw=0.0):
        self.params = params
        self.draw = draw

    def value(self, text, seen=()):
        text = text.strip().strip("{}'").lower()
        text = NUMBER.sub(lambda m: f"({m.group(1)}{m.group(2) or ''}*{SUFFIX[m.group(3)]})", text)

        # Names such as "as" are Python keywords, so every name is prefixed
        text = NAME.sub(r"_\1", text)
        try:
            tree = ast.parse(text, mode="eval")
        except SyntaxError as error:
            raise MismatchError(f"cannot read the expression {text!r}") from error
        return self.node(tree.body, seen)

    def node(self, node, seen):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            name = node.id[1:]
            if name in seen or name not in self.params:
                raise MismatchError(f"the models do not define {name}")
            return self.value(self.params[name], seen + (name,))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self.node(node.operand, seen)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self.node(node.left, seen), self.node(node.right, seen))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            function = node.func.id
            args = [self.node(arg, seen) for arg in node.args]
            if function == "agauss" and len(args) == 3:
                mean, deviation, sigmas = args
                return mean + self.draw * deviation / sigmas
            if function in FUNCTIONS:
                return float(FUNCTIONS[function](*args))
        raise MismatchError(f"cannot evaluate {ast.unparse(node)}")


# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

def subcircuit(models, name):
    """Lines of a device's subcircuit and the parameters in force inside it."""
    if name not in models.subckts:
        raise MismatchError(f"the models hold no {name}")
    lines = models.subckts[name]
    params = dict(models.params)
    for line in lines:
        if line.lower().startswith((".subckt", ".param")):
            params.update(assignments(line))
    return lines, params


def card(models, kind):
    """Lines, parameters and the one transistor line of a device's subcircuit."""
    name = f"sky130_fd_pr__{kind}"
    lines, params = subcircuit(models, name)
    transistors = [line for line in lines if line[0].lower() == "m"]
    if len(transistors) != 1:
        raise MismatchError(f"{name} holds {len(transistors)} transistors, not one")
    return lines, params, transistors[0]


def finger(kind, w, l, kit, pdk_root):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = library(root / kit / LIBRARY)
    lines, params, transistor = card(models, kind)
    params.update(l=repr(float(l)), w=repr(float(w)), nf="1.0", mult="1.0")
    model = transistor.split()[5].lower()

    # Bins as ngspice picks them, lower edge in and upper edge out
    bins = [assignments(line) for line in lines
            if line.split()[0].lower() == ".model"
            and line.split()[1].lower().startswith(model + ".")]
    inside = lambda low, value, high: float(low) * (1 - 1e-9) <= value < float(high) * (1 - 1e-9)
    if not any(inside(edges["lmin"], l * models.scale, edges["lmax"])
               and inside(edges["wmin"], w * models.scale, edges["wmax"]) for edges in bins):
        raise MismatchError(f"no {model} bin holds a finger of w = {w:g} and l = {l:g}")
    return params, assignments(transistor)


def threshold_sigma(kind, w, l, nf=1, kit="sky130A", pdk_root=None):
    """Threshold sigma in volts of one device of total width w and length l, in um."""
    params, instance = finger(kind, w / nf, l, kit, pdk_root)

    # The draw enters linearly, so the shift at one sigma is the sigma.
    # A draw that moved any other parameter would need a current term.
    shifts = {}
    for key, value in instance.items():
        if "{" in value or "'" in value:
            shifts[key] = Scope(params, 1.0).value(value) - Scope(params, 0.0).value(value)
    varied = sorted(key for key, shift in shifts.items() if shift and key != "delvto")
    if varied:
        raise MismatchError(f"{kind} also varies {', '.join(varied)} with the mismatch draw")
    if shifts.get("delvto", 0.0) <= 0:
        raise MismatchError(f"{kind} has no threshold mismatch in section {SECTION}")

    # Magic extracts every finger as a device of its own, each with its
    # own draw and the kit's geometry factor at the finger's width. A
    # schematic instance with nf fingers gets one draw at the full width,
    # which gives less mismatch. Leave nf at 1 for that case.
    return shifts["delvto"] / math.sqrt(nf)


def pair_sigma(kind, w, l, nf=1, kit="sky130A", pdk_root=None):
    """Input offset sigma in volts of a pair of two equal devices."""
    return math.sqrt(2) * threshold_sigma(kind, w, l, nf, kit, pdk_root)
