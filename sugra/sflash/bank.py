# ------------------------------------------------------------------
# bank.py    comparator bank with dummies, clock buffer and rings
# ------------------------------------------------------------------

import sys

from sugra import BUILD, devices, tech
from sugra.layout import Canvas
from sugra.primitives import rings
from sugra.primitives.strongarm import EDGE, LINK, TRACK, Unit, load_sizes

UNITS       = 31
DUMMIES     = 1      # at each end
TRUNK       = {"clk": 0.17, "vref": 0.81, "vin": 1.45}
TRUNK_WIDTH = 0.34   # m3.1, and m3.4 around a via2
SIDE_MARGIN = 1.8    # row ends to the n+ ring, nwell.2a from the units' wells
END_MARGIN  = 0.6    # above and below, where the units end in p+ taps
RING_GAP    = 0.5

# ------------------------------------------------------------------
# Clock buffer
# ------------------------------------------------------------------

BUFFER_SIZES = {
    "first_n":  {"kind": "nfet_01v8", "w": 1.0, "l": 0.15},
    "first_p":  {"kind": "pfet_01v8", "w": 2.0, "l": 0.15},
    "second_n": {"kind": "nfet_01v8", "w": 1.0, "l": 0.15},
    "second_p": {"kind": "pfet_01v8", "w": 2.0, "l": 0.15},
}
BUFFER_X    = [-1.2, 0.0, 1.2]
BUFFER_HALF = 2.4
BUFFER_N = [
    ("MB0",  "first_n",  ("clkn", "vss")),
    ("MB2a", "second_n", ("vss", "clkb")),
    ("MB2b", "second_n", ("clkb", "vss")),
]
BUFFER_P = [
    ("MB1",  "first_p",  ("clkn", "vdd")),
    ("MB3a", "second_p", ("vdd", "clkb")),
    ("MB3b", "second_p", ("clkb", "vdd")),
]
CLKN_X  = -1.42   # first inverter's drains
CLKB_X  = 0.98    # on a drain of the second inverter
CLK_X   = -2.8    # clk input, outside the buffer's rails
VSS_X   = -0.9    # buffer's vss, taken over to a unit boundary


