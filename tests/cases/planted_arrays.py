# ------------------------------------------------------------------
# planted_arrays.py    raw-layer MIM and resistor arrays with faults
# ------------------------------------------------------------------

import klayout.db as db

from sugra import tech
from cases.planted import PAD, Drawing, contact, label

# MIM unit, centred on its met3 plate like the kit's cell, um
CAP      = 4.00    # capm side
MARGIN   = 0.20    # met3 past capm on three sides
WIDE     = 1.66    # met3 past capm on the bottom-plate strip side
PLATE_X  = (CAP + MARGIN + WIDE) / 2
PLATE_Y  = CAP / 2 + MARGIN
CAP_X    = -PLATE_X + MARGIN + CAP / 2    # capm centre
INSET    = 0.195   # top-plate met4 inside capm
STRIP    = (CAP_X + CAP / 2 + 1.16, CAP_X + CAP / 2 + 1.64)
VIA2     = 0.20
VIA3     = 0.20
VIA4     = 0.80
SHORT    = 0.50    # half height of a dummy's met4 short
TIE_Y    = -1.80   # via2 down to the vss frame
FRAME    = 0.30    # met2 frame width
TOP_BAR  = 0.80    # met5 half width over the active top plates
SPACE    = 0.30    # met3 plate to plate
PITCH_X  = 2 * PLATE_X + SPACE
PITCH_Y  = 2 * PLATE_Y + 1.00

# cap array, positions as (column, row) from the bottom left
RING = {"left": (0, 1), "right": (3, 2), "bottom": (2, 0), "top": (1, 3)}

# resistor unit, um
BODY_W  = 1.41
BODY_L  = 5.00
HEAD    = 1.00    # poly head past each end of the body
RES_GAP = 0.48
TIE_X   = 1.00    # vss strip outside an end dummy
TIE_W   = 0.30


# ------------------------------------------------------------------
# MIM units
# ------------------------------------------------------------------

def mim_unit(drawing, active):
    """One cap_mim_m3_1 cell, either wired as an active unit or shorted."""
    name = "mim_active" if active else "mim_dummy"
    if drawing.layout.has_cell(name):
        return drawing.layout.cell(name)
    cell = drawing.cell(name)
    box, square = drawing.box, drawing.square

    # plates
    box(cell, tech.MET3, -PLATE_X, -PLATE_Y, PLATE_X, PLATE_Y)
    square(cell, tech.CAPM, CAP_X, 0, CAP)

    # top plate up to met4
    half = CAP / 2 - INSET
    box(cell, tech.MET4, CAP_X - half, -half, CAP_X + half, half)
    for dx in (-1.0, 0.0, 1.0):
        for dy in (-1.0, 0.0, 1.0):
            square(cell, tech.VIA3, CAP_X + dx, dy, VIA3)

    # bottom plate up to the met4 strip on the margin
    left, right = STRIP
    box(cell, tech.MET4, left, -half, right, half)
    for dy in (-1.0, 0.0, 1.0):
        square(cell, tech.VIA3, (left + right) / 2, dy, VIA3)

    if active:
        square(cell, tech.VIA4, CAP_X, 0, VIA4)
    else:
        box(cell, tech.MET4, CAP_X + half, -SHORT, left, SHORT)
        square(cell, tech.VIA2, (left + right) / 2, TIE_Y, VIA2)
    return cell


def unit_place(column, row):
    """Origin of the unit at (column, row); odd columns are mirrored."""
    return column * PITCH_X, row * PITCH_Y, column % 2 == 1


def put(drawing, cell, x, y, mirrored):
    trans = db.DTrans(db.DTrans.M90 if mirrored else db.DTrans.R0, x, y)
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), trans))


def capm_centre(column, row):
    x, y, mirrored = unit_place(column, row)
    return x + (-CAP_X if mirrored else CAP_X), y


# ------------------------------------------------------------------
# Cap array cases
# ------------------------------------------------------------------

def cap_ring(name="cap_ring", missing=(), active=(), columns=4, rows=4, shift=None,
             drawing=None):
    """Active units inside a ring of dummies, on a grid of columns and rows.

    missing leaves positions empty, active wires ring positions as active
    units, and shift moves one unit by (position, dx) um along x.
    """
    drawing = drawing or Drawing(name)
    inner = [(c, r) for c in range(1, columns - 1) for r in range(1, rows - 1)]
    tops = []
    for column in range(columns):
        for row in range(rows):
            if (column, row) in missing:
                continue
            wired = (column, row) in inner or (column, row) in active
            x, y, mirrored = unit_place(column, row)
            if shift and shift[0] == (column, row):
                x += shift[1]
            put(drawing, mim_unit(drawing, wired), x, y, mirrored)
            if wired:
                tops.append(capm_centre(column, row))

    # active top plates joined on met5
    if tops:
        xs, ys = [x for x, _ in tops], [y for _, y in tops]
        drawing.box(drawing.top, tech.MET5, min(xs) - TOP_BAR, min(ys) - TOP_BAR,
                    max(xs) + TOP_BAR, max(ys) + TOP_BAR)
        label(drawing, xs[0], ys[0], "top", tech.MET5)

    # dummies tied to vss on a met2 frame under the ring
    strip = sum(STRIP) / 2
    x1, x2 = strip, (columns - 1) * PITCH_X + (-strip if (columns - 1) % 2 else strip)
    y1, y2 = TIE_Y, (rows - 1) * PITCH_Y + TIE_Y
    w = FRAME / 2
    for a, b, c, d in ((x1 - w, y1 - w, x2 + w, y1 + w), (x1 - w, y2 - w, x2 + w, y2 + w),
                       (x1 - w, y1 - w, x1 + w, y2 + w), (x2 - w, y1 - w, x2 + w, y2 + w)):
        drawing.box(drawing.top, tech.MET2, a, b, c, d)
    label(drawing, x1, y1, "vss", tech.MET2)
    return drawing


