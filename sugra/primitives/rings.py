# ------------------------------------------------------------------
# rings.py    p+ and n+ tap rings around a group
# ------------------------------------------------------------------

from sugra import devices, tech

SIDES = ("bottom", "top", "left", "right")

# contacts of a side strip end this far from the cross strips, whose
# own contacts sit 0.12 um inside their edge (ct.2, 0.19 um)
SIDE_INSET = 0.12


def guard_ring(canvas, kind, box, net, margin=0.4, out=None, filled=True):
    """Draw a closed tap ring around box (x1, y1, x2, y2); return ports.

    The bottom and top strips run the full width and the side strips
    fit between them, so that no two contact arrays overlap. An n+
    ring fills its inside with n-well unless filled is False, when the
    well follows the ring alone.
    """
    width = tech.TAP_WIDTH
    x1, y1, x2, y2 = box
    x1, y1 = x1 - margin - width, y1 - margin - width
    x2, y2 = x2 + margin + width, y2 + margin + width
    across = round(x2 - x1, 2)
    up = round(y2 - y1 - 2 * width, 2)
    x2, y2 = x1 + across, y1 + up + 2 * width

    upright = devices.device(kind, out=out, w=up, inset=SIDE_INSET)
    strips = {
        "bottom": (devices.device(kind, out=out, w=across), (x1, y1), 0),
        "top":    (devices.device(kind, out=out, w=across), (x1, y2 - width), 0),
        "left":   (upright, (x1 + width, y1 + width), 1),
        "right":  (upright, (x2, y1 + width), 1),
    }
    for side in SIDES:
        (name, gds), (x, y), rotation = strips[side]
        canvas.place(name, gds, x, y, rotation=rotation)

    if kind == "ntap" and filled:
        enclosure = tech.NWELL_TAP_ENC
        canvas.box(tech.NWELL, x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure)
    elif kind == "ntap":
        # the taps' own wells are narrower than nwell.1
        enclosure = (tech.NWELL_WIDTH - width) / 2 + tech.GRID
        for bx1, by1, bx2, by2 in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                                   (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
            canvas.box(tech.NWELL, bx1 - enclosure, by1 - enclosure,
                       bx2 + enclosure, by2 + enclosure)
    ports = {net: (tech.MET1, (x1 + x2) / 2, y1 + width / 2)}
    return ports, (x1, y1, x2, y2)


def guard_ring_ptap(canvas, box, net="vss", **options):
    return guard_ring(canvas, "ptap", box, net, **options)


def guard_ring_ntap(canvas, box, net="vdd", **options):
    return guard_ring(canvas, "ntap", box, net, **options)
