# ------------------------------------------------------------------
# dummies.py    dummies around matched rows and arrays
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
    "capm":  tech.CAPM,
    "met4":  tech.MET4,
    "via4":  tech.VIA4,
    "met5":  tech.MET5,
}

MARKERS = {
    "diff":  tech.DIFF,
    "nwell": tech.NWELL,
    "nsdm":  tech.NSDM,
    "psdm":  tech.PSDM,
    "rbody": tech.RBODY,
    "cut3":  tech.VIA3,
}

CONTACTS = [
    ("poly",      "licon"),
    ("tap",       "licon"),
    ("licon",     "li"),
    ("li",        "mcon"),
    ("mcon",      "met1"),
    ("met1",      "via"),
    ("via",       "met2"),
    ("met2",      "via2"),
    ("via2",      "met3"),
    ("met3",      "via3"),
    ("via3",      "met4"),
    ("capm",      "capm_via3"),
    ("capm_via3", "met4"),
    ("met4",      "via4"),
    ("via4",      "met5"),
]

ENDS = {"x": ("left", "right"), "y": ("bottom", "top")}

# array geometry, um
TOLERANCE = 0.1    # spread of unit centres in one column or row
ARRAY_GAP = 10.0   # capm to capm in one array
ROW_GAP   = 2.0    # resistor body to body in one row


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
    for name, layer in {**CONDUCTORS, **MARKERS}.items():
        drawn[name] = l2n.make_layer(layout.layer(*layer), name)

    # Poly under the resistor marker is the body, which carries no net.
    # A via3 cut on capm takes the top plate up to met4, so it never
    # touches the met3 bottom plate below.
    wires = {name: drawn[name] for name in CONDUCTORS}
    wires["poly"] = drawn["poly"] - drawn["rbody"]
    wires["capm_via3"] = drawn["cut3"].overlapping(drawn["capm"])
    wires["via3"] = drawn["cut3"] - wires["capm_via3"]
    for name in ("poly", "capm_via3", "via3"):
        l2n.register(wires[name], f"{name}_wire")

    # devices
    diff, nwell = drawn["diff"], drawn["nwell"]
    ndiff = (diff & drawn["nsdm"]) - nwell
    pdiff = diff & drawn["psdm"] & nwell
    terminals = []
    for kind, body in (("nfet", ndiff), ("pfet", pdiff)):
        gate = drawn["poly"] & body
        source_drain = body - drawn["poly"]
        l2n.register(gate, f"{kind}_gate")
        l2n.register(source_drain, f"{kind}_sd")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind),
                            {"SD": source_drain, "G": gate, "P": wires["poly"]})
        terminals.append(source_drain)

    # nets
    for layer in list(wires.values()) + terminals:
        l2n.connect(layer)
    for below, above in CONTACTS:
        l2n.connect(wires[below], wires[above])
    for layer in terminals:
        l2n.connect(layer, wires["licon"])
    l2n.extract_netlist()

    # the extractor drops a gate it cannot read with a warning only
    problems = [entry.message for entry in l2n.each_log_entry()
                if entry.severity in (db.LogEntryData.Warning, db.LogEntryData.Error)]
    return l2n, problems


