"""Guard rings and tap strips: p+ tap in psdm, or n+ tap in nsdm inside an n-well."""

import numpy as np
import laygo2.object as lo

from domino.tech import GRID_NM, TechError, nm, rule_nm
from domino.draw import group
from domino.tech import contacts

KINDS = {"p": ("psdm", "psd.5a", None), "n": ("nsdm", "nsd.5a", "nwell")}  # implant, its enclosure, well
HOLE_RULES = {"psdm": "psdm.1", "nsdm": "nsdm.1"}
SIDES = ("bottom", "right", "top", "left")


def _kind(kind):
    if kind not in KINDS:
        raise TechError(f"unknown tap kind {kind!r}; expected 'p' or 'n'")
    return KINDS[kind]


def _rect(shapes, layer, x0, y0, x1, y1):
    shapes.append(lo.Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"]))


def _ceil(value):
    return -(-int(value) // GRID_NM) * GRID_NM


# TAP GEOMETRY

def tap_width():
    """Width of a tap strip: one licon with the diffusion enclosure either side."""
    return contacts.contact("licon_tap").size + 2 * rule_nm("licon.5a")


def band_inset():
    """From a tap strip's edge to its licon, li and mcon band."""
    return (tap_width() - contacts.contact("licon_tap").size) // 2


def outer_margin(kind):
    """How far a ring's implant, and for an n ring its n-well, reach out past the tap."""
    implant, enclosure, well = _kind(kind)
    margin = rule_nm(enclosure)
    if well:
        margin = max(margin, rule_nm("difftap.10"), well_width() - tap_width() - rule_nm("difftap.10"))
    return margin


def well_width():
    """Width of an n ring's n-well band, which grows outwards to nwell.1."""
    return max(rule_nm("nwell.1"), tap_width() + 2 * rule_nm("difftap.10"))


def _cuts_along(name, start, end, across, along):
    """Cut boxes in a line from start to end at offset across."""
    size = contacts.contact(name).size
    boxes = []
    for position in contacts.positions(name, start, end):
        if along == "x":
            boxes.append((position, across, position + size, across + size))
        else:
            boxes.append((across, position, across + size, position + size))
    return boxes


def tap_strip(kind, box):
    """Shapes of one horizontal tap strip over box, and the box of its met1 band."""
    implant, enclosure, well = _kind(kind)
    (x0, y0), (x1, y1) = box
    width = y1 - y0
    if width != tap_width():
        raise TechError(f"tap strip {width} nm wide; the template is {tap_width()} nm")
    licon = contacts.contact("licon_tap")
    mcon = contacts.contact("mcon")
    band = y0 + band_inset()

    cuts = _cuts_along("licon_tap", x0 + licon.below_end, x1 - licon.below_end, band, "x")
    li_x0, li_x1 = cuts[0][0] - licon.above_end, cuts[-1][2] + licon.above_end
    margin = mcon.above_end - mcon.above_all
    vias = _cuts_along("mcon", li_x0 + margin, li_x1 - margin, band, "x")
    m1 = (vias[0][0] - mcon.above_end, band - mcon.above_all,
          vias[-1][2] + mcon.above_end, band + mcon.size + mcon.above_all)

    pieces = [("tap", (x0, y0, x1, y1)), ("li1", (li_x0, band, li_x1, band + licon.size)), ("met1", m1)]
    pieces += [("licon1", cut) for cut in cuts] + [("mcon", cut) for cut in vias]
    margin = rule_nm(enclosure)
    pieces.append((implant, (x0 - margin, y0 - margin, x1 + margin, y1 + margin)))
    if well:
        margin = rule_nm("difftap.10")
        pieces.append((well, (x0 - margin, y0 - margin, x1 + margin, y1 + margin)))

    shapes = []
    for layer, box in pieces:
        _rect(shapes, layer, *box)
    return shapes, [[m1[0], m1[1]], [m1[2], m1[3]]]


# RING

def least_clearance(kind):
    """The smallest clearance at which nothing of the ring enters the inner box, and its rule."""
    implant, enclosure, well = _kind(kind)
    if well and rule_nm("difftap.10") > rule_nm(enclosure):
        return rule_nm("difftap.10"), "difftap.10"
    return rule_nm(enclosure), enclosure


def default_clearance(kind):
    """Clearance from the inner box to the tap that holds whatever the box contains up to its edge.

    A p ring keeps diff, n-well and poly contacts clear; an n ring also keeps its n-well clear of
    n+ diff. An n-well inside an n ring must reach the ring's well or stay nwell.2a from it.
    """
    _kind(kind)
    clearance = max(rule_nm("difftap.3"), rule_nm("difftap.11"), rule_nm("licon.14"),
                    rule_nm("licon.9") + rule_nm("psd.5a"), rule_nm("poly.5"))
    if kind == "n":
        clearance = max(clearance, rule_nm("difftap.10") + rule_nm("difftap.9"))
    return _ceil(clearance)


def ring_width(kind="p", clearance=None):
    """From the inner box to the ring's outline on each side, in nm."""
    clearance = default_clearance(kind) if clearance is None else clearance
    return clearance + tap_width() + outer_margin(kind)


def _box(inner):
    try:
        (x0, y0), (x1, y1) = inner
    except (TypeError, ValueError):
        raise TechError(f"inner box {inner!r} is not [[x0, y0], [x1, y1]]") from None
    values = [x0, y0, x1, y1]
    if not all(isinstance(value, (int, np.integer)) and not isinstance(value, bool) for value in values):
        raise TechError(f"inner box {inner!r} must be whole nm")
    values = [int(value) for value in values]
    if any(value % GRID_NM for value in values):
        raise TechError(f"inner box {inner} is off the {GRID_NM} nm manufacturing grid")
    return values


def check(inner, kind="p", clearance=None, fill_well=False):
    """The ring's tap box as (x0, y0, x1, y1); raises TechError naming the rule first."""
    implant, _enclosure, well = _kind(kind)
    x0, y0, x1, y1 = _box(inner)
    if x1 <= x0 or y1 <= y0:
        raise TechError(f"inner box {inner} is inverted or empty")
    if clearance is None:
        clearance = default_clearance(kind)
    elif isinstance(clearance, bool) or not isinstance(clearance, (int, np.integer)):
        raise TechError(f"clearance {clearance!r} must be whole nm")
    if clearance % GRID_NM:
        raise TechError(f"clearance {clearance} nm is off the {GRID_NM} nm manufacturing grid")
    least, rule_name = least_clearance(kind)
    if clearance < least:
        raise TechError(f"clearance {clearance} nm is below {rule_name} ({least} nm): "
                        f"the ring's {well or implant} would enter the inner box")
    # The implant fills in to the inner box, so the box is the implant's hole.
    space = HOLE_RULES[implant]
    for size in (x1 - x0, y1 - y0):
        if size < rule_nm(space):
            raise TechError(f"inner box {x1 - x0} x {y1 - y0} nm is below {space} "
                            f"({rule_nm(space)} nm) across the ring's {implant} hole")
        hole = size + 2 * (clearance - rule_nm("difftap.10"))
        if well and not fill_well and hole < rule_nm("nwell.2a"):
            raise TechError(f"inner box {x1 - x0} x {y1 - y0} nm leaves a {hole} nm n-well hole, "
                            f"below nwell.2a ({rule_nm('nwell.2a')} nm)")
    reach = clearance + tap_width()
    return x0 - reach, y0 - reach, x1 + reach, y1 + reach


def plan_ring(inner, kind="p", clearance=None, fill_well=False):
    """Shapes of a ring around inner, and its met1 boxes: outer, inner and one per side."""
    implant, enclosure, well = _kind(kind)
    x0, y0, x1, y1 = check(inner, kind, clearance, fill_well)
    ix0, iy0, ix1, iy1 = _box(inner)
    width = tap_width()
    inset = band_inset()
    licon = contacts.contact("licon_tap")
    mcon = contacts.contact("mcon")
    cut = licon.size
    shapes = []

    # TAP, IMPLANT AND WELL
    sides = {"bottom": (x0, y0, x1, y0 + width), "top": (x0, y1 - width, x1, y1),
             "left": (x0, y0, x0 + width, y1), "right": (x1 - width, y0, x1, y1)}
    margin = rule_nm(enclosure)
    outer = {"bottom": (x0 - margin, y0 - margin, x1 + margin, iy0),
             "top": (x0 - margin, iy1, x1 + margin, y1 + margin),
             "left": (x0 - margin, y0 - margin, ix0, y1 + margin),
             "right": (ix1, y0 - margin, x1 + margin, y1 + margin)}
    for name in SIDES:
        _rect(shapes, "tap", *sides[name])
        _rect(shapes, implant, *outer[name])
    if well:
        margin = rule_nm("difftap.10")
        if fill_well:
            _rect(shapes, well, x0 - margin, y0 - margin, x1 + margin, y1 + margin)
        else:
            reach = outer_margin(kind)
            _rect(shapes, well, x0 - reach, y0 - reach, x1 + reach, y0 + width + margin)
            _rect(shapes, well, x0 - reach, y1 - width - margin, x1 + reach, y1 + reach)
            _rect(shapes, well, x0 - reach, y0 - reach, x0 + width + margin, y1 + reach)
            _rect(shapes, well, x1 - width - margin, y0 - reach, x1 + reach, y1 + reach)

    # CONTACTS
    # Corners belong to the top and bottom sides; the left and right sides keep licon.2 and ct.2 from them.
    li_low, li_high = y0 + inset, y1 - inset
    along = {
        "bottom": ("x", y0 + inset, x0 + licon.below_end, x1 - licon.below_end,
                   x0 + inset + mcon.above_end - mcon.above_all, x1 - inset - (mcon.above_end - mcon.above_all)),
        "top": ("x", y1 - inset - cut, x0 + licon.below_end, x1 - licon.below_end,
                x0 + inset + mcon.above_end - mcon.above_all, x1 - inset - (mcon.above_end - mcon.above_all)),
        "left": ("y", x0 + inset, li_low + cut + licon.space, li_high - cut - licon.space,
                 li_low + cut + mcon.space, li_high - cut - mcon.space),
        "right": ("y", x1 - inset - cut, li_low + cut + licon.space, li_high - cut - licon.space,
                  li_low + cut + mcon.space, li_high - cut - mcon.space),
    }
    for name, (axis, across, start, end, via_start, via_end) in along.items():
        for layer, contact_name, low, high in (("licon1", "licon_tap", start, end),
                                               ("mcon", "mcon", via_start, via_end)):
            for a0, b0, a1, b1 in _cuts_along(contact_name, low, high, across, axis):
                _rect(shapes, layer, a0, b0, a1, b1)

    # LI AND MET1 BANDS
    bands = {}
    for layer, grow in (("li1", 0), ("met1", mcon.above_all)):
        low_x, low_y, high_x, high_y = x0 + inset - grow, y0 + inset - grow, x1 - inset + grow, y1 - inset + grow
        thick = cut + 2 * grow
        bands[layer] = {"bottom": (low_x, low_y, high_x, low_y + thick), "top": (low_x, high_y - thick, high_x, high_y),
                        "left": (low_x, low_y, low_x + thick, high_y), "right": (high_x - thick, low_y, high_x, high_y)}
        for box in bands[layer].values():
            _rect(shapes, layer, *box)
    metal = bands["met1"]
    boxes = {name: [[a0, b0], [a1, b1]] for name, (a0, b0, a1, b1) in metal.items()}
    boxes["outer"] = [[metal["left"][0], metal["bottom"][1]], [metal["right"][2], metal["top"][3]]]
    boxes["inner"] = [[metal["left"][2], metal["bottom"][3]], [metal["right"][0], metal["top"][1]]]
    reach = outer_margin(kind)
    outline = [[x0 - reach, y0 - reach], [x1 + reach, y1 + reach]]
    return shapes, boxes, outline


def draw(design, inner, kind="p", net="VSS", prefix="", clearance=None, fill_well=False):
    """Draw a closed ring around inner ([[x0, y0], [x1, y1]] in nm); returns its met1 boxes.

    The boxes are "outer" and "inner" (the met1 ring's edges), "bottom", "right", "top" and "left"
    (its sides, for a pin), and "outline" (the whole ring with its implant or n-well). net names
    the drawn part; the caller puts the pin on it. fill_well fills an n ring's well across the
    inside, for pfets that share it.
    """
    shapes, boxes, outline = plan_ring(inner, kind, clearance, fill_well)
    group(design, f"{prefix}{kind}_ring_{net}", f"{kind}_ring", shapes)
    boxes["outline"] = outline
    return boxes


def write_ring(path, inner_um, kind="p", net="VSS", clearance_um=None, cellname="guard_ring", fill_well=False):
    """A standalone ring around an empty box given in um, with its pin on the bottom side."""
    from domino import gds
    from domino.primitives.cap_array import add_pins

    try:
        (x0, y0), (x1, y1) = inner_um
        inner = [[nm(x0), nm(y0)], [nm(x1), nm(y1)]]
    except (TypeError, ValueError) as error:
        if isinstance(error, TechError):
            raise
        raise TechError(f"inner box {inner_um!r} is not [[x0, y0], [x1, y1]] in um") from None
    clearance = None if clearance_um is None else nm(clearance_um)
    design = lo.Design(name=cellname, libname="domino")
    boxes = draw(design, inner, kind, net, clearance=clearance, fill_well=fill_well)
    add_pins(design, {net: boxes["bottom"]}, {net: "met1"})
    return gds.write(design, path, cellname)