class Buffer(Unit):
    """Two inverters from clk to the clk trunk, in the unit's row style."""

    def device(self, section):
        size = self.sizes[section]
        return devices.device(size["kind"], out=self.out, w=size["w"], l=size["l"],
                              nf=1, topc=1, botc=0)

    def row(self, entries, xs, edge, gates_up):
        return self.place_row([(name, section, nets, x)
                               for (name, section, nets), x in zip(entries, xs)],
                              edge, gates_up)

    def strip_tracks(self, row, y):
        """via1 on every signal strip of a row; x of each by net."""
        nets = {}
        for device in row:
            for k, net in enumerate(device.nets):
                if net in ("vdd", "vss"):
                    continue
                x = device.strip_x(k)
                self.canvas.box(tech.MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
                self.canvas.via(x, y, tech.MET1, tech.MET2, along="y")
                nets.setdefault(net, []).append(x)
        return nets

    def segment(self, xs, y):
        if len(xs) > 1:
            self.track(min(xs), max(xs), y)

    def draw_below(self, top_y):
        c = self.canvas
        rail = lambda kind, y: c.place(*devices.device(kind, out=self.out, w=2 * BUFFER_HALF),
                                       -BUFFER_HALF, y)

        # rows from the top: vss rail, nfets, gate channel, pfets, vdd rail
        vss_y = top_y - tech.TAP_WIDTH
        rail("ptap", vss_y)
        n_edge = vss_y - 0.3 - max(s["w"] for k, s in self.sizes.items() if k.endswith("_n"))
        row_n = self.row(BUFFER_N, BUFFER_X, n_edge, False)
        pad_low = min(d.gate[0][1] for d in row_n)
        clkn_y, clk_y = pad_low - 0.3, pad_low - 0.3 - TRACK
        p_top = clk_y - 0.3 - 0.23 - 0.16
        p_edge = p_top - max(s["w"] for k, s in self.sizes.items() if k.endswith("_p"))
        row_p = self.row(BUFFER_P, BUFFER_X, p_edge, True)
        vdd_y = p_edge - 0.3 - tech.TAP_WIDTH
        rail("ntap", vdd_y)
        c.box(tech.NWELL, -BUFFER_HALF - tech.NWELL_TAP_ENC, vdd_y - tech.NWELL_TAP_ENC,
              BUFFER_HALF + tech.NWELL_TAP_ENC, p_top + 0.7)

        self.supplies(((row_n, "vss", vss_y), (row_p, "vdd", vdd_y + tech.TAP_WIDTH)))

        # gate columns
        for p, n in zip(row_p, row_n):
            x = p.gate_x()
            c.box(tech.MET1, x - 0.145, p.gate[0][1], x + 0.145, n.gate[0][3])

        # drains of each row, joined by met3
        n_track, p_track = n_edge + 0.5, p_edge + 1.0
        for row, y in ((row_n, n_track), (row_p, p_track)):
            nets = self.strip_tracks(row, y)
            self.segment(nets["clkb"], y)
            c.via(CLKN_X, y, tech.MET2, tech.MET3, along="y")
            c.via(CLKB_X, y, tech.MET2, tech.MET3, along="y")
        c.vwire(tech.MET3, CLKN_X, p_track, n_track, width=0.33)
        c.vwire(tech.MET3, CLKB_X, p_track, n_track, width=0.33)

        # clkn to the second inverter's gates
        c.via(CLKN_X, clkn_y, tech.MET2, tech.MET3, along="y")
        c.hwire(tech.MET2, CLKN_X, BUFFER_X[2], clkn_y)
        for x in BUFFER_X[1:]:
            c.via(x, clkn_y, tech.MET1, tech.MET2)

        # clk in from below
        c.via(BUFFER_X[0], clk_y, tech.MET1, tech.MET2)
        c.hwire(tech.MET2, CLK_X, BUFFER_X[0], clk_y)

        # vss up to the units' rail
        c.via(VSS_X, vss_y + tech.TAP_WIDTH / 2, tech.MET1, tech.MET2, along="y")
        return {"clk": (CLK_X, clk_y), "clkb": (CLKB_X, n_track),
                "vss": (VSS_X, vss_y + tech.TAP_WIDTH / 2), "vdd": (0.0, vdd_y)}


# ------------------------------------------------------------------
# Bank
# ------------------------------------------------------------------

def build(sizes=None, out=None, name="sflash_bank"):
    sizes = sizes or load_sizes()
    bank = c = Canvas(name)
    unit = Unit(sizes, name="sflash_unit", out=out, parent=bank, labels=False)
    unit.draw()

    # one row, one orientation
    pitch = 2 * EDGE
    count = UNITS + 2 * DUMMIES
    xs = [(k - (count - 1) / 2) * pitch for k in range(count)]
    for x in xs:
        bank.instance(unit.canvas, x, 0.0)
    left, right = xs[0] - EDGE, xs[-1] + EDGE
    dummy = {0, count - 1}

    # trunks under the row, one drop per unit
    line = unit.lines
    for net, y in TRUNK.items():
        c.hwire(tech.MET3, xs[0] + line["vin"], xs[-1] + line["vref"], y, width=TRUNK_WIDTH)
    for k, x in enumerate(xs):
        if k in dummy:
            c.via(x + line["vin"], TRUNK["vref"], tech.MET2, tech.MET3, along="y", grow="x")
            c.via(x + line["vref"], TRUNK["vref"], tech.MET2, tech.MET3, along="y", grow="x")
            continue
        for net in TRUNK:
            c.via(x + line[net], TRUNK[net], tech.MET2, tech.MET3, along="y", grow="x")

    # clock buffer below the trunks at the row centre
    buffer = Buffer(BUFFER_SIZES, name="sflash_clock_buffer", out=out, parent=bank)
    pins = buffer.draw_below(-0.5)
    bank.instance(buffer.canvas, 0.0, 0.0)
    x, y = pins["clkb"]
    c.vwire(tech.MET2, x, y, TRUNK["clk"])
    c.via(x, TRUNK["clk"], tech.MET2, tech.MET3, along="y", grow="x")
    # buffer's vss up a unit boundary to the units' lower rail
    x, y = pins["vss"]
    rail_y = unit.rails["vss_mid"] + tech.TAP_WIDTH / 2
    c.hwire(tech.MET2, x, -EDGE, y)
    c.vwire(tech.MET2, -EDGE, y, rail_y)

    # n+ ring on vdd, then p+ ring on vss
    bottom = c.top.bbox().bottom * c.layout.dbu
    inner = (left - SIDE_MARGIN, bottom - END_MARGIN, right + SIDE_MARGIN,
             unit.height + END_MARGIN)
    vdd_ring, (nx1, ny1, nx2, ny2) = rings.guard_ring_ntap(c, inner, margin=0.0, out=out,
                                                           filled=False)
    enclosure = tech.NWELL_TAP_ENC
    outer = (nx1 - enclosure - RING_GAP, ny1 - enclosure - RING_GAP,
             nx2 + enclosure + RING_GAP, ny2 + enclosure + RING_GAP)
    vss_ring, (px1, py1, px2, py2) = rings.guard_ring_ptap(c, outer, margin=0.0, out=out)
    half = tech.TAP_WIDTH / 2

    # units' vdd rail and the buffer's to the n+ ring
    vdd = unit.rails["vdd"] + half
    c.hwire(tech.MET1, nx1 + half, left, vdd, width=tech.TAP_WIDTH)
    c.hwire(tech.MET1, right, nx2 - half, vdd, width=tech.TAP_WIDTH)
    # the buffer's well joins the ring's, which lies closer than nwell.2a
    x, y = pins["vdd"]
    c.vwire(tech.MET1, x, ny1 + half, y + half, width=tech.TAP_WIDTH)
    c.box(tech.NWELL, -BUFFER_HALF - tech.NWELL_TAP_ENC, ny1, BUFFER_HALF + tech.NWELL_TAP_ENC, y)

    # units' vss rails over the n+ ring to the p+ ring
    for rail in ("vss_mid", "vss_high"):
        y = unit.rails[rail] + half
        for edge, ring_x in ((left + EDGE - LINK, px1 + half), (right - EDGE + LINK, px2 - half)):
            c.hwire(tech.MET2, ring_x, edge, y)
            c.via(ring_x, y, tech.MET1, tech.MET2, along="y")

    # dummies' clk below the row, out to the p+ ring
    for x in (xs[0], xs[-1]):
        ring_x = px1 + half if x < 0 else px2 - half
        clk_x = x + line["clk"]
        c.vwire(tech.MET2, clk_x, -0.4, 0.2)
        c.hwire(tech.MET2, clk_x, ring_x, -0.4)
        c.via(ring_x, -0.4, tech.MET1, tech.MET2, along="y")

    # ports
    for net in ("vin", "vref"):
        c.hwire(tech.MET3, px1, xs[0] + line[net], TRUNK[net], width=TRUNK_WIDTH)
        c.label(tech.MET3, px1 + 0.2, TRUNK[net], net)
    x, y = pins["clk"]
    c.vwire(tech.MET2, x, py1, y)
    c.label(tech.MET2, x, py1 + 0.1, "clk")
    active = [x for k, x in enumerate(xs) if k not in dummy]
    for bit, x in enumerate(active):
        c.label(tech.MET3, x + line["hit"], unit.height - 0.3, f"hit[{bit}]")
    c.label(tech.MET1, (nx1 + nx2) / 2, ny2 - half, "vdd")
    c.label(tech.MET1, (px1 + px2) / 2, py2 - half, "vss")
    return bank, unit, xs


if __name__ == "__main__":
    bank, _, _ = build()
    print(bank.write(sys.argv[1] if len(sys.argv) > 1 else BUILD / "gds" / "sflash_bank.gds"))
