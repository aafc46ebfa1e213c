# ------------------------------------------------------------------
# instances.py    test instances of the layout primitives
# ------------------------------------------------------------------

import sys
import tomllib

from sugra import BUILD, ROOT, devices, tech
from sugra.layout import Canvas
from sugra.primitives import arrays, pairs, rings
from sugra.primitives.strongarm import strongarm

INSTANCES = ROOT / "designs" / "primitives" / "instances.toml"


def load(path=INSTANCES):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def bbox(canvas):
    box = canvas.top.bbox()
    unit = canvas.layout.dbu
    return (box.left * unit, box.bottom * unit, box.right * unit, box.top * unit)


def label(canvas, ports):
    for net, port in ports.items():
        if not net.startswith("_"):
            layer, x, y = port
            canvas.label(layer, x, y, net)


# ------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------

def ringed(name, draw, out=None):
    """A primitive inside a p+ ring on vss."""
    canvas, ports = draw(name=name, out=out)
    ring, (x1, _, x2, _) = rings.guard_ring_ptap(canvas, bbox(canvas), out=out)

    # a source on vss joins the ring at both sides
    if "vss" in ports:
        bus_y = ports["_row"]["bus_y"]
        canvas.hwire(tech.MET1, x1 + tech.TAP_WIDTH / 2, x2 - tech.TAP_WIDTH / 2, bus_y,
                     width=0.23)
        del ports["vss"]
    label(canvas, {**ports, **ring})
    return canvas


def single(name, size, ring_kind, net, out=None):
    """One transistor inside a ring of the given kind."""
    canvas = Canvas(name)
    cell, gds = devices.device(size["kind"], out=out, w=size["w"], l=size["l"],
                               nf=1, topc=1, botc=0)
    device = canvas.place(cell, gds, 0.0, 0.0)
    ports = {}
    for (x1, y1, x2, y2), port in zip(device.strips, ("s", "d")):
        ports[port] = (tech.MET1, (x1 + x2) / 2, (y1 + y2) / 2)
    # the bare gate pad is below the met1 minimum area
    x1, y1, x2, y2 = device.gate[0]
    canvas.box(tech.MET1, x1, y1, x2, y1 + 0.32)
    ports["g"] = (tech.MET1, (x1 + x2) / 2, (y1 + y2) / 2)
    ring, _ = rings.guard_ring(canvas, ring_kind, bbox(canvas), net, out=out)
    label(canvas, {**ports, **ring})
    return canvas


def capacitors(name, size, out=None):
    """A common-centroid MIM array in a p+ ring, its dummies on vss."""
    groups = size["groups"]
    share = size["nx"] * size["ny"] // len(groups)
    grid = arrays.assign(size["nx"], size["ny"], {group: share for group in groups})
    canvas, ports = arrays.cap_array(grid, w=size["w"], l=size["l"], name=name, out=out)
    ring, (x1, y1, x2, y2) = rings.guard_ring_ptap(canvas, bbox(canvas), out=out)

    # shields and dummies down to the ring's right side
    x, y = ports.pop("_shield")
    strip = x2 - tech.TAP_WIDTH / 2
    canvas.via(strip, y, tech.MET1, tech.MET4, along="y")
    canvas.hwire(tech.MET4, x, strip, y, width=arrays.STUB)
    del ports["_dummy"]
    label(canvas, {**ports, **ring})
    return canvas


def resistors(name, size, out=None):
    """A res_high_po ladder in a p+ ring, its end dummies on vss."""
    canvas, ports = arrays.res_array(size["units"], w=size["w"], l=size["l"], name=name,
                                     out=out)
    # psdm of the ring and of the row stand apart by psdm.1
    ring, (x1, _, x2, _) = rings.guard_ring_ptap(canvas, bbox(canvas), margin=0.5, out=out)

    # each head of an end dummy joins the ring beside it
    for k, (px1, py1, px2, py2) in enumerate(ports.pop("_dummies")):
        if k < 2:
            canvas.box(tech.MET1, x1 + tech.TAP_WIDTH / 2, py1, px2, py2)
        else:
            canvas.box(tech.MET1, px1, py1, x2 - tech.TAP_WIDTH / 2, py2)
    label(canvas, {**ports, **ring})
    return canvas


def build(name, sizes=None, out=None):
    sizes = sizes or load()
    if name == "pair_interdigitated":
        size = sizes[name]
        return ringed(name, lambda **o: pairs.pair_interdigitated(
            size["pattern"], kind=size["kind"], w=size["w"], l=size["l"], **o), out)
    if name == "pair_common_centroid":
        size = sizes[name]
        return ringed(name, lambda **o: pairs.pair_common_centroid(
            size["pattern"], kind=size["kind"], w=size["w"], l=size["l"], **o), out)
    if name == "mirror":
        size = sizes[name]
        return ringed(name, lambda **o: pairs.mirror(
            size["ratio"], kind=size["kind"], w=size["w"], l=size["l"], **o), out)
    if name == "guard_ring_ptap":
        return single(name, sizes[name], "ptap", "vss", out)
    if name == "guard_ring_ntap":
        return single(name, sizes[name], "ntap", "vdd", out)
    if name == "cap_array":
        return capacitors(name, sizes[name], out)
    if name == "res_array":
        return resistors(name, sizes[name], out)
    if name == "strongarm":
        return strongarm(name="strongarm", out=out).canvas
    raise KeyError(f"no test instance named {name}")


NAMES = ("pair_interdigitated", "pair_common_centroid", "mirror",
         "guard_ring_ptap", "guard_ring_ntap", "strongarm", "cap_array", "res_array")

if __name__ == "__main__":
    for name in sys.argv[1:] or NAMES:
        path = build(name).write(BUILD / "gds" / f"{name}.gds")
        print(path)