def cap_ring_gap(side):
    return cap_ring(f"cap_no_{side}_dummy", missing=[RING[side]])


def cap_ring_active(side):
    return cap_ring(f"cap_active_{side}", active=[RING[side]])


def cap_dummies_only():
    drawing = Drawing("cap_dummies_only")
    for column in range(3):
        for row in range(3):
            put(drawing, mim_unit(drawing, False), *unit_place(column, row))
    return drawing


def cap_lone():
    drawing = Drawing("cap_lone")
    put(drawing, mim_unit(drawing, True), 0, 0, False)
    return drawing


def cap_ring_stray(gap):
    """Clean ring with a lone active unit gap um right of its last capm."""
    drawing = cap_ring("cap_ring_stray")
    edge = capm_centre(3, 1)[0] + CAP / 2
    put(drawing, mim_unit(drawing, True), edge + gap + CAP / 2 - CAP_X, PITCH_Y, False)
    return drawing


def cap_without_plate():
    drawing = Drawing("cap_without_plate")
    drawing.square(drawing.top, tech.CAPM, 0, 0, CAP)
    drawing.square(drawing.top, tech.VIA3, 0, 0, VIA3)
    drawing.square(drawing.top, tech.MET4, 0, 0, 1.0)
    return drawing


# ------------------------------------------------------------------
# Resistor rows
# ------------------------------------------------------------------

def res_unit(drawing, cell, x, length=BODY_L):
    """Poly with its body marker and a contact on each head."""
    drawing.box(cell, tech.POLY, x, -HEAD, x + BODY_W, length + HEAD)
    drawing.box(cell, tech.RBODY, x, 0, x + BODY_W, length)
    for y in (-HEAD / 2, length + HEAD / 2):
        contact(drawing, cell, x + BODY_W / 2, y)


def res_row(name="res_row", units=4, missing=None, rotation=0, gap=RES_GAP,
            length=BODY_L):
    """A series ladder of units between two shorted end dummies.

    missing drops the left, right or both dummies; the right dummy sits
    gap um from the last unit and has a body length um long.
    """
    drawing = Drawing(name)
    cell = drawing.cell(f"{name}_units")
    pitch = BODY_W + RES_GAP
    centre = BODY_W / 2
    bottom, top = -HEAD / 2, BODY_L + HEAD / 2

    # units, joined head to head at alternate ends
    for k in range(1, units + 1):
        res_unit(drawing, cell, k * pitch)
    for k in range(1, units):
        y = top if k % 2 else bottom
        drawing.box(cell, tech.MET1, k * pitch + centre - PAD / 2, y - PAD / 2,
                    (k + 1) * pitch + centre + PAD / 2, y + PAD / 2)

    # end dummies, both heads on a vss strip outside the row
    right = units * pitch + BODY_W + gap
    dummies = {"left": (0.0, -TIE_X, BODY_L), "right": (right, right + BODY_W + TIE_X, length)}
    for side, (x, rail, span) in dummies.items():
        if missing in (side, "both"):
            continue
        res_unit(drawing, cell, x, span)
        for y in (bottom, span + HEAD / 2):
            drawing.box(cell, tech.MET1, x + centre, y - PAD / 2, rail, y + PAD / 2)
        drawing.box(cell, tech.MET1, rail - TIE_W / 2, bottom - PAD / 2,
                    rail + TIE_W / 2, span + HEAD / 2 + PAD / 2)
        cell.shapes(drawing.layout.layer(*tech.LABEL[tech.MET1])).insert(
            db.DText("vss", rail, bottom))

    # implants and the poly resistor marker over the row
    box = cell.dbbox().enlarged(0.2, 0.2)
    for layer in (tech.RPM, tech.PSDM, tech.NPC):
        drawing.box(cell, layer, box.left, box.bottom, box.right, box.top)
    drawing.place(cell, 0, 0, rotation)
    return drawing


def res_without_heads():
    drawing = Drawing("res_without_heads")
    drawing.box(drawing.top, tech.POLY, 0, 0, BODY_W, BODY_L)
    drawing.box(drawing.top, tech.RBODY, 0, -HEAD, BODY_W, BODY_L + HEAD)
    return drawing
