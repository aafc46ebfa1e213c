# ------------------------------------------------------------------
# passives.py    MIM and poly resistor values from the kit's models
# ------------------------------------------------------------------

import functools
import math
import os
from pathlib import Path

from sugra.analysis.mismatch import (LIBRARY, Library, MismatchError, Scope, assignments,
                                    subcircuit)

CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR  = "sky130_fd_pr__res_high_po"

RESISTOR_MODEL = {"rsh", "tc1", "tc2", "tnom"}
TNOM           = 27.0


# ------------------------------------------------------------------
# Model library
# ------------------------------------------------------------------

# The _mm sections hold the corner's own parameter files with the
# mismatch switch on, so a draw of 0 gives the nominal value and a
# draw of 1 one mismatch sigma.
@functools.lru_cache(maxsize=8)
def section(path, process):
    return Library(path, f"{process}_mm")


def device(name, process, kit, pdk_root, **instance):
    """Parameters and element lines of a device's subcircuit for one instance."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = section(root / kit / LIBRARY, process)
    lines, params = subcircuit(models, name)
    params.update({key: repr(float(value)) for key, value in instance.items()})
    params["mult"] = "1.0"

    models_of = {line.split()[1].lower(): assignments(line) for line in lines
                 if line.split()[0].lower() == ".model"}
    elements = [line for line in lines if not line.startswith(".")]
    return params, models_of, elements


def unmoved(name, params, keys):
    """Raise if the mismatch draw moves any of the keys, which the sigma takes as fixed."""
    moved = sorted(key for key in keys
                   if Scope(params, 1.0).value(params[key]) != Scope(params, 0.0).value(params[key]))
    if moved:
        raise MismatchError(f"{name} also varies {', '.join(moved)} with the mismatch draw")


# ------------------------------------------------------------------
# MIM capacitor
# ------------------------------------------------------------------

def mim(w, l, kit, pdk_root):
    params, _, elements = device(CAPACITOR, "tt", kit, pdk_root, w=w, l=l)
    capacitors = [line for line in elements if line[0].lower() == "c"]
    if len(capacitors) != 1 or len(elements) != 1:
        raise MismatchError(f"{CAPACITOR} holds {len(elements)} elements, not one capacitor")
    value = assignments(capacitors[0]).get("c")
    if value is None:
        raise MismatchError(f"{CAPACITOR} gives its capacitor no value")
    return params, value


def unit_capacitance(w, l, kit="sky130A", pdk_root=None):
    """Capacitance in farads of one MIM unit of w by l, in um."""
    params, value = mim(w, l, kit, pdk_root)
    return Scope(params, 0.0).value(value)


def capacitance_sigma(w, l, kit="sky130A", pdk_root=None):
    """Relative mismatch sigma of one MIM unit."""
    params, value = mim(w, l, kit, pdk_root)
    unmoved(CAPACITOR, params, ["wc", "lc"])
    nominal = Scope(params, 0.0).value(value)
    shift = Scope(params, 1.0).value(value) - nominal
    if shift <= 0:
        raise MismatchError(f"{CAPACITOR} has no mismatch in section tt_mm")
    return shift / nominal


def ratio_sigma(unit_sigma, n):
    """Relative sigma of the ratio of two groups of n units each."""
    if n < 1:
        raise ValueError(f"a group holds at least one unit, not {n}")
    return unit_sigma * math.sqrt(2 / n)


# ------------------------------------------------------------------
# Poly resistor
# ------------------------------------------------------------------

def poly(w, l, process, temp, kit, pdk_root):
    """Nominal value and one-sigma shift in ohms of each resistor of the subcircuit."""
    params, models, elements = device(RESISTOR, process, kit, pdk_root, w=w, l=l)
    resistors = [line for line in elements if line[0].lower() == "r"]
    if not resistors:
        raise MismatchError(f"{RESISTOR} holds no resistor")

    pieces = []
    for line in resistors:
        words = line.split()
        instance = assignments(line)
        model = models.get(words[3].lower()) if len(words) > 3 else None
        if model is None:
            raise MismatchError(f"{RESISTOR} has no model for {words[0]}")

        # ngspice would apply these, and the hand value does not
        extra = sorted((set(instance) - {"w", "l"}) | (set(model) - RESISTOR_MODEL))
        if extra:
            raise MismatchError(f"{words[0]} of {RESISTOR} sets {', '.join(extra)}, "
                                "which the hand value leaves out")
        if "rsh" not in model or not {"w", "l"} <= set(instance):
            raise MismatchError(f"{words[0]} of {RESISTOR} lacks rsh, w or l")

        scope = Scope(params, 0.0)
        squares = scope.value(instance["l"]) / scope.value(instance["w"])
        for key in ("w", "l"):
            if Scope(params, 1.0).value(instance[key]) != scope.value(instance[key]):
                raise MismatchError(f"{RESISTOR} also varies {key} of {words[0]} "
                                    "with the mismatch draw")

        delta = temp - scope.value(model.get("tnom", repr(TNOM)))
        heating = (1 + scope.value(model.get("tc1", "0")) * delta
                   + scope.value(model.get("tc2", "0")) * delta ** 2)
        nominal = scope.value(model["rsh"]) * squares * heating
        shift = Scope(params, 1.0).value(model["rsh"]) * squares * heating - nominal
        pieces.append((nominal, shift))
    return pieces


def unit_resistance(w, l, process="tt", temp=25.0, kit="sky130A", pdk_root=None):
    """Resistance in ohms of one res_high_po of w by l, in um, at a corner."""
    return sum(nominal for nominal, _ in poly(w, l, process, temp, kit, pdk_root))


def resistance_sigma(w, l, process="tt", temp=25.0, kit="sky130A", pdk_root=None):
    """Relative mismatch sigma of one res_high_po, body and head drawn apart."""
    pieces = poly(w, l, process, temp, kit, pdk_root)
    total = sum(nominal for nominal, _ in pieces)
    spread = math.sqrt(sum(shift ** 2 for _, shift in pieces))
    if spread <= 0:
        raise MismatchError(f"{RESISTOR} has no mismatch in section {process}_mm")
    return spread / total


def tap_sigma(unit_sigma, k, n):
    """Sigma of tap k of an n-unit ladder as a fraction of the span."""
    if not 0 < k < n:
        raise ValueError(f"tap {k} is not between the ends of a {n}-unit ladder")
    return unit_sigma * math.sqrt(k * (n - k) / n ** 3)