def inner_point(polygon):
    part = polygon.decompose_convex()[0]
    points = list(part.each_point())
    return db.Point(sum(p.x for p in points) // len(points),
                    sum(p.y for p in points) // len(points))


def net_at(l2n, layer, polygon):
    net = l2n.probe_net(l2n.layer_by_name(layer), inner_point(polygon))
    return net.cluster_id if net else None


def listed(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


class Finger:
    def __init__(self, device):
        nets = [device.net_for_terminal(terminal) for terminal in ("G", "S", "D")]
        ids = [net.cluster_id if net else None for net in nets]
        gate, source, drain = ids
        self.dummy = None not in ids and gate == source == drain
        self.device = (gate, frozenset((source, drain)))


class Unit:
    """A capacitor or resistor unit, a dummy when its two ends share a net."""

    def __init__(self, shape, ends, axis=None):
        self.box = shape.bbox()
        self.centre = self.box.center()
        self.point = inner_point(shape)
        self.dummy = None not in ends and ends[0] == ends[1]
        self.axis = axis


# ------------------------------------------------------------------
# Transistor rows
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


def matched_rows(layout, name, l2n, diff, poly):
    """(rows judged, transistors, faults) of the cell's diffusions."""
    points = [(device, (db.DPoint() + device.trans.disp).to_itype(layout.dbu))
              for device in l2n.netlist().circuit_by_name(name).each_device()]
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
    return rows, transistors, faults


# ------------------------------------------------------------------
# Capacitor arrays
# ------------------------------------------------------------------

def capacitors(layout, name, l2n, capm, met3):
    """One unit per capm shape, its plates on the capm and the met3 below."""
    units = []
    for plate in capm.each():
        sheet = sorted((db.Region(plate) & met3).each(), key=lambda p: -p.area())
        if not sheet:
            where = gds.at(layout, plate.bbox().center())
            raise Failure(name, f"the MIM capacitor at {where} has no met3 under its capm")
        ends = (net_at(l2n, "capm", plate), net_at(l2n, "met3", sheet[0]))
        units.append(Unit(plate, ends))
    return units


def clusters(values, tolerance):
    """Cluster index of every value and the mean of every cluster, ascending."""
    index, last, found = -1, None, {}
    for value in sorted(set(values)):
        if last is None or value - last > tolerance:
            index += 1
        found[value] = index
        last = value
    members = [[] for _ in range(index + 1)]
    for value in values:
        members[found[value]].append(value)
    return [found[value] for value in values], [sum(m) // len(m) for m in members]


def ring_faults(layout, units):
    """Faults of the ring positions of one array of units."""
    tolerance = round(TOLERANCE / layout.dbu)
    column_of, xs = clusters([unit.centre.x for unit in units], tolerance)
    row_of, ys = clusters([unit.centre.y for unit in units], tolerance)
    grid = {(column, row): unit for column, row, unit in zip(column_of, row_of, units)}

    faults = []
    for row, y in enumerate(ys):
        for column, x in enumerate(xs):
            edges = (("left", column == 0), ("right", column == len(xs) - 1),
                     ("bottom", row == 0), ("top", row == len(ys) - 1))
            sides = [side for side, edge in edges if edge]
            if not sides:
                continue
            where = gds.at(layout, db.Point(x, y))
            noun = "sides" if len(sides) > 1 else "side"
            unit = grid.get((column, row))
            if unit is None:
                faults.append(f"a dummy missing on the {listed(sides)} {noun} at {where}")
            elif not unit.dummy:
                faults.append(f"an active unit on the {listed(sides)} {noun} of the dummy "
                              f"ring at {where}")
    return len(xs), len(ys), faults


def cap_arrays(layout, name, l2n, capm, met3):
    """(arrays judged, units, faults) of the cell's MIM capacitors."""
    units = capacitors(layout, name, l2n, capm, met3)

    # Capm shapes grown by half the gap merge into one shape per array. The
    # gap must clear the bottom-plate buses and shields between rows, which
    # take about 6.3 um with four groups, so arrays closer than the gap are
    # judged as one.
    grown = capm.sized(round(ARRAY_GAP / 2 / layout.dbu)).merged()
    arrays = [[unit for unit in units if outline.inside(unit.point)]
              for outline in grown.each()]

    judged, faults = 0, []
    for members in sorted(arrays, key=lambda m: (m[0].box.left, m[0].box.bottom)):
        if len(members) < 2 or all(unit.dummy for unit in members):
            continue
        judged += 1
        columns, rows, found = ring_faults(layout, members)
        if found:
            box = db.Box()
            for unit in members:
                box += unit.box
            where = gds.at(layout, box.center())
            faults.append(f"the {columns} by {rows} MIM array at {where} has {listed(found)}")
    return judged, len(units), faults


# ------------------------------------------------------------------
# Resistor rows
# ------------------------------------------------------------------

def resistors(layout, name, l2n, poly, marker):
    """One unit per resistor body, its ends on the poly heads at its sides."""
    heads = poly - marker
    units = []
    for body in (poly & marker).each():
        outline = db.Region(body).edges()
        touching = [head for head in heads.interacting(db.Region(body)).each()
                    if not (db.Region(head).edges() & outline).is_empty()]
        if len(touching) != 2:
            where = gds.at(layout, body.bbox().center())
            raise Failure(name, f"the resistor body at {where} touches {len(touching)} "
                                f"poly head(s), two are expected")
        first, second = (head.bbox().center() for head in touching)
        axis = "x" if abs(first.x - second.x) > abs(first.y - second.y) else "y"
        ends = [net_at(l2n, "poly_wire", head) for head in touching]
        units.append(Unit(body, ends, axis))
    return units


def resistor_rows(layout, name, l2n, poly, marker):
    """(rows judged, units, faults) of the cell's resistor bodies."""
    units = resistors(layout, name, l2n, poly, marker)

    # alike bodies level along their length, taken in order across it
    lines = {}
    for unit in units:
        box = unit.box
        if unit.axis == "y":
            key = ("y", box.bottom, box.top, box.width())
            span = (box.left, box.right)
        else:
            key = ("x", box.left, box.right, box.height())
            span = (box.bottom, box.top)
        lines.setdefault(key, []).append((span, unit))

    gap = round(ROW_GAP / layout.dbu)
    rows = []
    for key, line in lines.items():
        line.sort(key=lambda pair: pair[0])
        row, reach = [], None
        for (low, high), unit in line:
            if row and low - reach > gap:
                rows.append((key[0], row))
                row = []
            row.append(unit)
            reach = high
        rows.append((key[0], row))

    judged, faults = 0, []
    for axis, row in sorted(rows, key=lambda r: (r[1][0].box.left, r[1][0].box.bottom)):
        if sum(1 for unit in row if not unit.dummy) < 2:
            continue
        judged += 1
        across = "x" if axis == "y" else "y"
        missing = [end for end, unit in zip(ENDS[across], (row[0], row[-1])) if not unit.dummy]
        if missing:
            where = gds.at(layout, (row[0].box + row[-1].box).center())
            faults.append(f"the resistor row at {where} with {len(row)} units has its "
                          f"end dummy missing on the {' and '.join(missing)}")
    return judged, len(units), faults


# ------------------------------------------------------------------
# Check
# ------------------------------------------------------------------

def dummies(path):
    layout, top = gds.read(path)
    name = top.name

    diff = gds.region(layout, top, tech.DIFF)
    capm = gds.region(layout, top, tech.CAPM)
    marker = gds.region(layout, top, tech.RBODY)
    if diff.is_empty() and capm.is_empty() and marker.is_empty():
        raise Failure(name, "no diffusion, MIM capacitor or resistor body drawn")
    poly = gds.region(layout, top, tech.POLY)
    met3 = gds.region(layout, top, tech.MET3)

    # flatten the layout read here, so that every device lands in the top circuit
    top.flatten(True)
    l2n, problems = extract(layout, top)
    if problems:
        raise Failure(name, f"transistor extraction reported: {problems[0]}")

    rows, transistors, row_faults = matched_rows(layout, name, l2n, diff, poly)
    arrays, caps, array_faults = cap_arrays(layout, name, l2n, capm, met3)
    ladders, bodies, ladder_faults = resistor_rows(layout, name, l2n, poly, marker)

    faults = row_faults + array_faults + ladder_faults
    if faults:
        raise Failure(name, "; ".join(faults))

    judged = []
    if rows:
        judged.append(f"{rows} matched row(s), each with a dummy at both ends")
    if arrays:
        judged.append(f"{arrays} MIM array(s), each inside a full dummy ring")
    if ladders:
        judged.append(f"{ladders} resistor row(s), each with a dummy at both ends")
    if judged:
        return name, "; ".join(judged)

    unjudged = []
    if not diff.is_empty():
        unjudged.append(f"no matched row among {diff.count()} diffusion(s) "
                        f"with {transistors} transistor(s)")
    if not capm.is_empty():
        unjudged.append(f"no MIM array among {caps} MIM capacitor(s)")
    if not marker.is_empty():
        unjudged.append(f"no resistor row among {bodies} resistor(s)")
    return name, ", ".join(unjudged)


def check(path):
    return gds.run(CHECK, dummies, path)


if __name__ == "__main__":
    sys.exit(gds.main(check, CHECK))
