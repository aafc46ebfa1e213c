# ------------------------------------------------------------------
# rings.py    tap rings around every gate of a cell
# ------------------------------------------------------------------

import sys

import klayout.db as db

from sugra import tech
from sugra.checks import gds
from sugra.checks.gds import Failure

CHECK = "rings"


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


def rings(path):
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

    counts = ", ".join(f"{kinds.count(kind)} {kind}" for kind in ("p+", "n+") if kind in kinds)
    return name, f"{len(loops)} ring(s) around {gates.count()} gate(s) ({counts})"


def check(path):
    return gds.run(CHECK, rings, path)


if __name__ == "__main__":
    sys.exit(gds.main(check, CHECK))
