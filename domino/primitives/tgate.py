"""Transmission gate: an nfet and a pfet in parallel, with their own taps and n-well."""

from dataclasses import dataclass, field

import laygo2.object as lo

from domino.tech import TechError, rule_nm
from domino.draw import group
from domino.tech import contacts
from domino.primitives import mos

MERGED = ("nsdm", "psdm", "nwell")


@dataclass
class Plan:
    """The pfet sits above the nfet; source and drain straps face each other in the middle."""
    nfet: mos.Plan
    pfet: mos.Plan
    width: int
    height: int
    abutment: tuple = (0, 0)                      # x of the lines a row neighbour may reach
    places: dict = field(default_factory=dict)   # "nfet" and "pfet" -> outline origin, relative
    pins: dict = field(default_factory=dict)     # relative met1 boxes
    rects: list = field(default_factory=list)    # (layer, box) joining and tap shapes, relative


def plan(wn_um, wp_um, l_um, fingers=1, dummies=1):
    """Check both devices and place them, the taps and the joins; nothing is drawn."""
    nfet = mos.plan("nfet", wn_um, l_um, fingers, dummies)
    pfet = mos.plan("pfet", wp_um, l_um, fingers, dummies)
    mcon = contacts.contact("mcon")

    # Diffusions line up, so both devices share their column positions.
    shift = pfet.diffusion[0][0] - nfet.diffusion[0][0]
    gap = rule_nm("ct.2") - 2 * mcon.above_all
    places = {"nfet": (shift, 0), "pfet": (0, nfet.height + gap)}
    if shift < 0:
        places = {"nfet": (0, 0), "pfet": (-shift, nfet.height + gap)}
    pins = {}
    rects = []

    def moved(box, name):
        x, y = places[name]
        return [[box[0][0] + x, box[0][1] + y], [box[1][0] + x, box[1][1] + y]]

    def mirrored(box, layout):
        return [[box[0][0], layout.height - box[1][1]], [box[1][0], layout.height - box[0][1]]]

    n_pins = {name: moved(mirrored(box, nfet), "nfet") for name, box in nfet.pins.items()}
    p_pins = {name: moved(box, "pfet") for name, box in pfet.pins.items()}

    # DRAIN: the two d straps and the met1 between them
    low, high = n_pins["d"], p_pins["d"]
    pins["b"] = [[max(low[0][0], high[0][0]), low[0][1]], [min(low[1][0], high[1][0]), high[1][1]]]
    rects.append(("met1", pins["b"]))

    # SOURCE: a bar left of the drain joins the two s straps
    bar_right = min(low[0][0], high[0][0]) - rule_nm("m1.2")
    bar_left = bar_right - (mcon.size + 2 * mcon.above_all)
    bottom, top = n_pins["s"], p_pins["s"]
    pins["a"] = [[bar_left, bottom[0][1]], [bar_right, top[1][1]]]
    rects.append(("met1", pins["a"]))
    for strap in (bottom, top):
        if strap[0][0] > bar_left:
            rects.append(("met1", [[bar_left, strap[0][1]], [strap[1][0], strap[1][1]]]))
    pins["en"] = n_pins["g"]
    pins["en_b"] = p_pins["g"]

    # TAPS
    extents = []
    for name, layout, side, net in (("nfet", nfet, "bottom", "vss"), ("pfet", pfet, "top", "vdd")):
        shapes, tap, outline = mos.body_tap(layout, places[name], side)
        rects += [(shape.layer[0], [list(map(int, corner)) for corner in shape.xy]) for shape in shapes]
        pins[net] = tap
        extents.append(outline)
    for name, layout in (("nfet", nfet), ("pfet", pfet)):
        extents.append(moved([[0, 0], [layout.width, layout.height]], name))
    extents += [box for _layer, box in rects]
    left = min(box[0][0] for box in extents)
    bottom_y = min(box[0][1] for box in extents)
    right = max(box[1][0] for box in extents)
    top_y = max(box[1][1] for box in extents)

    # Implants and wells reach both sides, so gates in a row merge them.
    placed = [(layer, moved(mirrored(box, nfet), "nfet")) for layer, box in nfet.shapes]
    placed += [(layer, moved(box, "pfet")) for layer, box in pfet.shapes]
    rects += [(layer, [[left, box[0][1]], [right, box[1][1]]]) for layer, box in placed + rects
              if layer in MERGED]
    abutment = (min(nfet.abutment[0] + places["nfet"][0], pfet.abutment[0] + places["pfet"][0]),
                max(nfet.abutment[1] + places["nfet"][0], pfet.abutment[1] + places["pfet"][0]))

    # Everything relative to the outline's lower left corner
    def rebase(box):
        return [[box[0][0] - left, box[0][1] - bottom_y], [box[1][0] - left, box[1][1] - bottom_y]]

    return Plan(nfet=nfet, pfet=pfet, width=right - left, height=top_y - bottom_y,
                abutment=(abutment[0] - left, abutment[1] - left),
                places={name: (x - left, y - bottom_y) for name, (x, y) in places.items()},
                pins={name: rebase(box) for name, box in pins.items()},
                rects=[(layer, rebase(box)) for layer, box in rects])


def row_offset(first, second=None):
    """Origin to origin, in nm, of two planned gates side by side, second on the right.

    Both must have the same nfet and pfet W and L, so that their wells and implants line up.
    """
    second = second or first
    for part in ("nfet", "pfet"):
        one, other = getattr(first, part), getattr(second, part)
        if (one.w, one.l) != (other.w, other.l):
            raise TechError(f"gates in a row need one {part} W and L, not {one.w}/{one.l} beside "
                            f"{other.w}/{other.l} nm")
    return first.abutment[1] - second.abutment[0]


def draw(design, layout, origin=(0, 0), prefix=""):
    """Draw a planned gate with its outline's lower left corner at origin; returns met1 pin boxes.

    Pins: a and b (the two signal terminals), en (nfet gate), en_b (pfet gate), vdd (n-tap), vss (p-tap).
    """
    origin = mos._origin(origin)

    def moved(box):
        return [[box[0][0] + origin[0], box[0][1] + origin[1]], [box[1][0] + origin[0], box[1][1] + origin[1]]]

    for name, side in (("nfet", "bottom"), ("pfet", "top")):
        x, y = layout.places[name]
        mos.draw(design, getattr(layout, name), (origin[0] + x, origin[1] + y), side, prefix=f"{prefix}tgate_")
    rects = [lo.Rect(xy=moved(box), layer=[layer, "drawing"]) for layer, box in layout.rects]
    group(design, f"{prefix}tgate_joins", "tgate_joins", rects)
    return {name: moved(box) for name, box in layout.pins.items()}


def write_gate(path, wn_um, wp_um, l_um, fingers=1, dummies=1, cellname="tgate"):
    """A standalone gate with pins A, B, EN, EN_B, VDD and VSS; nothing is written if a check fails."""
    from domino import gds
    from domino.primitives.cap_array import add_pins

    layout = plan(wn_um, wp_um, l_um, fingers, dummies)
    design = lo.Design(name=cellname, libname="domino")
    pins = {name.upper(): box for name, box in draw(design, layout).items()}
    add_pins(design, pins, {net: "met1" for net in pins})
    return gds.write(design, path, cellname)
