# ------------------------------------------------------------------
# strongarm.py    StrongARM with NOR latch and output buffers
# ------------------------------------------------------------------

import tomllib

from sugra import ROOT, devices, tech
from sugra.layout import Canvas, footprint

SIZES = ROOT / "designs" / "sflash" / "sizes.toml"

TRACK    = 0.46    # met2 track pitch
EDGE     = 5.4     # half width of the unit
LINK     = 5.1     # x of the met2 links between the vss rails

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

# rows, from the left, as (device, section, strip nets left to right)
ROW_INPUT = [
    ("M3",  "latch_n",    ("outn", "dn1")),
    ("M1",  "input_pair", ("dn1", "tail")),
    ("M0a", "tail",       ("vss", "tail")),
    ("M0b", "tail",       ("tail", "vss")),
    ("M2",  "input_pair", ("tail", "dn2")),
    ("M4",  "latch_n",    ("dn2", "outp")),
]
ROW_INPUT_X = [-3.0, -1.8, -0.6, 0.6, 1.8, 3.0]

ROW_RESET = [
    ("M7",  "reset_p", ("outn", "vdd")),
    ("M5",  "latch_p", ("outn", "vdd")),
    ("M9",  "reset_p", ("dn1", "vdd")),
    ("M10", "reset_p", ("vdd", "dn2")),
    ("M6",  "latch_p", ("vdd", "outp")),
    ("M8",  "reset_p", ("vdd", "outp")),
]
ROW_RESET_X = [-4.2, -3.0, -1.5, 1.5, 3.0, 4.2]

COLUMNS_X = [-4.2, -3.0, -1.8, -0.6, 0.6, 1.8, 3.0, 4.2]
COLUMN_GATE = ["qb", "q", "set", "outn", "outp", "rst", "qb", "q"]
ROW_LATCH_P = [
    ("M24", "out_p",    ("hit", "vdd")),
    ("M22", "sr_p",     ("qb", "x2")),
    ("M21", "sr_p",     ("x2", "vdd")),
    ("M12", "buffer_p", ("vdd", "set")),
    ("M14", "buffer_p", ("rst", "vdd")),
    ("M17", "sr_p",     ("vdd", "x1")),
    ("M18", "sr_p",     ("x1", "q")),
    ("M26", "out_p",    ("vdd", "hitb")),
]
ROW_LATCH_N = [
    ("M23", "out_n",    ("hit", "vss")),
    ("M20", "sr_n",     ("qb", "vss")),
    ("M19", "sr_n",     ("qb", "vss")),
    ("M11", "buffer_n", ("vss", "set")),
    ("M13", "buffer_n", ("rst", "vss")),
    ("M15", "sr_n",     ("vss", "q")),
    ("M16", "sr_n",     ("vss", "q")),
    ("M25", "out_n",    ("vss", "hitb")),
]

# x of the met3 lines
LINE = {
    "outn": -3.9, "dn1": -2.78, "vin": -1.8, "clk": 0.0,
    "vref": 1.8, "dn2": 2.78, "outp": 3.9,
    "outn_up": -1.15, "outp_up": 1.15,
    "hit": -4.42, "qb": -3.22, "set": -0.38,
    "rst": 0.38, "q": 3.22, "hitb": 4.42,
}

# y of the port band: bank trunks pass under the unit on met3
BAND_TOP = 2.35
PIN_VIA  = 2.4


