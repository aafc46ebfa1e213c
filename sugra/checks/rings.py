# ------------------------------------------------------------------
# rings.py    required tap rings around every gate of a cell
# ------------------------------------------------------------------

import sys
import tomllib
from pathlib import Path

import klayout.db as db

from sugra import ROOT, tech
from sugra.checks import gds
from sugra.checks.gds import Failure

CHECK = "rings"
TABLE = ROOT / "designs" / "rings.toml"
KINDS = ("p+", "n+")

# contacts and routing from the tap up, each layer joined to the next
STACK = (tech.LICON, tech.LI, tech.MCON, tech.MET1, tech.VIA1, tech.MET2, tech.VIA2, tech.MET3,
         tech.VIA3, tech.MET4, tech.VIA4, tech.MET5)


# ------------------------------------------------------------------
# Ring table
# ------------------------------------------------------------------

def required(table, name):
    """(kind, net) of every ring the table asks of cell name."""
    table = Path(table)
    if not table.is_file():
        raise Failure(name, f"no ring table at {table}")
    try:
        with open(table, "rb") as handle:
            entries = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise Failure(name, f"the ring table {table.name} cannot be read ({error})") from None

    if name not in entries:
        raise Failure(name, f"no entry in the ring table {table.name}, so the rings "
                            f"it must have are unknown")
    rings = entries[name]
    malformed = Failure(name, f"the entry in the ring table {table.name} is not a list "
                              f"of rings with kind p+ or n+ and a net")
    if not isinstance(rings, list) or not rings:
        raise malformed
    needs = []
    for ring in rings:
        if not isinstance(ring, dict) or set(ring) != {"kind", "net"}:
            raise malformed
        if ring["kind"] not in KINDS or not isinstance(ring["net"], str) or not ring["net"]:
            raise malformed
        needs.append((ring["kind"], ring["net"]))
    return needs


# ------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------

def hole_region(ring):
    hull = db.Region(db.Polygon(list(ring.each_point_hull())))
    return hull - db.Region(ring)


def ring_kind(layout, name, ring, nwell, nsdm, psdm):
    band = db.Region(ring)
    where = gds.at(layout, ring.bbox().center())
    under_p = (band - psdm).is_empty()
    under_n = (band - nsdm).is_empty()
    if under_p == under_n:
        cover = "lies under both nsdm and psdm" if under_p else "is not covered by either"
        raise Failure(name, f"the tap of the ring around {where} is not wholly under "
                            f"one implant, it {cover}")
    if under_p and not (band & nwell).is_empty():
        raise Failure(name, f"the p+ ring around {where} reaches into nwell")
    if under_n and not (band - nwell).is_empty():
        raise Failure(name, f"the n+ ring around {where} is not wholly inside nwell")
    return "p+" if under_p else "n+"


# ------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------

