# ------------------------------------------------------------------
# strongarm.py    StrongARM with NOR latch and output inverter
# ------------------------------------------------------------------

import tomllib

from sugra import ROOT, devices, tech
from sugra.layout import Canvas, footprint

SIZES = ROOT / "designs" / "sflash" / "sizes.toml"

TRACK  = 0.46    # met2 track pitch
PITCH  = 1.1     # device pitch of the rows of minimum-length devices
GAP    = 0.37    # diffusion gap between neighbours
SPLIT  = 0.3     # added either side of the axis, to hold the crossed nodes apart
EDGE   = 5.05    # half width of the unit
LINK   = EDGE    # x of the met2 links between the vss rails, shared by neighbours
SIDE   = 4.6     # x of the clk risers
PAD    = 0.275   # gate pad centre outside the diffusion edge

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# Rows from the bottom, each listed from the axis outwards on the left
# as (device, section, strip nets left to right, slot). The right half
# is the mirror image, with nets renamed by MIRROR. Slots count device
# pitches from the axis; the input row packs by its own widths.
#
#   row A   nfet, gates down   input pair and tail
#   rail    vss
#   row B   nfet, gates up     M3, M4 and the set and rst inverters
#   row C   pfet, gates down   M5, M6, the reset devices, inverters
#   rail    vdd
#   row D   pfet, gates up     NOR latch and output inverter
#   row E   nfet, gates down
#   rail    vss

ROW_A = [
    ("M0a", "tail",       ("tail", "vss"), 0),
    ("M1",  "input_pair", ("dn1", "tail"), 1),
]
ROW_B = [
    ("M3",  "latch_n",    ("dn1", "outn"), 0),
    ("M11", "buffer_n",   ("vss", "set"),  3),
]
ROW_C = [
    ("M5",  "latch_p",    ("vdd", "outn"), 0),
    ("M7",  "reset_p",    ("vdd", "outn"), 1),
    ("M9",  "reset_p",    ("vdd", "dn1"),  2),
    ("M12", "buffer_p",   ("vdd", "set"),  3),
]
ROW_D = [
    ("M22", "sr_p",       ("x2", "qb"),    0),
    ("M21", "sr_p",       ("vdd", "x2"),   1),
    ("M24", "out_p",      ("hit", "vdd"),  2),
]
ROW_E = [
    ("M20", "sr_n",       ("vss", "qb"),   0),
    ("M19", "sr_n",       ("vss", "qb"),   1),
    ("M23", "out_n",      ("hit", "vss"),  2),
]

MIRROR = {"M0a": "M0b", "M1": "M2", "M3": "M4", "M5": "M6", "M7": "M8",
          "M9": "M10", "M11": "M13", "M12": "M14", "M19": "M15", "M20": "M16",
          "M21": "M17", "M22": "M18",
          "dn1": "dn2", "outn": "outp", "set": "rst", "x2": "x1", "qb": "q",
          "vin": "vref"}

# The output inverter has no mirror image. q and qb lie behind the set
# and rst inverters, so a lighter q carries no memory back to the latch,
# and a dummy on q would only cost charge.
SINGLE = {"M23", "M24"}


def mirrored(name):
    return MIRROR.get(name, next((k for k, v in MIRROR.items() if v == name), name))


def load_sizes(path=SIZES):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def slot_x(slot):
    return PITCH / 2 + SPLIT + slot * PITCH


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------

