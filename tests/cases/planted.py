# ------------------------------------------------------------------
# planted.py    raw-layer layouts with known ring and dummy faults
# ------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from sugra import tech

# finger and ring geometry, um
STRIP   = 0.40    # source and drain strip width
LENGTH  = 0.20    # gate length
WIDTH   = 1.00    # channel width
PITCH   = STRIP + LENGTH
PAD_Y   = -0.35   # centre of the gate contact below the diffusion
ENDCAP  = 0.15    # poly past the diffusion and the gate contact
CUT     = 0.17    # licon and mcon
LINE    = 0.17    # li1 risers
BUS     = 0.23    # met1 buses
LEVEL   = 0.40    # bus pitch
OFFSET  = 0.45    # first bus from the diffusion or the gate contacts
JOIN_X  = -0.50   # first riser joining a net's upper and lower buses
IMPLANT = 0.125   # implant beyond diffusion and tap
WELL    = 0.18    # nwell beyond diffusion and tap
RING    = 0.41    # tap ring width
PAD     = 0.33    # li1 and met1 pads over a tap contact

IMPLANTS = {"nfet": tech.NSDM, "pfet": tech.PSDM}

# matched rows, gate nets by finger and strip nets left to right
MATCHED = (["s", "ga", "ga", "gb", "gb", "ga", "ga", "gb", "gb", "s"],
           ["s", "s", "da", "s", "db", "s", "da", "s", "db", "s", "s"])
PAIR    = (["s", "ga", "gb", "s"], ["s", "s", "x", "s", "s"])
SINGLE  = (["g", "g", "g", "g"], ["s", "d", "s", "d", "s"])


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------

class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def square(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, child, x, y, rotation=0):
        trans = db.DTrans(rotation, False, x, y)
        self.top.insert(db.DCellInstArray(child.cell_index(), trans))

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def fingers(drawing, cell, gates, strips, kind="nfet"):
    """Diffusion, gates and implant of one row, returning its terminals."""
    if len(strips) != len(gates) + 1:
        raise ValueError("a row has one more strip than gates")
    right = len(gates) * PITCH + STRIP
    drawing.box(cell, tech.DIFF, 0, 0, right, WIDTH)
    drawing.box(cell, IMPLANTS[kind], -IMPLANT, -IMPLANT, right + IMPLANT, WIDTH + IMPLANT)
    if kind == "pfet":
        drawing.box(cell, tech.NWELL, -WELL, -WELL, right + WELL, WIDTH + WELL)

    terminals = []
    for k, net in enumerate(strips):
        terminals.append((net, k * PITCH + STRIP / 2, WIDTH / 2, "up"))
    for k, net in enumerate(gates):
        x = k * PITCH + STRIP
        drawing.box(cell, tech.POLY, x, PAD_Y - ENDCAP, x + LENGTH, WIDTH + ENDCAP)
        terminals.append((net, x + LENGTH / 2, PAD_Y, "down"))
    return terminals


def wire(drawing, cell, terminals):
    """Contacts on every (net, x, y, side) terminal, joined on met1 buses.

    Strips rise to buses above the row and gates fall to buses below
    it. A net on both sides is joined by an li1 riser left of the row.
    """
    levels = {}
    for net, _, _, side in terminals:
        if (net, side) not in levels:
            count = sum(1 for key in levels if key[1] == side)
            if side == "up":
                levels[(net, side)] = WIDTH + OFFSET + count * LEVEL
            else:
                levels[(net, side)] = PAD_Y - OFFSET - count * LEVEL

    # risers
    spans = {key: [] for key in levels}
    for net, x, y, side in terminals:
        bus = levels[(net, side)]
        drawing.square(cell, tech.LICON, x, y, CUT)
        low, high = sorted((y, bus))
        drawing.box(cell, tech.LI, x - LINE / 2, low - LINE / 2, x + LINE / 2, high + LINE / 2)
        drawing.square(cell, tech.MCON, x, bus, CUT)
        spans[(net, side)].append(x)

    # nets on both sides
    both = [net for net, side in levels if side == "up" and (net, "down") in levels]
    for k, net in enumerate(both):
        x = JOIN_X - k * LEVEL
        low, high = levels[(net, "down")], levels[(net, "up")]
        drawing.box(cell, tech.LI, x - LINE / 2, low - LINE / 2, x + LINE / 2, high + LINE / 2)
        for y, side in ((low, "down"), (high, "up")):
            drawing.square(cell, tech.MCON, x, y, CUT)
            spans[(net, side)].append(x)

    # buses
    for key, xs in spans.items():
        y = levels[key]
        drawing.box(cell, tech.MET1, min(xs) - BUS / 2, y - BUS / 2, max(xs) + BUS / 2, y + BUS / 2)


