# ------------------------------------------------------------------
# pairs.py    interdigitated and common-centroid pairs, mirror
# ------------------------------------------------------------------

from sugra import tech
from sugra.layout import Canvas
from sugra.primitives.rows import DUMMY, finger_row


def fingers_of(pattern):
    """Two fingers per letter and one dummy at each end: ABAB -> DAABBAABBD."""
    return DUMMY + "".join(letter * 2 for letter in pattern) + DUMMY


def pair(pattern, kind="nfet_01v8", w=1.0, l=0.5, name=None, canvas=None, out=None,
         nets=("da", "db", "ga", "gb", "s")):
    da, db, ga, gb, source = nets
    canvas = canvas or Canvas(name or f"pair_{pattern.lower()}")
    ports = finger_row(canvas, kind, w, l, fingers_of(pattern),
                       {"A": da, "B": db}, {"A": ga, "B": gb}, source, out=out)
    return canvas, ports


def pair_interdigitated(pattern="ABAB", **options):
    if set(pattern) != {"A", "B"} or "AA" in pattern or "BB" in pattern:
        raise ValueError(f"{pattern} is not interdigitated")
    return pair(pattern, **options)


def centroid(pattern, letter):
    places = [k for k, unit in enumerate(pattern) if unit == letter]
    return sum(places) / len(places)


def pair_common_centroid(pattern="ABBA", **options):
    if set(pattern) != {"A", "B"} or centroid(pattern, "A") != centroid(pattern, "B"):
        raise ValueError(f"{pattern} has no common centroid")
    return pair(pattern, **options)


def mirror(ratio=4, kind="nfet_01v8", w=1.0, l=1.0, name="mirror", canvas=None, out=None,
           nets=("ref", "out", "vss")):
    """1:ratio mirror, the reference unit in the middle of the outputs."""
    ref, output, source = nets
    if ratio < 2 or ratio % 2:
        raise ValueError("the mirror is drawn for an even ratio")
    half = "O" * (ratio // 2)
    canvas = canvas or Canvas(name)
    ports = finger_row(canvas, kind, w, l, fingers_of(half + "R" + half),
                       {"R": ref, "O": output}, {"R": ref, "O": ref}, source, out=out)

    # reference drain up to the gate track through met3
    row = ports["_row"]
    device = row["device"]
    centre = (device.diff[0] + device.diff[2]) / 2
    low, high = row["drain_tracks"][ref], row["gate_tracks"][ref]
    canvas.via(centre, low, tech.MET2, tech.MET3, along="y")
    canvas.via(centre, high, tech.MET2, tech.MET3, along="y")
    canvas.vwire(tech.MET3, centre, low, high, width=0.33)
    return canvas, ports
