# ------------------------------------------------------------------
# sfcomp.py    bank and logic strip joined in one layout
# ------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

from sugra import BUILD, tech
from sugra.layout import Canvas, dbu

BANK  = BUILD / "gds" / "sflash_bank.gds"
LOGIC = BUILD / "sflash_logic" / "final.gds"

GAP      = 2.0    # bank's top edge to the strip's die edge
JOG      = 0.8    # hit jog below the strip, from the bank's top edge
CLK_SIDE = 2.5    # clk riser outside the bank's left edge
CLK_LOW  = 1.5    # clk run below the bank's bottom edge
BITS     = 31

# via stack from a VSS strap to the ring: inset in the strap, and
# clearance to a hit drop's centre (pad, m2.2 and half the drop)
STACK_INSET = 0.3
STACK_CLEAR = 0.5


class JoinError(Exception):
    pass


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def labels(layout, cell):
    """Text of the cell's top by name: (layer, x, y) in um."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        drawing = next((layer for layer, text in tech.LABEL.items()
                        if text == (info.layer, info.datatype)), None)
        if drawing is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                found.setdefault(text.string, (drawing, text.x * layout.dbu,
                                               text.y * layout.dbu))
    return found


def drawn(layout, cell, pin):
    """A point on the drawn metal of a pin.

    ORFS draws a pin's shape on the pin purpose out to the die's edge
    and its wire on the drawing purpose only from 0.34 um inside, so a
    label or a wire at the pin's text would touch no drawn metal.
    """
    layer, x, y = pin
    index = layout.find_layer(*tech.PIN[layer])
    point = db.Point(dbu(x), dbu(y))
    if index is None:
        return pin
    shapes = [p for p in db.Region(cell.begin_shapes_rec(index)).merged().each()
              if p.bbox().contains(point)]
    if not shapes:
        return pin
    wires = db.Region(cell.begin_shapes_rec(layout.find_layer(*layer))) & db.Region(shapes[0])
    if wires.is_empty():
        raise JoinError(f"the pin at ({x:.3f}, {y:.3f}) has no drawn metal")
    centre = wires.bbox().center()
    return layer, centre.x / 1000, centre.y / 1000


def read(canvas, path, name):
    """Copy a GDS's top cell into the canvas; return the cell and its labels."""
    path = Path(path)
    if not path.is_file():
        raise JoinError(f"no layout {path}")
    source = db.Layout()
    source.read(str(path))
    tops = source.top_cells()
    if len(tops) != 1 or tops[0].name != name:
        raise JoinError(f"{path.name} holds {', '.join(t.name for t in tops)}, not {name}")
    cell = canvas.layout.create_cell(name)
    cell.copy_tree(tops[0])
    found = labels(canvas.layout, cell)
    return cell, {text: drawn(canvas.layout, cell, pin) for text, pin in found.items()}


def bit_pins(found, bus):
    pins = {}
    for k in range(BITS if bus == "hit" else 5):
        if f"{bus}[{k}]" not in found:
            raise JoinError(f"no pin {bus}[{k}]")
        pins[k] = found[f"{bus}[{k}]"]
    return pins


# ------------------------------------------------------------------
# Joined layout
# ------------------------------------------------------------------