def label(drawing, x, y, net, layer=tech.MET1):
    drawing.top.shapes(drawing.layout.layer(*tech.LABEL[layer])).insert(db.DText(net, x, y))


def contact(drawing, cell, x, y):
    """licon, li1, mcon and a met1 pad centred on (x, y)."""
    for layer, size in ((tech.LICON, CUT), (tech.LI, PAD), (tech.MCON, CUT), (tech.MET1, PAD)):
        drawing.square(cell, layer, x, y, size)


def ring(drawing, cell, x1, y1, x2, y2, implant, enclosure=IMPLANT, missing=None,
         net=None, shift=0.0):
    """Tap ring of four segments around the hole (x1, y1)-(x2, y2).

    The bottom segment carries a contact up to a met1 pad, labelled net
    at shift um right of the pad centre.
    """
    segments = {
        "bottom": (x1 - RING, y1 - RING, x2 + RING, y1),
        "top":    (x1 - RING, y2, x2 + RING, y2 + RING),
        "left":   (x1 - RING, y1, x1, y2),
        "right":  (x2, y1, x2 + RING, y2),
    }
    for side, (a, b, c, d) in segments.items():
        if side == missing:
            continue
        drawing.box(cell, tech.TAP, a, b, c, d)
        if implant:
            drawing.box(cell, implant, a - enclosure, b - enclosure, c + enclosure, d + enclosure)

    x, y = (x1 + x2) / 2, y1 - RING / 2
    contact(drawing, cell, x, y)
    if net:
        label(drawing, x + shift, y, net)


def transistor(drawing, kind="nfet"):
    """One-finger device cell, unwired, drawn once per layout."""
    name = f"{kind}_cell"
    if drawing.layout.has_cell(name):
        return drawing.layout.cell(name)
    cell = drawing.cell(name)
    fingers(drawing, cell, ["g"], ["s", "d"], kind)
    return cell


# ------------------------------------------------------------------
# Ring cases
# ------------------------------------------------------------------

HOLE   = (0.0, 0.0, 2.2, 2.6)    # ring around one device
WIDE   = (0.0, 0.0, 4.0, 2.6)    # ring around two devices
INSIDE = ((0.6, 0.8), (2.4, 0.8))


def well(drawing, x1, y1, x2, y2):
    """nwell over a ring around the hole (x1, y1)-(x2, y2)."""
    grow = RING + WELL
    drawing.box(drawing.top, tech.NWELL, x1 - grow, y1 - grow, x2 + grow, y2 + grow)


def ringed(name, hole, implant, places, kind="nfet", net="vss", **options):
    drawing = Drawing(name)
    ring(drawing, drawing.top, *hole, implant, net=net, **options)
    for x, y in places:
        drawing.place(transistor(drawing, kind), x, y)
    return drawing


def ring_closed():
    return ringed("ring_closed", WIDE, tech.PSDM, INSIDE)


def ring_open():
    return ringed("ring_open", WIDE, tech.PSDM, INSIDE, missing="right")