class Unit:
    def __init__(self, sizes, name="sflash_unit", out=None, parent=None, labels=True):
        self.sizes = sizes
        self.canvas = Canvas(name, parent)
        self.labels = labels
        self.out = out
        self.pins = {}
        self.placed = {}
        self.lines = {}

    def device(self, section):
        # every finger is a device of its own; the tail has one or two
        size = self.sizes[section]
        allowed = (1, 2) if section == "tail" else (1,)
        if size.get("nf", 1) not in allowed:
            raise ValueError(f"the unit layout draws {section} with nf in {allowed}, "
                             f"sizes.toml asks for nf = {size.get('nf')}")
        if section != "input_pair" and size["l"] != 0.15:
            raise ValueError(f"the unit layout draws {section} at l = 0.15 um only")
        params = {"w": size["w"], "l": size["l"], "nf": 1, "topc": 1, "botc": 0}
        return devices.device(size["kind"], out=self.out, **params)

    def half_width(self, section):
        cell, gds = self.device(section)
        x1, _, x2, _ = footprint(gds, cell)
        return (x2 - x1) / 2

    def entries(self, row):
        """Both halves of a row as (device, section, nets, x)."""
        single = self.sizes["tail"].get("nf", 1) == 1
        found = []
        for name, section, nets, slot in row:
            x = self.packed.get(name, slot_x(slot))
            found.append((name, section, nets, -x))
            if name in SINGLE or (name == "M0a" and single):
                continue
            found.append((mirrored(name), section,
                          tuple(mirrored(net) for net in reversed(nets)), x))
        return found

    def row(self, row, edge, gates_up):
        return self.place_row(self.entries(row), edge, gates_up)

    def place_row(self, entries, edge, gates_up):
        """Place (device, section, nets, x) with the lower diffusion edge at y = edge.

        Rows with gates down are mirrored, so that the gate pads lie
        below the diffusion.
        """
        placed = []
        for name, section, nets, x in entries:
            cell, gds = self.device(section)
            low, high = footprint(gds, cell)[1::2]
            if gates_up:
                device = self.canvas.place(cell, gds, x, edge - low)
            else:
                device = self.canvas.place(cell, gds, x, edge + high, mirror_y=True)
            device.nets = nets
            placed.append(device)
            self.placed[name] = device

        # one implant over the row, so that no gap between devices is
        # narrower than nsd.1 or psd.1
        layer = placed[0].implant[0]
        boxes = [d.implant[1] for d in placed]
        self.canvas.box(layer, min(b[0] for b in boxes), min(b[1] for b in boxes),
                        max(b[2] for b in boxes), max(b[3] for b in boxes))
        return placed

    # ------------------------------------------------------------------
    # Wiring helpers
    # ------------------------------------------------------------------

    def strip(self, name, net):
        device = self.placed[name]
        return device.strip_x(device.nets.index(net))

    def strip_via(self, name, net, y, upper=tech.MET2):
        """Via from a source or drain strip at y, up to met2 or met3."""
        device = self.placed[name]
        index = device.nets.index(net)
        x = device.strip_x(index)
        x1, y1, x2, y2 = device.strips[index]
        self.canvas.box(tech.MET1, x1, min(y1, y - 0.16), x2, max(y2, y + 0.16))
        self.canvas.box(tech.MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.canvas.via(x, y, tech.MET1, upper, along="y")
        return x

    def gate_stub(self, name, y):
        """met1 from a gate pad to y."""
        x1, y1, x2, y2 = self.placed[name].gate[0]
        x = (x1 + x2) / 2
        self.canvas.box(tech.MET1, x - 0.145, min(y1, y - 0.16), x + 0.145, max(y2, y + 0.16))
        return x

    def gate_via(self, name, y, upper=tech.MET2):
        x = self.gate_stub(name, y)
        self.canvas.via(x, y, tech.MET1, upper)
        return x

    def column(self, low, high):
        """met1 from the gate pad of a lower device to that of an upper one."""
        a, b = self.placed[low].gate[0], self.placed[high].gate[0]
        x = (a[0] + a[2]) / 2
        self.canvas.box(tech.MET1, x - 0.145, a[1], x + 0.145, b[3])
        return x

    def track(self, x1, x2, y):
        self.canvas.hwire(tech.MET2, x1, x2, y)

    def join(self, x1, x2, y):
        """met2 between two via pads at y; pads closer than m2.2 are merged."""
        if abs(x2 - x1) < 0.6:
            self.canvas.box(tech.MET2, min(x1, x2) - 0.13, y - 0.185,
                            max(x1, x2) + 0.13, y + 0.185)
        else:
            self.track(x1, x2, y)

    def riser(self, x, y1, y2):
        self.canvas.vwire(tech.MET3, x, y1, y2, width=0.33)

    def up(self, x, y):
        """via2 from a met2 track to a met3 riser."""
        self.canvas.via(x, y, tech.MET2, tech.MET3, along="y")

    def supplies(self, rows):
        """Strips on each row's supply to its rail: (row, net, rail y)."""
        for row, supply, rail_y in rows:
            for device in row:
                for k, net in enumerate(device.nets):
                    if net == supply:
                        x1, y1, x2, y2 = device.strips[k]
                        self.canvas.box(tech.MET1, x1, min(y1, rail_y), x2, max(y2, rail_y))

    # ------------------------------------------------------------------
    # Cell
    # ------------------------------------------------------------------

    def pack_input_row(self):
        # the tail next to the axis, the input pair outside it
        tail = self.half_width("tail")
        pair = self.half_width("input_pair")
        self.packed = {"M0a": GAP / 2 + SPLIT + tail}
        self.packed["M1"] = self.packed["M0a"] + tail + GAP + pair
        if self.sizes["tail"].get("nf", 1) == 1:
            self.packed["M0a"] = 0.0

    def draw(self):
        c = self.canvas
        rail = lambda kind, y: c.place(*devices.device(kind, out=self.out, w=2 * EDGE), -EDGE, y)
        widest = lambda row: max(self.sizes[section]["w"] for _, section, _, _ in row)
        self.pack_input_row()
        for row in (ROW_B, ROW_C, ROW_D, ROW_E):
            for name, section, _, _ in row:
                if self.half_width(section) > PITCH / 2 - GAP / 2 + 1e-9:
                    raise ValueError(f"{section} is wider than the row pitch")

        # input row, gate pads down towards the pins
        clk_y = 1.55
        edge_a = clk_y + 0.085 + 0.14 + 0.18 + PAD
        row_a = self.row(ROW_A, edge_a, False)
        top_a = edge_a + widest(ROW_A)
        tail_y = top_a + 0.25
        vss_mid = tail_y + 0.16 + 0.2

        # latch nfet row
        rail("ptap", vss_mid)
        edge_b = vss_mid + tech.TAP_WIDTH + 0.3
        row_b = self.row(ROW_B, edge_b, True)
        top_b = edge_b + widest(ROW_B)
        pad_b = max(d.gate[0][3] for d in row_b)

        # channel between the latch rows: outn, outp and clk tracks
        on_y = pad_b + 0.05
        op_y = on_y + 2 * TRACK
        reset_y = op_y + TRACK
        edge_c = max(reset_y + PAD + 0.05, top_b + tech.NWELL_NDIFF_SPC + 0.68)
        row_c = self.row(ROW_C, edge_c, False)
        top_c = edge_c + widest(ROW_C)
        reset_y = (self.placed["M7"].gate[0][1] + self.placed["M7"].gate[0][3]) / 2

        # vdd rail, then the latch rows
        vdd_y = top_c + 0.3
        rail("ntap", vdd_y)
        edge_d = vdd_y + tech.TAP_WIDTH + 0.3
        row_d = self.row(ROW_D, edge_d, True)
        top_d = edge_d + widest(ROW_D)
        pad_d = max(d.gate[0][3] for d in row_d)
        set_y = pad_d + 0.05
        qb_y = set_y + TRACK
        q_y = qb_y + TRACK
        edge_e = max(q_y + 0.2 + PAD + 0.16, top_d + 0.5 + tech.NWELL_NDIFF_SPC)
        row_e = self.row(ROW_E, edge_e, False)
        top_e = edge_e + widest(ROW_E)
        vss_high = top_e + 0.3
        rail("ptap", vss_high)
        top = vss_high + tech.TAP_WIDTH + 0.6

        # n-well over both pfet rows
        well_low = edge_c - 0.18 - 0.5
        well_high = top_d + 0.5
        c.box(tech.NWELL, -EDGE - tech.NWELL_TAP_ENC, well_low,
              EDGE + tech.NWELL_TAP_ENC, well_high)

        # supplies to the rails
        self.supplies(((row_a, "vss", vss_mid),
                       (row_b, "vss", vss_mid + tech.TAP_WIDTH),
                       (row_c, "vdd", vdd_y),
                       (row_d, "vdd", vdd_y + tech.TAP_WIDTH),
                       (row_e, "vss", vss_high)))

        self.input_row(edge_a, tail_y, clk_y, reset_y)
        self.latch(edge_b, edge_c, on_y, on_y + TRACK, op_y, reset_y)
        self.nor_latch(edge_c, vdd_y, edge_d, edge_e, set_y, qb_y, q_y, top)

        # vss rails joined at both edges
        for x in (-LINK, LINK):
            for y in (vss_mid, vss_high):
                c.via(x, y + tech.TAP_WIDTH / 2, tech.MET1, tech.MET2, along="y")
            c.vwire(tech.MET2, x, vss_mid + tech.TAP_WIDTH / 2, vss_high + tech.TAP_WIDTH / 2)

        self.pins["vss"] = (tech.MET1, 0.0, vss_mid + tech.TAP_WIDTH / 2)
        self.pins["vdd"] = (tech.MET1, 0.0, vdd_y + tech.TAP_WIDTH / 2)
        # a unit inside a block carries no labels of its own, so that its
        # clk and hit never name a net of the block
        if self.labels:
            for net, (layer, x, y) in self.pins.items():
                c.label(layer, x, y, net)
        c.box(tech.PRBND, -EDGE, 0.0, EDGE, top)
        self.height = top
        self.rails = {"vss_mid": vss_mid, "vdd": vdd_y, "vss_high": vss_high}
        return c

    def input_row(self, edge_a, tail_y, clk_y, reset_y):
        c = self.canvas
        side = SIDE
        two = self.sizes["tail"].get("nf", 1) == 2

        # clk bar under the pads, with a riser at each side up to the
        # reset row, so that both halves see the same clk wiring
        tails = ("M0a", "M0b") if two else ("M0a",)
        for name in tails:
            self.gate_stub(name, clk_y)
        c.hwire(tech.MET1, -side, side, clk_y, width=0.17)

        # the bank's trunks pass under the pads on met3, so the risers
        # start above the input row's lower edge
        rise_y = edge_a + 0.2
        for x in (-side, side):
            c.vwire(tech.MET1, x, clk_y, rise_y, width=0.17)
            c.via(x, rise_y, tech.MET1, tech.MET3, grow="y")
            self.riser(x, rise_y, reset_y)
        c.via(0.0, clk_y, tech.MET1, tech.MET2, along="y")
        c.vwire(tech.MET2, 0.0, 0.0, clk_y)
        self.pins["clk"] = (tech.MET2, 0.0, 0.2)
        self.lines["clk"] = 0.0

        # vin and vref straight down from their pads
        for name, net in (("M1", "vin"), ("M2", "vref")):
            pad = self.placed[name].gate[0]
            x, y = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2 - 0.01
            c.via(x, y, tech.MET1, tech.MET2)
            c.vwire(tech.MET2, x, 0.0, y)
            self.pins[net] = (tech.MET2, x, 0.2)
            self.lines[net] = x

        # tail above the row, across the axis
        xs = [self.strip_via(name, "tail", tail_y) for name in ("M1", "M2")]
        for name in ("M0a", "M0b") if two else ("M0a",):
            self.strip_via(name, "tail", tail_y)
        self.track(min(xs), max(xs), tail_y)

        # dn1 and dn2 rise just outside the input pair, from the top of
        # its drain strips to M3 and M4 in row B and on to M9 and M10
        dn_y = self.dn_y = edge_a + self.sizes["input_pair"]["w"] - 0.2
        for name, net, sign in (("M1", "dn1", -1), ("M2", "dn2", 1)):
            x = self.strip_via(name, net, dn_y)
            riser = x + sign * 0.35
            self.join(x, riser, dn_y)
            self.up(riser, dn_y)
            self.lines[net] = riser

    def latch(self, edge_b, edge_c, on_y, cross_n, cross_p, reset_y):
        c = self.canvas
        track_b, track_c = edge_b + 0.2, edge_c + 0.2

        # dn1 and dn2 up to the sources of M3 and M4, then of M9 and M10
        for low, high, net in (("M3", "M9", "dn1"), ("M4", "M10", "dn2")):
            riser = self.lines[net]
            for name, y in ((low, track_b), (high, track_c)):
                x = self.strip_via(name, net, y)
                self.up(riser, y)
                self.join(riser, x, y)
            self.riser(riser, self.dn_y, track_c)

        # outn and outp: M3 to M5 and M4 to M6 on the strips next to the axis
        for low, high, net in (("M3", "M5", "outn"), ("M4", "M6", "outp")):
            x = self.strip_via(low, net, track_b, tech.MET3)
            self.strip_via(high, net, track_c, tech.MET3)
            self.riser(x, track_b, track_c)
            self.lines[net] = x
        for name in ("M7", "M8"):
            net = self.placed[name].nets[1 if name == "M7" else 0]
            x = self.strip_via(name, net, track_c)
            self.track(x, self.lines[net], track_c)

        # gates crossed in the channel. Each node reaches its inverter on
        # the lower track, a mirror image of the other's; only the
        # crossing itself takes a track of its own.
        for low, high in (("M3", "M5"), ("M4", "M6"), ("M11", "M12"), ("M13", "M14")):
            self.column(low, high)
        for gate, cross, y, net in (("M11", "M4", cross_n, "outn"),
                                    ("M13", "M3", cross_p, "outp")):
            riser = self.lines[net]
            outer = self.placed[gate].gate_x()
            inner = self.placed[cross].gate_x()
            for x, track_y in ((outer, on_y), (inner, y)):
                c.via(x, track_y, tech.MET1, tech.MET2)
                self.track(x, riser, track_y)
                self.up(riser, track_y)
            if y - on_y < 1.5 * TRACK:
                # the two via2 pads of one riser, closer than m2.2
                c.box(tech.MET2, riser - 0.14, on_y, riser + 0.14, y)

        # set and rst from the inverters
        for low, high, net in (("M11", "M12", "set"), ("M13", "M14", "rst")):
            x = self.strip_via(low, net, track_b, tech.MET3)
            self.strip_via(high, net, track_c, tech.MET3)
            self.riser(x, track_b, track_c)
            self.lines[net] = x

        # reset devices on the clk risers
        for names, sign in ((("M7", "M9"), -1), (("M8", "M10"), 1)):
            xs = [self.gate_via(name, reset_y) for name in names]
            self.up(sign * SIDE, reset_y)
            self.track(sign * SIDE, xs[0], reset_y)

    def nor_latch(self, edge_c, vdd_y, edge_d, edge_e, set_y, qb_y, q_y, top):
        c = self.canvas
        track_c, track_d, track_e = edge_c + 0.2, edge_d + 0.2, edge_e + 0.2

        # set and rst up past the vdd rail and the latch row, over to
        # their gate columns in the channel
        for net, gate in (("set", "M21"), ("rst", "M17")):
            x = self.lines[net]
            column = self.placed[gate].gate_x()
            self.riser(x, track_c, set_y)
            self.up(x, set_y)
            self.track(x, column, set_y)
            c.via(column, set_y, tech.MET1, tech.MET2)

        for low, high in (("M24", "M23"), ("M21", "M19"), ("M22", "M20"),
                          ("M18", "M16"), ("M17", "M15")):
            self.column(low, high)

        # stacks of the NOR gates
        for pair, net in ((("M21", "M22"), "x2"), (("M18", "M17"), "x1")):
            xs = [self.strip_via(name, net, track_d) for name in pair]
            self.track(min(xs), max(xs), track_d)

        # qb and q: drains joined over the channel, gates crossed in it
        for high, lows, net, gates, y in (("M22", ("M20", "M19"), "qb", ("M24", "M18"), qb_y),
                                          ("M18", ("M16", "M15"), "q", ("M22",), q_y)):
            x = self.strip_via(high, net, track_d, tech.MET3)
            self.strip_via(lows[0], net, track_e, tech.MET3)
            other = self.strip_via(lows[1], net, track_e)
            self.track(x, other, track_e)
            self.riser(x, track_d, track_e)
            xs = [self.placed[name].gate_x() for name in gates]
            for gate in xs:
                c.via(gate, y, tech.MET1, tech.MET2)
            self.track(min(xs + [x]), max(xs + [x]), y)
            self.up(x, y)

        # hit to the top edge
        x = self.strip_via("M24", "hit", track_d, tech.MET3)
        self.strip_via("M23", "hit", track_e, tech.MET3)
        self.riser(x, track_d, top - 0.2)
        self.lines["hit"] = x
        self.pins["hit"] = (tech.MET3, x, top - 0.3)


def strongarm(sizes=None, name="strongarm", out=None, parent=None, labels=True):
    """The comparator unit; returns its Unit, whose canvas holds the cell."""
    unit = Unit(sizes or load_sizes(), name=name, out=out, parent=parent, labels=labels)
    unit.draw()
    return unit
