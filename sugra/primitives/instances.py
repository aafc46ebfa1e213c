# ------------------------------------------------------------------
# instances.py    test instances of the layout primitives
# ------------------------------------------------------------------

import sys
import tomllib

from sugra import BUILD, ROOT, devices, tech
from sugra.layout import Canvas
from sugra.primitives import pairs, rings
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
    if name == "strongarm":
        return strongarm(name="strongarm", out=out).canvas
    raise KeyError(f"no test instance named {name}")


NAMES = ("pair_interdigitated", "pair_common_centroid", "mirror",
         "guard_ring_ptap", "guard_ring_ntap", "strongarm")

if __name__ == "__main__":
    for name in sys.argv[1:] or NAMES:
        path = build(name).write(BUILD / "gds" / f"{name}.gds")
        print(path)