def ring_device_outside():
    return ringed("ring_device_outside", WIDE, tech.PSDM, [INSIDE[0], (5.6, 0.8)])


def ring_nwell():
    drawing = ringed("ring_nwell", HOLE, tech.NSDM, INSIDE[:1], "pfet", net="vdd")
    well(drawing, *HOLE)
    return drawing


def ring_implant(enclosure):
    """p+ ring whose psdm reaches enclosure um past the tap."""
    return ringed("ring_implant", HOLE, tech.PSDM, INSIDE[:1], enclosure=enclosure)


def ring_no_implant():
    return ringed("ring_no_implant", HOLE, None, INSIDE[:1])


def ring_both_implants():
    drawing = ringed("ring_both_implants", HOLE, tech.PSDM, INSIDE[:1])
    ring(drawing, drawing.top, *HOLE, tech.NSDM)
    return drawing


def ring_pplus_in_nwell():
    drawing = ringed("ring_pplus_in_nwell", HOLE, tech.PSDM, INSIDE[:1], "pfet")
    well(drawing, *HOLE)
    return drawing


def ring_nplus_outside_nwell():
    drawing = ringed("ring_nplus_outside_nwell", HOLE, tech.NSDM, INSIDE[:1], "pfet")
    drawing.box(drawing.top, tech.NWELL, 0.3, 0.3, 1.9, 2.3)
    return drawing


def ring_gate_at_edge(overlap):
    """Bare gate whose left edge lies overlap um into the ring's tap."""
    drawing = ringed("ring_gate_at_edge", HOLE, tech.PSDM, [])
    for layer in (tech.DIFF, tech.POLY):
        drawing.box(drawing.top, layer, -overlap, 1.0, 0.5 - overlap, 1.5)
    return drawing


def two_rings():
    """A p+ ring around two nfets beside an n+ ring in nwell around a pfet."""
    drawing = ringed("two_rings", WIDE, tech.PSDM, INSIDE)
    hole = (6.0, 0.0, 8.2, 2.6)
    ring(drawing, drawing.top, *hole, tech.NSDM, net="vdd")
    well(drawing, *hole)
    drawing.place(transistor(drawing, "pfet"), 6.6, 0.8)
    return drawing


NESTED = (-1.4, -1.4, 3.6, 4.0)   # p+ ring clear of the n+ ring's nwell


def nested(first="p+", cut=None):
    """An n+ ring in nwell around a pfet, inside a p+ ring, either drawn first.

    cut names the ring ("p+" or "n+") drawn without its right segment.
    """
    drawing = Drawing("nested")
    rings = {
        "p+": lambda: ring(drawing, drawing.top, *NESTED, tech.PSDM, net="vss",
                           missing="right" if cut == "p+" else None),
        "n+": lambda: ring(drawing, drawing.top, *HOLE, tech.NSDM, net="vdd",
                           missing="right" if cut == "n+" else None),
    }
    for kind in (first, "n+" if first == "p+" else "p+"):
        rings[kind]()
    well(drawing, *HOLE)
    drawing.place(transistor(drawing, "pfet"), *INSIDE[0])
    return drawing


def ring_labelled(*nets, shift=0.0):
    """p+ ring whose met1 pad carries the labels nets, the first at shift."""
    drawing = ringed("ring_labelled", WIDE, tech.PSDM, INSIDE, net=nets[0] if nets else None,
                     shift=shift)
    x, y = (WIDE[0] + WIDE[2]) / 2, WIDE[1] - RING / 2
    for net in nets[1:]:
        label(drawing, x, y, net)
    return drawing


def ring_label_apart():
    """Unlabelled p+ ring beside a met1 pad labelled vss."""
    drawing = ringed("ring_label_apart", WIDE, tech.PSDM, INSIDE, net=None)
    drawing.square(drawing.top, tech.MET1, 6.0, -RING / 2, PAD)
    label(drawing, 6.0, -RING / 2, "vss")
    return drawing