class Nets:
    """Connectivity from tap through licon, li1 and metal to met3.

    Diffusion joins only where it is not under poly, so that no source
    is joined to its drain. Wells and substrate are left out, so that a
    ring takes its net from the metal it reaches and from nothing else.
    """

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layers = {layer: self.layer(layer)
                  for layer in (tech.TAP, tech.DIFF, tech.POLY, tech.CAPM, tech.RBODY) + STACK}
        source_drain = layers[tech.DIFF] - layers[tech.POLY]

        # a poly resistor's body joins nothing, its heads are wires
        layers[tech.POLY] = layers[tech.POLY] - layers[tech.RBODY]
        self.extractor.register(layers[tech.POLY], "poly_wire")
        self.extractor.register(source_drain, "source_drain")

        # a via3 on a MIM top plate lands on capm and not on the met3 below
        top_plate = layers[tech.VIA3].overlapping(layers[tech.CAPM])
        layers[tech.VIA3] = layers[tech.VIA3].not_overlapping(layers[tech.CAPM])
        self.extractor.register(top_plate, "top_plate")
        self.extractor.register(layers[tech.VIA3], "via3_met3")
        self.extractor.connect(layers[tech.CAPM])
        self.extractor.connect(top_plate)
        self.extractor.connect(layers[tech.CAPM], top_plate)
        self.extractor.connect(top_plate, layers[tech.MET4])

        # conductors and cuts
        below = (layers[tech.TAP], source_drain, layers[tech.POLY])
        for region in below + tuple(layers[layer] for layer in STACK):
            self.extractor.connect(region)
        for region in below:
            self.extractor.connect(region, layers[tech.LICON])
        for lower, upper in zip(STACK, STACK[1:]):
            self.extractor.connect(layers[lower], layers[upper])
        self.extractor.extract_netlist()
        self.layers = layers
        self.labels = self.port_labels()

    def layer(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            index = self.layout.layer(*layer)
        return self.extractor.make_layer(index, f"{layer[0]}_{layer[1]}")

    def key(self, layer, point):
        """Net under point with its instance path, or None."""
        path = []
        net = self.extractor.probe_net(self.layers[layer], point, path)
        if net is None:
            return None
        return (tuple(sc.id() for sc in path), net.circuit().name, net.cluster_id)

    def port_labels(self):
        """Texts of the top cell by the net of the metal under them."""
        labels = {}
        for layer, text_layer in tech.LABEL.items():
            index = self.layout.find_layer(*text_layer)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    text = shape.text
                    key = self.key(layer, db.Point(text.x, text.y))
                    if key is not None:
                        labels.setdefault(key, set()).add(text.string)
        return labels

    def of_ring(self, ring):
        """Port labels on the net of a closed tap loop."""
        inside = ring.decompose_trapezoids()[0].bbox().center()
        return self.labels.get(self.key(tech.TAP, inside), set())


def on(labels):
    return " and ".join(sorted(labels)) if labels else "no labelled net"


# ------------------------------------------------------------------
# Check
# ------------------------------------------------------------------

def rings(path, table=TABLE):
    layout, top = gds.read(path)
    name = top.name

    # closed loops of tap
    tap = gds.region(layout, top, tech.TAP)
    if tap.is_empty():
        raise Failure(name, "no tap drawn, so there is no ring")
    loops = sorted((p for p in tap.each() if p.holes()),
                   key=lambda p: (p.bbox().left, p.bbox().bottom))
    if not loops:
        raise Failure(name, f"tap is not closed into a ring, {tap.count()} open tap shape(s)")

    # implant and well of each ring
    nwell = gds.region(layout, top, tech.NWELL)
    nsdm = gds.region(layout, top, tech.NSDM)
    psdm = gds.region(layout, top, tech.PSDM)
    kinds = [ring_kind(layout, name, ring, nwell, nsdm, psdm) for ring in loops]

    # gates inside the holes
    holes = db.Region()
    for ring in loops:
        holes += hole_region(ring)
    gates = gds.region(layout, top, tech.POLY) & gds.region(layout, top, tech.DIFF)
    outside = sorted(gates.not_inside(holes.merged()).each(),
                     key=lambda p: (p.bbox().left, p.bbox().bottom))
    if outside:
        where = gds.at(layout, outside[0].bbox().center())
        raise Failure(name, f"{len(outside)} of {gates.count()} gate(s) lie outside every "
                            f"ring, the first at {where}")

    # rings the table asks for, each on its net
    needs = required(table, name)
    nets = Nets(layout, top)
    found = [(kind, nets.of_ring(ring)) for kind, ring in zip(kinds, loops)]
    names = ", ".join(f"{kind} on {on(labels)}" for kind, labels in found)
    for kind, net in needs:
        if (kind, {net}) not in found:
            raise Failure(name, f"no closed {kind} ring on {net}, the closed ring(s) "
                                f"found are {names}")
    for (kind, labels), ring in zip(found, loops):
        if not any(kind == need and labels == {net} for need, net in needs):
            where = gds.at(layout, ring.bbox().center())
            raise Failure(name, f"the {kind} ring on {on(labels)} around {where} is not "
                                f"one the ring table asks for")

    counts = ", ".join(f"{kinds.count(kind)} {kind}" for kind in KINDS if kind in kinds)
    asked = ", ".join(f"{kind} on {net}" for kind, net in needs)
    return name, f"{len(loops)} ring(s) around {gates.count()} gate(s) ({counts}), {asked}"


def check(path, table=TABLE):
    return gds.run(CHECK, lambda gds_path: rings(gds_path, table), path)


def main(argv=None):
    parser = gds.parser(CHECK)
    parser.add_argument("--table", type=Path, default=TABLE,
                        help="rings each cell must have (default: designs/rings.toml)")
    args = parser.parse_args(argv)
    return gds.report(lambda path: check(path, args.table), args.gds)


if __name__ == "__main__":
    sys.exit(main())
