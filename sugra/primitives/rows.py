# ------------------------------------------------------------------
# rows.py    matched finger rows on one diffusion
# ------------------------------------------------------------------

from sugra import devices, tech
from sugra.layout import Canvas

TRACK = 0.46   # met2 track pitch
DUMMY = "D"


def strip_nets(fingers, drains, source):
    """Net of each strip for fingers grouped in pairs that share a drain.

    fingers is a string such as "DAABBD"; drains maps a device letter to
    its drain net. Dummy fingers and the strips between units are on
    the source.
    """
    nets = [source]
    k = 0
    while k < len(fingers):
        letter = fingers[k]
        if letter == DUMMY:
            nets.append(source)
            k += 1
            continue
        if k + 1 >= len(fingers) or fingers[k + 1] != letter:
            raise ValueError(f"finger {k} of {fingers} is not one of a pair")
        nets += [drains[letter], source]
        k += 2
    return nets


def finger_row(canvas, kind, w, l, fingers, drains, gates, source, x=0.0, y=0.0, out=None):
    """Draw fingers on one diffusion and wire them; return the port map.

    Drains run on met2 tracks over the diffusion, gates on met2 tracks
    above the gate pads, and the source on a met1 bus below. Dummy
    gates are tied to the source around the ends of the row.
    """
    if w < 2 * TRACK - 0.14:
        raise ValueError(f"a finger of w = {w} um has no room for two drain tracks")
    name, gds = devices.device(kind, out=out, w=w, l=l, nf=len(fingers), topc=1, botc=0)
    device = canvas.place(name, gds, x, y)
    strips = strip_nets(fingers, drains, source)
    if len(device.strips) != len(strips) or len(device.gate) != len(fingers):
        raise ValueError(f"{name}: {len(device.gate)} gate pads on top for "
                         f"{len(fingers)} fingers; the generator alternates pads "
                         f"at this length")

    x0, y0, x1, y1 = device.diff
    pad_top = max(pad[3] for pad in device.gate)
    bus_y = y0 - 0.3 - 0.115
    left, right = device.bbox[0] - 0.2, device.bbox[2] + 0.2
    ports = {}

    # source bus and strips
    canvas.hwire(tech.MET1, left, right, bus_y, width=0.23)
    for (sx0, sy0, sx1, sy1), net in zip(device.strips, strips):
        if net == source:
            canvas.box(tech.MET1, sx0, bus_y, sx1, sy1)
    ports[source] = (tech.MET1, (left + right) / 2, bus_y)

    # drains on met2 over the diffusion
    for k, net in enumerate(sorted(set(drains.values()))):
        track = y0 + 0.2 + k * TRACK
        xs = []
        for (sx0, sy0, sx1, sy1), strip in zip(device.strips, strips):
            if strip == net:
                cx = (sx0 + sx1) / 2
                canvas.box(tech.MET1, cx - 0.13, track - 0.16, cx + 0.13, track + 0.16)
                canvas.via(cx, track, tech.MET1, tech.MET2, along="y")
                xs.append(cx)
        canvas.hwire(tech.MET2, min(xs), max(xs), track)
        ports[net] = (tech.MET2, min(xs), track)

    # gates on met2 above the pads
    gate_nets = sorted(set(gates.values()))
    for k, net in enumerate(gate_nets):
        track = pad_top + 0.3 + k * TRACK
        xs = []
        for pad, letter in zip(device.gate, fingers):
            if letter == DUMMY or gates[letter] != net:
                continue
            cx = (pad[0] + pad[2]) / 2
            canvas.box(tech.MET1, cx - 0.145, pad[1], cx + 0.145, track + 0.16)
            canvas.via(cx, track, tech.MET1, tech.MET2)
            xs.append(cx)
        canvas.hwire(tech.MET2, min(xs), max(xs), track)
        ports[net] = (tech.MET2, min(xs), track)

    # dummy gates to the source around the row ends
    for pad, letter, edge in ((device.gate[0], fingers[0], left),
                              (device.gate[-1], fingers[-1], right)):
        if letter != DUMMY:
            continue
        cy = (pad[1] + pad[3]) / 2
        canvas.hwire(tech.MET1, (pad[0] + pad[2]) / 2, edge, cy, width=0.23)
        canvas.vwire(tech.MET1, edge, bus_y, cy, width=0.23)

    ports["_row"] = {"device": device, "strips": strips, "bus_y": bus_y,
                     "gate_tracks": {net: pad_top + 0.3 + k * TRACK
                                     for k, net in enumerate(gate_nets)},
                     "drain_tracks": {net: y0 + 0.2 + k * TRACK
                                      for k, net in enumerate(sorted(set(drains.values())))}}
    return ports