def ring_on_met2():
    """p+ ring reaching a vss label on met2 through via1."""
    drawing = ringed("ring_on_met2", WIDE, tech.PSDM, INSIDE, net=None)
    x, y = (WIDE[0] + WIDE[2]) / 2, WIDE[1] - RING / 2
    drawing.square(drawing.top, tech.VIA1, x, y, 0.15)
    drawing.box(drawing.top, tech.MET2, x - 0.15, y - 0.15, 7.0, y + 0.15)
    label(drawing, 6.8, y, "vss", tech.MET2)
    return drawing


def ring_through_channel():
    """p+ ring tied to a source whose drain carries the vss label.

    The ring reaches vss only across the channel, so it is on no net.
    """
    drawing = ringed("ring_through_channel", WIDE, tech.PSDM, INSIDE, net=None)
    x, y = INSIDE[0]
    source, drain, middle = x + STRIP / 2, x + PITCH + STRIP / 2, y + WIDTH / 2
    drawing.square(drawing.top, tech.LICON, -RING / 2, middle, CUT)
    drawing.square(drawing.top, tech.LICON, source, middle, CUT)
    drawing.box(drawing.top, tech.LI, -RING / 2 - LINE / 2, middle - LINE / 2,
                source + LINE / 2, middle + LINE / 2)
    contact(drawing, drawing.top, drain, middle)
    label(drawing, drain, middle, "vss")
    return drawing


# ------------------------------------------------------------------
# Row cases
# ------------------------------------------------------------------

def row(name, gates, strips, kind="nfet", rotation=0):
    """A wired row in a subcell, placed in the top cell."""
    drawing = Drawing(name)
    body = drawing.cell(f"{name}_row")
    wire(drawing, body, fingers(drawing, body, gates, strips, kind))
    drawing.place(body, 0, 0, rotation)
    return drawing


def matched(missing=None, kind="nfet", rotation=0):
    """D A A B B A A B B D, less the dummy at the left, right or both ends."""
    gates, strips = MATCHED
    if missing in ("left", "both"):
        gates, strips = gates[1:], strips[1:]
    if missing in ("right", "both"):
        gates, strips = gates[:-1], strips[:-1]
    names = {None: "", "left": "_no_left_dummy", "right": "_no_right_dummy", "both": "_no_dummies"}
    name = f"matched_{kind}{names[missing]}"
    return row(name, gates, strips, kind, rotation)


def pair_open_dummy():
    """D A B D whose right dummy has its outer strip on another net."""
    gates, strips = PAIR
    return row("pair_open_dummy", gates, strips[:-1] + ["t"])


def no_diffusion():
    drawing = Drawing("no_diffusion")
    drawing.box(drawing.top, tech.MET1, 0, 0, 2.0, 0.3)
    drawing.box(drawing.top, tech.POLY, 0, 1.0, 0.2, 2.0)
    return drawing


def gate_without_implant():
    drawing = Drawing("gate_without_implant")
    drawing.box(drawing.top, tech.DIFF, 0, 0, 1.0, WIDTH)
    drawing.box(drawing.top, tech.POLY, 0.4, -ENDCAP, 0.6, WIDTH + ENDCAP)
    return drawing


def gate_off_the_end():
    """Poly across the end of a diffusion, a gate with one side only."""
    drawing = row("gate_off_the_end", *PAIR)
    end = len(PAIR[0]) * PITCH + STRIP
    drawing.box(drawing.top, tech.POLY, end - 0.1, -ENDCAP, end + 0.2, WIDTH + ENDCAP)
    return drawing


def empty():
    return Drawing("empty")


def no_top_cell():
    drawing = Drawing("unused")
    drawing.layout.delete_cell(drawing.top.cell_index())
    return drawing


def two_top_cells():
    drawing = ring_closed()
    other = drawing.cell("stray")
    drawing.box(other, tech.MET1, 0, 0, 1.0, 1.0)
    return drawing