def build(path=None, bank_gds=BANK, logic_gds=LOGIC):
    canvas = Canvas("sfcomp")
    bank, bank_pins = read(canvas, bank_gds, "sflash_bank")
    logic, logic_pins = read(canvas, logic_gds, "sflash_logic")

    box = bank.dbbox()
    left, bottom, top = box.left, box.bottom, box.top
    canvas.top.insert(db.CellInstArray(bank.cell_index(), db.Trans()))
    strip_y = top + GAP
    canvas.top.insert(db.CellInstArray(logic.cell_index(),
                                       db.Trans(0, False, dbu(left), dbu(strip_y))))

    def moved(pin):
        layer, x, y = pin
        return layer, x + left, y + strip_y

    # hit drops: met2 from the strip's pin, via2 onto the bank's met3 pin
    bank_hits, logic_hits = bit_pins(bank_pins, "hit"), bit_pins(logic_pins, "hit")
    jog = top + JOG
    for k in range(BITS):
        layer, xb, yb = bank_hits[k]
        if layer != tech.MET3:
            raise JoinError(f"the bank's hit[{k}] is not on met3")
        layer, xl, yl = moved(logic_hits[k])
        if layer != tech.MET2 or abs(yl - strip_y) > 1.5:
            raise JoinError(f"the strip's hit[{k}] is not a met2 pin on its bottom edge")
        canvas.vwire(tech.MET2, xl, jog, yl)
        canvas.hwire(tech.MET2, xl, xb, jog)
        canvas.vwire(tech.MET2, xb, yb, jog)
        canvas.via(xb, yb, tech.MET2, tech.MET3, along="y")
        canvas.label(tech.MET2, xb, jog, f"hit[{k}]")

    # clk from one pin below the bank to its buffer and round to the strip
    layer, xc, yc = bank_pins["clk"]
    layer_l, xs, ys = moved(logic_pins["clk"])
    if layer_l != tech.MET3:
        raise JoinError("the strip's clk is not a met3 pin on its side")
    low, side = bottom - CLK_LOW, left - CLK_SIDE
    canvas.vwire(tech.MET2, xc, low, yc)
    canvas.via(xc, low, tech.MET2, tech.MET4, along="x")
    canvas.hwire(tech.MET4, side, xc, low)
    canvas.vwire(tech.MET4, side, low, ys)
    canvas.via(side, ys, tech.MET3, tech.MET4, along="x")
    canvas.hwire(tech.MET3, side, xs, ys)
    canvas.label(tech.MET4, (side + xc) / 2, low, "clk")

    # ports of the bank and the strip
    for name in ("vin", "vref"):
        canvas.label(*bank_pins[name], name)
    canvas.label(*bank_pins["vdd"], "vdd_bank")
    canvas.label(*bank_pins["vss"], "vss")
    for bus in ("nth", "count"):
        for k, pin in bit_pins(logic_pins, bus).items():
            canvas.label(*moved(pin), f"{bus}[{k}]")
    canvas.label(*moved(logic_pins["out"]), "out")
    supplies(canvas, logic, logic_pins, moved, bank_pins)

    if path:
        canvas.write(path)
    return canvas


def supplies(canvas, logic, logic_pins, moved, bank_pins):
    """vdd_logic at the strip's own pin, its vss down to the bank's ring."""
    for name in ("VDD", "VSS"):
        if name not in logic_pins:
            raise JoinError(f"the strip has no {name} pin")
    canvas.label(*moved(logic_pins["VDD"]), "vdd_logic")

    # Every VSS strap of the strip drops on met4 to the bank's p+ ring.
    # Its via stack sits where the strap stands furthest from the hit
    # drops, which cross the ring on met2.
    layer, xv, yv = logic_pins["VSS"]
    straps = straps_of(canvas.layout, logic, layer, xv, yv)
    _, _, ring_y = bank_pins["vss"]
    drops = [x for _, x, _ in bit_pins(bank_pins, "hit").values()]
    for x1, y1, x2, y2 in straps:
        _, left, bottom = moved((layer, x1, y1))
        right = left + (x2 - x1)
        canvas.box(tech.MET4, left, ring_y - 0.3, right, bottom)
        spots = [left + STACK_INSET + step * 0.05
                 for step in range(int((right - left - 2 * STACK_INSET) / 0.05) + 1)]
        x = max(spots, key=lambda spot: min(abs(spot - drop) for drop in drops))
        if min(abs(x - drop) for drop in drops) < STACK_CLEAR:
            raise JoinError(f"the VSS strap at x = {left:.2f} um has no room for its via "
                            f"stack beside the hit drops")
        canvas.via(x, ring_y, tech.MET1, tech.MET4, along="y")


def straps_of(layout, cell, layer, x, y):
    """Shapes of the pin's layer on the pin's net, traced through met1 to met4."""
    stack = (tech.MET1, tech.VIA1, tech.MET2, tech.VIA2, tech.MET3, tech.VIA3, tech.MET4)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    l2n.threads = 1
    regions = {}
    for item in stack:
        index = layout.find_layer(*item)
        if index is None:
            raise JoinError(f"the strip has no {item} shapes")
        regions[item] = l2n.make_layer(index, f"{item[0]}_{item[1]}")
        l2n.connect(regions[item])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(regions[lower], regions[upper])
    l2n.extract_netlist()

    net = l2n.probe_net(regions[layer], db.Point(dbu(x), dbu(y)))
    if net is None:
        raise JoinError(f"no {layer} shape under the strip's pin at ({x:.3f}, {y:.3f})")
    shapes = l2n.shapes_of_net(net, regions[layer], True).merged()
    tall = [p.bbox() for p in shapes.each() if p.bbox().height() > 4 * p.bbox().width()]
    if not tall:
        raise JoinError("the strip's VSS pin is on no strap")
    return [(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000) for b in tall]


if __name__ == "__main__":
    try:
        build(sys.argv[1] if len(sys.argv) > 1 else BUILD / "gds" / "sfcomp.gds")
    except JoinError as error:
        sys.exit(f"sfcomp: {error}")