def load_sizes(path=SIZES):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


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

    def device(self, section):
        # every finger is a device of its own, and the tail has two
        size = self.sizes[section]
        fingers = 2 if section == "tail" else 1
        if size.get("nf", 1) != fingers:
            raise ValueError(f"the unit layout draws {section} with nf = {fingers}, "
                             f"sizes.toml asks for nf = {size.get('nf')}")
        params = {"w": size["w"], "l": size["l"], "nf": 1, "topc": 1, "botc": 0}
        return devices.device(size["kind"], out=self.out, **params)

    def row(self, entries, xs, edge, gates_up):
        """Place a row with its diffusion edge at y = edge.

        Rows with gates up keep their bottom diffusion edges on the
        edge; rows with gates down keep their top edges there, and
        are mirrored so that the gate pads face the channel.
        """
        placed = []
        for (name, section, nets), x in zip(entries, xs):
            cell, gds = self.device(section)
            low, high = footprint(gds, cell)[1::2]
            if gates_up:
                y = edge - low
                device = self.canvas.place(cell, gds, x, y)
            else:
                y = edge + high
                device = self.canvas.place(cell, gds, x, y, mirror_y=True)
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

    def strip_via(self, device, index, y):
        """via1 on a source or drain strip at track y."""
        x = device.strip_x(index)
        self.canvas.box(tech.MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.canvas.via(x, y, tech.MET1, tech.MET2, along="y")
        return x

    def gate_stub(self, device, y):
        """met1 from a gate pad to y."""
        x1, y1, x2, y2 = device.gate[0]
        x = (x1 + x2) / 2
        low = min(y1, y - 0.16)
        high = max(y2, y + 0.16)
        self.canvas.box(tech.MET1, x - 0.145, low, x + 0.145, high)
        return x

    def track(self, x1, x2, y):
        self.canvas.hwire(tech.MET2, x1, x2, y)

    def line(self, net, y1, y2):
        self.canvas.vwire(tech.MET3, LINE[net], y1, y2, width=0.33)

    def up(self, net, y):
        """via2 from a met2 track to the met3 line of net."""
        self.canvas.via(LINE[net], y, tech.MET2, tech.MET3, along="y")

    def supplies(self, rows):
        """Strips on each row's supply to its rail: (row, net, rail y)."""
        for row, supply, rail_y in rows:
            for device in row:
                for k, net in enumerate(device.nets):
                    if net == supply:
                        self.supply(device, k, rail_y)

    def supply(self, device, index, rail_y):
        x1, y1, x2, y2 = device.strips[index]
        self.canvas.box(tech.MET1, x1, min(y1, rail_y), x2, max(y2, rail_y))

    def draw(self):
        c = self.canvas
        rail = lambda kind, y: c.place(*devices.device(kind, out=self.out, w=2 * EDGE), -EDGE, y)

        # rails and rows
        vss_low = BAND_TOP
        rail("ptap", vss_low)
        input_edge = vss_low + tech.TAP_WIDTH + 0.3
        row_input = self.row(ROW_INPUT, ROW_INPUT_X, input_edge, True)
        input_track = input_edge + 0.2

        # vin and vref drop from their pads; outp and outn run between
        # two clk tracks of equal length so that clk couples to both alike
        pad = row_input[1].gate[0]
        pin_y = (pad[1] + pad[3]) / 2
        t1 = pin_y + 0.36
        t2a, t2b, t3 = t1 + TRACK, t1 + 2 * TRACK, t1 + 3 * TRACK
        reset_edge = t3 + 0.15 + 0.16
        row_reset = self.row(ROW_RESET, ROW_RESET_X, reset_edge, False)
        reset_track = reset_edge + 0.2
        reset_top = max(d.diff[3] for d in row_reset)

        vdd_y = reset_top + 0.3
        rail("ntap", vdd_y)
        latch_edge = vdd_y + tech.TAP_WIDTH + 0.3
        row_latch_p = self.row(ROW_LATCH_P, COLUMNS_X, latch_edge, True)
        latch_p_track = latch_edge + 0.2

        pad_top = max(d.gate[0][3] for d in row_latch_p)
        u = [pad_top + 0.2 + k * TRACK for k in range(4)]
        latch_n_edge = u[3] + 0.2 + 0.23 + 0.16
        row_latch_n = self.row(ROW_LATCH_N, COLUMNS_X, latch_n_edge, False)
        latch_n_track = latch_n_edge + 0.2
        latch_n_top = max(d.diff[3] for d in row_latch_n)
        vss_high = latch_n_top + 0.3
        rail("ptap", vss_high)
        top = vss_high + tech.TAP_WIDTH + 0.6

        # n-well over both pfet rows
        well_low = reset_edge - 0.18 - 0.5
        well_high = max(d.diff[3] for d in row_latch_p) + 0.5
        c.box(tech.NWELL, -EDGE - tech.NWELL_TAP_ENC, well_low,
              EDGE + tech.NWELL_TAP_ENC, well_high)

        # supplies to the rails
        self.supplies(((row_input, "vss", vss_low + tech.TAP_WIDTH),
                       (row_reset, "vdd", vdd_y),
                       (row_latch_p, "vdd", vdd_y + tech.TAP_WIDTH),
                       (row_latch_n, "vss", vss_high)))

        # input row tracks
        nets = self.strip_tracks(row_input, input_track)
        self.segment(nets["outn"] + [LINE["outn"]], input_track)
        self.up("outn", input_track)
        self.segment(nets["dn1"], input_track)
        self.up("dn1", input_track)
        self.segment(nets["tail"], input_track)
        self.segment(nets["dn2"], input_track)
        self.up("dn2", input_track)
        self.segment(nets["outp"] + [LINE["outp"]], input_track)
        self.up("outp", input_track)

        # reset row tracks
        nets = self.strip_tracks(row_reset, reset_track)
        self.segment(nets["outn"] + [LINE["outn"]], reset_track)
        self.up("outn", reset_track)
        self.segment(nets["dn1"] + [LINE["dn1"]], reset_track)
        self.up("dn1", reset_track)
        self.segment(nets["dn2"] + [LINE["dn2"]], reset_track)
        self.up("dn2", reset_track)
        self.segment(nets["outp"] + [LINE["outp"]], reset_track)
        self.up("outp", reset_track)
        for net in ("outn", "dn1", "dn2", "outp"):
            self.line(net, input_track, reset_track)

        # gate channel of the StrongARM
        m3, m1, m0a, m0b, m2, m4 = row_input
        m7, m5, m9, m10, m6, m8 = row_reset
        for low, high, net, y in ((m3, m5, "outp", t2a), (m4, m6, "outn", t2b)):
            x = self.gate_stub(low, y)
            self.gate_stub(high, y)
            c.box(tech.MET1, x - 0.145, low.gate[0][3], x + 0.145, high.gate[0][1])
            c.via(x, y, tech.MET1, tech.MET2)
        self.track(m3.gate_x(), LINE["outp"], t2a)
        self.up("outp", t2a)
        self.track(m4.gate_x(), LINE["outn"], t2b)
        self.up("outn", t2b)
        self.line("outn", input_track, t2b)
        self.line("outp", input_track, t2a)

        for device in (m0a, m0b):
            c.via(self.gate_stub(device, t1), t1, tech.MET1, tech.MET2)
        self.track(m7.gate_x(), m8.gate_x(), t1)
        self.up("clk", t1)
        for device in (m7, m9, m10, m8):
            c.via(self.gate_stub(device, t3), t3, tech.MET1, tech.MET2)
        self.track(m7.gate_x(), m8.gate_x(), t3)
        self.up("clk", t3)
        for device, net in ((m1, "vin"), (m2, "vref")):
            c.via(device.gate_x(), pin_y, tech.MET1, tech.MET3, grow="y")

        # port band: met3 lines down to met2 pins
        for net, high in (("vin", pin_y), ("vref", pin_y), ("clk", t3)):
            self.line(net, PIN_VIA, high)
            c.via(LINE[net], PIN_VIA, tech.MET2, tech.MET3, along="y")
            c.vwire(tech.MET2, LINE[net], 0.0, PIN_VIA)
            self.pins[net] = (tech.MET2, LINE[net], 0.2)

        # rise of outn and outp to the latch
        self.up("outn_up", t2b)
        self.up("outp_up", t2a)

        # latch rows
        nets_p = self.strip_tracks(row_latch_p, latch_p_track)
        nets_n = self.strip_tracks(row_latch_n, latch_n_track)
        self.segment(nets_p["x2"], latch_p_track)
        self.segment(nets_p["x1"], latch_p_track)
        self.segment(nets_n["qb"], latch_n_track)
        self.segment(nets_n["q"], latch_n_track)
        for net in ("hit", "qb", "set", "rst", "q", "hitb"):
            for nets, y in ((nets_p, latch_p_track), (nets_n, latch_n_track)):
                xs = nets[net]
                if LINE[net] not in xs:
                    self.segment(xs + [LINE[net]], y)
                self.up(net, y)
            self.line(net, latch_p_track, latch_n_track)

        # gate columns
        for p, n, net in zip(row_latch_p, row_latch_n, COLUMN_GATE):
            x = p.gate_x()
            c.box(tech.MET1, x - 0.145, p.gate[0][1], x + 0.145, n.gate[0][3])
        y_of = {"outn": u[0], "outp": u[0], "set": u[1], "rst": u[1], "qb": u[2], "q": u[3]}
        for x, net in zip(COLUMNS_X, COLUMN_GATE):
            c.via(x, y_of[net], tech.MET1, tech.MET2)
        self.track(LINE["outn_up"], COLUMNS_X[3], u[0])
        self.track(COLUMNS_X[4], LINE["outp_up"], u[0])
        self.line("outn_up", t2b, u[0])
        self.line("outp_up", t2a, u[0])
        self.up("outn_up", u[0])
        self.up("outp_up", u[0])
        self.track(COLUMNS_X[2], LINE["set"], u[1])
        self.up("set", u[1])
        self.track(LINE["rst"], COLUMNS_X[5], u[1])
        self.up("rst", u[1])
        self.track(COLUMNS_X[0], COLUMNS_X[6], u[2])
        self.up("qb", u[2])
        self.track(COLUMNS_X[1], COLUMNS_X[7], u[3])
        self.up("q", u[3])

        # hit to the top edge
        self.line("hit", latch_n_track, top - 0.2)
        self.pins["hit"] = (tech.MET3, LINE["hit"], top - 0.3)

        # vss rails joined at both edges
        for x in (-LINK, LINK):
            for y in (vss_low, vss_high):
                c.via(x, y + tech.TAP_WIDTH / 2, tech.MET1, tech.MET2, along="y")
            c.vwire(tech.MET2, x, vss_low + tech.TAP_WIDTH / 2, vss_high + tech.TAP_WIDTH / 2)

        self.pins["vss"] = (tech.MET1, 0.0, vss_low + tech.TAP_WIDTH / 2)
        self.pins["vdd"] = (tech.MET1, 0.0, vdd_y + tech.TAP_WIDTH / 2)
        # a unit inside a block carries no labels of its own, so that its
        # clk and hit never name a net of the block
        if self.labels:
            for net, (layer, x, y) in self.pins.items():
                c.label(layer, x, y, net)
        c.box(tech.PRBND, -EDGE, 0.0, EDGE, top)
        self.height = top
        self.rails = {"vss_low": vss_low, "vdd": vdd_y, "vss_high": vss_high}
        return c

    def strip_tracks(self, row, y):
        """via1 on every signal strip of a row; x of each by net."""
        nets = {}
        for device in row:
            for k, net in enumerate(device.nets):
                if net in ("vdd", "vss"):
                    continue
                nets.setdefault(net, []).append(self.strip_via(device, k, y))
        return nets

    def segment(self, xs, y):
        if len(xs) > 1:
            self.track(min(xs), max(xs), y)


def strongarm(sizes=None, name="strongarm", out=None, parent=None, labels=True):
    """The comparator unit; returns its Unit, whose canvas holds the cell."""
    unit = Unit(sizes or load_sizes(), name=name, out=out, parent=parent, labels=labels)
    unit.draw()
    return unit
