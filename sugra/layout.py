# ------------------------------------------------------------------
# layout.py    klayout.db canvas, wires, via stacks and labels
# ------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from sugra import tech

UNIT = 1000   # database units per um


def dbu(value):
    return int(round(value * UNIT / 5.0)) * 5


# ------------------------------------------------------------------
# Device terminals
# ------------------------------------------------------------------

class Placed:
    """A device instance with its terminals in the parent's um."""

    def __init__(self, name, gate, strips, diff, bbox, implant=None):
        self.name = name
        self.implant = implant  # (layer, box) of the source and drain implant
        self.gate = gate        # met1 gate pads, list of (x1, y1, x2, y2)
        self.strips = strips    # met1 source and drain strips, left to right
        self.diff = diff
        self.bbox = bbox

    def strip_x(self, index):
        x1, _, x2, _ = self.strips[index]
        return (x1 + x2) / 2

    def gate_x(self, index=0):
        x1, _, x2, _ = self.gate[index]
        return (x1 + x2) / 2


def _boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return [(b.left / UNIT, b.bottom / UNIT, b.right / UNIT, b.top / UNIT)
            for b in (p.bbox() for p in region.each())]


# ------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------

class Canvas:
    def __init__(self, name, parent=None):
        """A cell of its own, or with parent a new cell in the parent's layout."""
        if parent:
            self.layout = parent.layout
            self.cells = parent.cells
        else:
            self.layout = db.Layout()
            self.layout.dbu = 1.0 / UNIT
            self.cells = {}
        self.top = self.layout.create_cell(name)
        self.name = name

    def instance(self, child, x, y):
        """Place a cell drawn on a child canvas of this one."""
        self.top.insert(db.CellInstArray(child.top.cell_index(), db.Trans(0, False, dbu(x), dbu(y))))

    def layer(self, layer):
        return self.layout.layer(*layer)

    # devices

    def _cell(self, name, gds):
        if name not in self.cells:
            source = db.Layout()
            source.read(str(gds))
            cell = self.layout.create_cell(name)
            cell.copy_tree(source.cell(name))
            self.cells[name] = cell
        return self.cells[name]

    def place(self, name, gds, x, y, mirror_x=False, mirror_y=False, rotation=0):
        """Place a device cell; mirror_x flips left and right, rotation
        counts quarter turns anticlockwise."""
        cell = self._cell(name, gds)
        if mirror_x and mirror_y:
            rotation, mirror = rotation + 2, False
        elif mirror_x:
            rotation, mirror = rotation + 2, True
        elif mirror_y:
            mirror = True
        else:
            mirror = False
        trans = db.Trans(rotation, mirror, dbu(x), dbu(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

        def moved(box):
            b = db.Box(*[int(round(v * UNIT)) for v in box]).transformed(trans)
            return (b.left / UNIT, b.bottom / UNIT, b.right / UNIT, b.top / UNIT)

        diff = [moved(b) for b in _boxes(self.layout, cell, tech.DIFF)]
        diff = diff[0] if diff else None
        gate, strips = [], []
        for box in _boxes(self.layout, cell, tech.MET1):
            box = moved(box)
            inside = diff and box[1] >= diff[1] - 0.03 and box[3] <= diff[3] + 0.03
            (strips if inside else gate).append(box)
        strips.sort()
        gate.sort()
        implant = None
        for layer in (tech.NSDM, tech.PSDM):
            boxes = [moved(b) for b in _boxes(self.layout, cell, layer)]
            if boxes:
                implant = (layer, (min(b[0] for b in boxes), min(b[1] for b in boxes),
                                   max(b[2] for b in boxes), max(b[3] for b in boxes)))
        bbox = moved(tuple(v / UNIT for v in (
            cell.bbox().left, cell.bbox().bottom, cell.bbox().right, cell.bbox().top)))
        return Placed(name, gate, strips, diff, bbox, implant)

    # shapes

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.top.shapes(self.layer(layer)).insert(
            db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))

    def hwire(self, layer, x1, x2, y, width=None):
        half = (width or tech.WIDTH[layer]) / 2
        x1, x2 = sorted((x1, x2))
        self.box(layer, x1 - half, y - half, x2 + half, y + half)

    def vwire(self, layer, x, y1, y2, width=None):
        half = (width or tech.WIDTH[layer]) / 2
        y1, y2 = sorted((y1, y2))
        self.box(layer, x - half, y1 - half, x + half, y2 + half)

    def via(self, x, y, lower, upper, along="x", grow=None):
        """Stack of cuts from lower to upper, centred on (x, y).

        Each pad takes its wider enclosure along 'along' ("x" or "y")
        and is grown along 'grow' (default: along) to the layer's
        minimum area. With grow "none" the pads keep their enclosures
        alone, for a via that lands on wires of its own.
        """
        grow = grow or along
        low = tech.STACK.index(lower)
        high = tech.STACK.index(upper)
        if high <= low:
            raise ValueError(f"no via stack from {lower} up to {upper}")
        pads = {}
        for below, above in zip(tech.STACK[low:high], tech.STACK[low + 1:high + 1]):
            cut, size, _, enc_lo, enc_lo2, enc_hi, enc_hi2 = tech.CUT[(below, above)]
            half = size / 2
            self.box(cut, x - half, y - half, x + half, y + half)
            for layer, enc, enc2 in ((below, enc_lo, enc_lo2), (above, enc_hi, enc_hi2)):
                wide, narrow = half + enc2, half + enc
                pad = (wide, narrow) if along == "x" else (narrow, wide)
                old = pads.get(layer, (0, 0))
                pads[layer] = (max(old[0], pad[0]), max(old[1], pad[1]))
        for layer, (hx, hy) in pads.items():
            if layer == tech.LI:
                continue
            area = 4 * hx * hy
            if area < tech.AREA[layer] and grow != "none":
                if grow == "x":
                    hx = tech.AREA[layer] / (4 * hy) + tech.GRID
                else:
                    hy = tech.AREA[layer] / (4 * hx) + tech.GRID
            self.box(layer, x - hx, y - hy, x + hx, y + hy)
        return pads

    def label(self, layer, x, y, text):
        self.top.shapes(self.layout.layer(*tech.LABEL[layer])).insert(
            db.Text(text, db.Trans(dbu(x), dbu(y))))

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def footprint(gds, name):
    """Diffusion box of a device cell in its own um."""
    layout = db.Layout()
    layout.read(str(gds))
    boxes = _boxes(layout, layout.cell(name), tech.DIFF)
    return boxes[0]
