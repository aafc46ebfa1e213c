# ------------------------------------------------------------------
# dummies.py    dummy fingers at both ends of matched rows
# ------------------------------------------------------------------

import sys

import klayout.db as db

from sugra import tech
from sugra.checks import gds
from sugra.checks.gds import Failure

CHECK = "dummies"

CONDUCTORS = {
    "poly":  tech.POLY,
    "tap":   tech.TAP,
    "licon": tech.LICON,
    "li":    tech.LI,
    "mcon":  tech.MCON,
    "met1":  tech.MET1,
    "via":   tech.VIA1,
    "met2":  tech.MET2,
    "via2":  tech.VIA2,
    "met3":  tech.MET3,
}

CONTACTS = [
    ("poly",  "licon"),
    ("tap",   "licon"),
    ("licon", "li"),
    ("li",    "mcon"),
    ("mcon",  "met1"),
    ("met1",  "via"),
    ("via",   "met2"),
    ("met2",  "via2"),
    ("via2",  "met3"),
]

ENDS = {"x": ("left", "right"), "y": ("bottom", "top")}


# ------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------

def extract(layout, top):
    """Netlist of the flattened cell with its transistors left uncombined.

    The netlist lives only as long as the returned LayoutToNetlist.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1
    drawn = {}
    for name, layer in {**CONDUCTORS, "diff": tech.DIFF, "nwell": tech.NWELL,
                        "nsdm": tech.NSDM, "psdm": tech.PSDM}.items():
        drawn[name] = l2n.make_layer(layout.layer(*layer), name)

    # devices
    poly, diff, nwell = drawn["poly"], drawn["diff"], drawn["nwell"]
    ndiff = (diff & drawn["nsdm"]) - nwell
    pdiff = diff & drawn["psdm"] & nwell
    terminals = []
    for kind, body in (("nfet", ndiff), ("pfet", pdiff)):
        gate = poly & body
        source_drain = body - poly
        l2n.register(gate, f"{kind}_gate")
        l2n.register(source_drain, f"{kind}_sd")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind),
                            {"SD": source_drain, "G": gate, "P": poly})
        terminals.append(source_drain)

    # nets
    for layer in list(drawn[name] for name in CONDUCTORS) + terminals:
        l2n.connect(layer)
    for below, above in CONTACTS:
        l2n.connect(drawn[below], drawn[above])
    for layer in terminals:
        l2n.connect(layer, drawn["licon"])
    l2n.extract_netlist()

    # the extractor drops a gate it cannot read with a warning only
    problems = [entry.message for entry in l2n.each_log_entry()
                if entry.severity in (db.LogEntryData.Warning, db.LogEntryData.Error)]
    return l2n, problems


class Finger:
    def __init__(self, device):
        nets = [device.net_for_terminal(terminal) for terminal in ("G", "S", "D")]
        ids = [net.cluster_id if net else None for net in nets]
        gate, source, drain = ids
        self.dummy = None not in ids and gate == source == drain
        self.device = (gate, frozenset((source, drain)))


# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------

def row_fingers(layout, name, island, poly, points):
    """Fingers of one diffusion in order along its longer side."""
    box = island.bbox()
    axis = "x" if box.width() >= box.height() else "y"
    placed = []
    for gate in (poly & db.Region(island)).each():
        # a device sits at the centre of its gate's bounding box
        found = [device for device, point in points if gate.bbox().contains(point)]
        if len(found) != 1:
            where = gds.at(layout, gate.bbox().center())
            raise Failure(name, f"the gate at {where} extracts as {len(found)} "
                                f"transistors, one nfet or pfet is expected")
        centre = gate.bbox().center()
        placed.append((centre.x if axis == "x" else centre.y, Finger(found[0])))
    placed.sort(key=lambda pair: pair[0])
    return axis, [finger for _, finger in placed]


def dummies(path):
    layout, top = gds.read(path)
    name = top.name

    diff = gds.region(layout, top, tech.DIFF)
    if diff.is_empty():
        raise Failure(name, "no diffusion drawn")
    poly = gds.region(layout, top, tech.POLY)

    # flatten the layout read here, so that every transistor lands in the top circuit
    top.flatten(True)
    l2n, problems = extract(layout, top)
    if problems:
        raise Failure(name, f"transistor extraction reported: {problems[0]}")
    points = [(device, (db.DPoint() + device.trans.disp).to_itype(layout.dbu))
              for device in l2n.netlist().circuit_by_name(top.name).each_device()]

    # matched rows and their ends
    rows, transistors, faults = 0, 0, []
    for island in sorted(diff.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        axis, fingers = row_fingers(layout, name, island, poly, points)
        transistors += len(fingers)
        devices = {finger.device for finger in fingers if not finger.dummy}
        if len(fingers) < 2 or len(devices) < 2:
            continue
        rows += 1
        missing = [end for end, finger in zip(ENDS[axis], (fingers[0], fingers[-1]))
                   if not finger.dummy]
        if missing:
            where = gds.at(layout, island.bbox().center())
            faults.append(f"the matched row at {where} with {len(fingers)} fingers has its "
                          f"end dummy missing on the {' and '.join(missing)}")

    if faults:
        raise Failure(name, "; ".join(faults))
    if not rows:
        return name, (f"no matched row among {diff.count()} diffusion(s) "
                      f"with {transistors} transistor(s)")
    return name, f"{rows} matched row(s), each with a dummy at both ends"


def check(path):
    return gds.run(CHECK, dummies, path)


if __name__ == "__main__":
    sys.exit(gds.main(check, CHECK))
