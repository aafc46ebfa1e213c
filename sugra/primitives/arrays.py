# ------------------------------------------------------------------
# arrays.py    MIM capacitor and poly resistor arrays with dummies
# ------------------------------------------------------------------

import itertools

from sugra import devices, tech
from sugra.layout import Canvas, _boxes

BUS   = 0.33   # met3 buses and shields, wide enough for a via3 (via3.4)
SLOT  = BUS + tech.SPACE[tech.MET3]
STUB  = 0.48   # met4 riser, as wide as the unit's bottom-plate strip


# ------------------------------------------------------------------
# Common-centroid assignment
# ------------------------------------------------------------------

def spread(grid, names):
    """Squared departure of each group's count in every row and column."""
    rows, columns = len(grid), len(grid[0])
    total = rows * columns
    cost = 0.0
    for name in names:
        share = sum(line.count(name) for line in grid) / total
        for line in grid:
            cost += (line.count(name) - share * columns) ** 2
        for column in zip(*grid):
            cost += (column.count(name) - share * rows) ** 2
    return cost


def assign(nx, ny, counts):
    """Groups on an nx by ny grid, each with its centroid at the centre.

    Units are given out in pairs placed point-symmetric about the
    centre, so every group with an even count shares the centroid. A
    swap of two pairs is kept while it evens the groups over rows and
    columns; the search is deterministic.
    """
    names = list(counts)
    if not 1 <= len(names) <= 4:
        raise ValueError(f"{len(names)} groups, a cap array takes one to four")
    if sum(counts.values()) != nx * ny:
        raise ValueError(f"{sum(counts.values())} units in groups for a {nx} by {ny} array")
    odd = [name for name in names if counts[name] % 2]
    if (nx * ny) % 2 == 0 and odd or len(odd) > 1:
        raise ValueError(f"group {odd[0]} has an odd count and cannot share the centroid")

    cells = [(r, c) for r in range(ny) for c in range(nx)]
    pairs = []
    for r, c in cells:
        mate = (ny - 1 - r, nx - 1 - c)
        if (r, c) < mate:
            pairs.append(((r, c), mate))
    centre = [(r, c) for r, c in cells if (r, c) == (ny - 1 - r, nx - 1 - c)]

    # deal pairs round the groups, the group furthest from its count first
    owner = []
    left = {name: counts[name] // 2 for name in names}
    for _ in pairs:
        name = max(names, key=lambda n: (left[n], -names.index(n)))
        owner.append(name)
        left[name] -= 1

    def grid_of(owner):
        grid = [[None] * nx for _ in range(ny)]
        for (first, second), name in zip(pairs, owner):
            grid[first[0]][first[1]] = grid[second[0]][second[1]] = name
        for r, c in centre:
            grid[r][c] = odd[0]
        return grid

    best = spread(grid_of(owner), names)
    improved = True
    while improved:
        improved = False
        for i, j in itertools.combinations(range(len(pairs)), 2):
            if owner[i] == owner[j]:
                continue
            owner[i], owner[j] = owner[j], owner[i]
            cost = spread(grid_of(owner), names)
            if cost < best - 1e-9:
                best, improved = cost, True
            else:
                owner[i], owner[j] = owner[j], owner[i]
    return grid_of(owner)


# ------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------

class MimUnit:
    """Boxes of one cap_mim_m3_1 cell, in its own um."""

    def __init__(self, layout, cell):
        self.plate = _boxes(layout, cell, tech.MET3)[0]
        self.capm = _boxes(layout, cell, tech.CAPM)[0]
        met4 = _boxes(layout, cell, tech.MET4)
        inside = [b for b in met4 if b[0] >= self.capm[0] and b[2] <= self.capm[2]]
        self.top = inside[0]
        self.strip = [b for b in met4 if b not in inside][0]


def flip(box, mirrored):
    x1, y1, x2, y2 = box
    return (-x2, y1, -x1, y2) if mirrored else box


def cap_array(grid, w=4.0, l=4.0, name="cap_array", canvas=None, out=None,
              top="top", dummy="vss"):
    """MIM units on grid (rows of group names, bottom row first) in a ring of dummies.

    The top plates are joined on met5 as one net, and each group's bottom
    plates on met3 buses between the rows. Every gap carries a shield on
    dummy at each side, so that a bus couples to the plates of no unit.
    Columns alternate in mirror image, so that facing units show each
    other bottom-plate strips or top plates, never one of each. The
    dummies have both plates on dummy.
    """
    ny, nx = len(grid), len(grid[0])
    if nx % 2:
        raise ValueError(f"{nx} columns: the mirrored columns need an even count")
    groups = sorted({g for row in grid for g in row})
    canvas = canvas or Canvas(name)
    cell_name, gds = devices.device("cap_mim_m3_1", out=out, w=w, l=l)
    canvas._cell(cell_name, gds)
    unit = MimUnit(canvas.layout, canvas.cells[cell_name])

    # pitch
    px0, py0, px1, py1 = unit.plate
    pitch_x = (px1 - px0) + tech.CAPM_SPACE
    shield = BUS + tech.SPACE[tech.MET3]
    gap = 2 * (tech.CAPM_SPACE + shield) + len(groups) * SLOT - tech.SPACE[tech.MET3]
    pitch_y = (py1 - py0) + gap
    columns, rows = nx + 2, ny + 2

    def slot_y(row, k):
        """Centre of bus k in the gap above row; -1 and len(groups) are the shields."""
        base = row * pitch_y + py1 + tech.CAPM_SPACE + BUS / 2
        if k < 0:
            return base
        if k >= len(groups):
            return base + shield + len(groups) * SLOT
        return base + shield + k * SLOT

    # units and stubs
    tops = {}
    plates_right = (columns - 1) * pitch_x + px1
    for row, column in itertools.product(range(rows), range(columns)):
        x, y = column * pitch_x, row * pitch_y
        mirrored = column % 2 == 1
        canvas.place(cell_name, gds, x, y, mirror_x=mirrored)
        active = 0 < row <= ny and 0 < column <= nx
        group = grid[row - 1][column - 1] if active else None
        sx0, sy0, sx1, sy1 = flip(unit.strip, mirrored)
        tx0, ty0, tx1, ty1 = flip(unit.top, mirrored)
        centre = (sx0 + sx1) / 2 + x

        k = groups.index(group) if active else -1
        level = slot_y(row, k)
        canvas.box(tech.MET4, x + sx0, y + sy0, x + sx1, level + 0.1 + 0.065)
        canvas.via(centre, level, tech.MET3, tech.MET4, along="x", grow="none")
        if active:
            tops.setdefault(column, []).append((x + (tx0 + tx1) / 2, y + (ty0 + ty1) / 2))
        else:
            # shorted dummy: top plate to its own bottom-plate strip
            near, far = (tx1, sx0) if not mirrored else (sx1, tx0)
            canvas.box(tech.MET4, x + near, y - 0.5, x + far, y + 0.5)

    # shields on every gap, joined on met4 at the right
    right = plates_right + tech.SPACE[tech.MET4] + STUB / 2 + 0.2
    left_end = px0 - 0.2
    for row in range(rows):
        for k in (-1, len(groups)):
            level = slot_y(row, k)
            canvas.hwire(tech.MET3, left_end, right, level, width=BUS)
            canvas.via(right, level, tech.MET3, tech.MET4, along="x", grow="none")
    canvas.vwire(tech.MET4, right, slot_y(0, -1), slot_y(rows - 1, len(groups)), width=STUB)

    # group buses and their risers at the left
    riser = {}
    for k, group in enumerate(groups):
        riser[group] = left_end - tech.SPACE[tech.MET4] - STUB / 2 - k * (STUB + tech.SPACE[tech.MET4])
    last = nx * pitch_x + px1
    for row in range(1, ny + 1):
        for k, group in enumerate(groups):
            level = slot_y(row, k)
            canvas.hwire(tech.MET3, riser[group] - 0.2, last, level, width=BUS)
            canvas.via(riser[group], level, tech.MET3, tech.MET4, along="x", grow="none")
    ports = {}
    for group in groups:
        low, high = slot_y(1, groups.index(group)), slot_y(ny, groups.index(group))
        canvas.vwire(tech.MET4, riser[group], low, high, width=STUB)
        ports[group] = (tech.MET4, riser[group], (low + high) / 2)

    # top plates on met5
    # the via4's own met5 pad is under the minimum width, so every pad is drawn full width
    bar = slot_y(rows - 1, len(groups)) + 1.5
    side = tech.WIDTH[tech.MET5] / 2
    xs = []
    for column, points in sorted(tops.items()):
        cx = points[0][0]
        for px, py in points:
            canvas.via(px, py, tech.MET4, tech.MET5, grow="none")
            canvas.box(tech.MET5, px - side, py - side, px + side, py + side)
        canvas.vwire(tech.MET5, cx, points[0][1], bar, width=tech.WIDTH[tech.MET5])
        xs.append(cx)
    canvas.hwire(tech.MET5, min(xs), max(xs), bar, width=tech.WIDTH[tech.MET5])
    ports[top] = (tech.MET5, (min(xs) + max(xs)) / 2, bar)
    ports["_shield"] = (right, slot_y(rows // 2, -1))
    ports["_dummy"] = dummy
    return canvas, ports


# ------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------

RES_GAP = 0.48   # poly resistor to poly resistor, as the kit's generator draws them


class ResUnit:
    def __init__(self, layout, cell):
        self.body = _boxes(layout, cell, tech.RBODY)[0]
        pads = sorted(_boxes(layout, cell, tech.MET1), key=lambda b: b[1])
        self.bottom, self.top = pads[0], pads[-1]


def res_array(n, w=1.41, l=5.0, series=True, name="res_array", canvas=None, out=None,
              taps=None, ends=("a", "b")):
    """n res_high_po units side by side, one shorted dummy at each end.

    In series the units form a ladder from taps[0] to taps[n] with the
    junctions alternately at the top and bottom heads. In parallel every
    unit runs from ends[0] at the bottom to ends[1] at the top. The
    dummies' heads are left for the caller to tie.
    """
    if n < 1:
        raise ValueError("a resistor array needs one unit or more")
    taps = taps or [f"t{k}" for k in range(n + 1)]
    if series and len(taps) != n + 1:
        raise ValueError(f"{len(taps)} taps for {n} units in series, {n + 1} expected")
    canvas = canvas or Canvas(name)
    cell_name, gds = devices.device("res_high_po", out=out, w=w, l=l)
    canvas._cell(cell_name, gds)
    unit = ResUnit(canvas.layout, canvas.cells[cell_name])
    pitch = (unit.body[2] - unit.body[0]) + RES_GAP

    for k in range(n + 2):
        canvas.place(cell_name, gds, k * pitch, 0.0)

    # one rpm and one psdm over the row, as the generator draws a row of its own
    for layer in (tech.RPM, tech.PSDM):
        boxes = _boxes(canvas.layout, canvas.cells[cell_name], layer)
        x1, y1, x2, y2 = boxes[0]
        canvas.box(layer, x1, y1, x2 + (n + 1) * pitch, y2)

    def pad(k, end):
        x1, y1, x2, y2 = getattr(unit, end)
        return (x1 + k * pitch, y1, x2 + k * pitch, y2)

    def join(k, end):
        """met1 across the gap from unit k's head to unit k + 1's."""
        x1, y1, x2, y2 = pad(k, end)
        canvas.box(tech.MET1, x1, y1, x2 + pitch, y2)

    ports = {}
    if series:
        # unit k (1..n) runs from taps[k - 1] to taps[k]
        first = pad(1, "bottom")
        ports[taps[0]] = (tech.MET1, (first[0] + first[2]) / 2, (first[1] + first[3]) / 2)
        for k in range(1, n):
            end = "top" if k % 2 else "bottom"
            join(k, end)
            x1, y1, x2, y2 = pad(k, end)
            ports[taps[k]] = (tech.MET1, x2 + (pitch - (x2 - x1)) / 2, (y1 + y2) / 2)
        last = pad(n, "bottom" if n % 2 == 0 else "top")
        ports[taps[n]] = (tech.MET1, (last[0] + last[2]) / 2, (last[1] + last[3]) / 2)
    else:
        for end, net in (("bottom", ends[0]), ("top", ends[1])):
            for k in range(1, n):
                join(k, end)
            x1, y1, x2, y2 = pad(1, end)
            ports[net] = (tech.MET1, (x1 + x2) / 2, (y1 + y2) / 2)
    ports["_dummies"] = [pad(0, "bottom"), pad(0, "top"), pad(n + 1, "bottom"), pad(n + 1, "top")]
    return canvas, ports
