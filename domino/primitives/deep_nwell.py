"""Deep n-well under an isolated p-well, closed by an n-well ring with an n+ tap on the supply."""

import laygo2.object as lo

from domino.draw import group
from domino.primitives import guard_ring
from domino.tech import TechError, nm, rule_nm

# The KLayout deck reports deep n-well width and spacing as dnwell.1 and dnwell.2, one below the
# rule table and Magic (dnwell.2 and dnwell.3). The width is read under the deck's name.
WIDTH_READ, WIDTH_RULE = "dnwell.1", "dnwell.2"
SPACE_RULE = "dnwell.3"
OTHERS = ("nwell", "dnwell")


def _grow(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def _rect(shapes, layer, box):
    x0, y0, x1, y1 = box
    shapes.append(lo.Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"]))


def _corners(box):
    x0, y0, x1, y1 = box
    return [[x0, y0], [x1, y1]]


# DISTANCES

def default_clearance():
    """Inner box to tap, so that n+ diff may reach the box's edge (as for an n guard ring)."""
    return guard_ring.default_clearance("n")


def _hole_reach(clearance):
    """Inner box to the n-well ring's inner edge, which the tap's difftap.10 margin sets."""
    return clearance - rule_nm("difftap.10")


def _reaches(clearance):
    """From the inner box to the n-well hole, the deep n-well edge and the outline."""
    hole = _hole_reach(clearance)
    dnwell = hole + rule_nm("nwell.6")
    outline = max(dnwell + rule_nm("nwell.5"),
                  clearance + guard_ring.tap_width() + guard_ring.outer_margin("n"))
    return hole, dnwell, outline


def ring_width(clearance=None):
    """From the inner box to the ring's outline (the n-well's outer edge) on each side, in nm."""
    return _reaches(default_clearance() if clearance is None else clearance)[2]


def keep_out(other="nwell"):
    """How far, in nm, another n-well or deep n-well must stay from the ring's outline, and the rule.

    Magic checks nwell.7 without nets, so an n-well on the ring's own net must also keep this
    distance unless it merges with the ring.
    """
    if other not in OTHERS:
        raise TechError(f"keep-out for {other!r}; expected one of {', '.join(OTHERS)}")
    name = "nwell.7" if other == "nwell" else SPACE_RULE
    return rule_nm(name) - rule_nm("nwell.5"), name


def ring_spacing():
    """Least outline-to-outline distance, in nm, of two deep n-well rings side by side, and the rule."""
    candidates = [(rule_nm(SPACE_RULE) - 2 * rule_nm("nwell.5"), SPACE_RULE),
                  (rule_nm("nwell.7") - rule_nm("nwell.5"), "nwell.7")]
    return max(candidates, key=lambda item: item[0])


# PLAN

def check(inner, clearance=None):
    """Boxes of the n-well hole, deep n-well and outline as (x0, y0, x1, y1); raises TechError first.

    The n+ tap ring's own checks (box form, clearance, nsdm.1 and nwell.2a across the hole) come
    from guard_ring, then the deep n-well width.
    """
    guard_ring.check(inner, "n", clearance)
    x0, y0, x1, y1 = guard_ring._box(inner)
    clearance = default_clearance() if clearance is None else int(clearance)
    hole, dnwell, outline = _reaches(clearance)
    width = rule_nm(WIDTH_READ)
    for size in (x1 - x0, y1 - y0):
        if size + 2 * dnwell < width:
            raise TechError(f"inner box {x1 - x0} x {y1 - y0} nm gives a {size + 2 * dnwell} nm deep n-well, "
                            f"below {WIDTH_RULE} ({width} nm; the KLayout deck's {WIDTH_READ})")
    box = (x0, y0, x1, y1)
    return _grow(box, hole), _grow(box, dnwell), _grow(box, outline)


def plan(inner, clearance=None):
    """Shapes of the ring around inner ([[x0, y0], [x1, y1]] in nm) and its boxes; nothing is drawn."""
    hole, dnwell, outline = check(inner, clearance)
    shapes, boxes, _tap_outline = guard_ring.plan_ring(inner, "n", clearance)

    # N-WELL RING OVER THE DEEP N-WELL EDGE
    outer = _grow(dnwell, rule_nm("nwell.5"))
    for band in ((outer[0], outer[1], outer[2], hole[1]), (outer[0], hole[3], outer[2], outer[3]),
                 (outer[0], hole[1], hole[0], hole[3]), (hole[2], hole[1], outer[2], hole[3])):
        _rect(shapes, "nwell", band)
    _rect(shapes, "dnwell", dnwell)

    boxes["outline"] = _corners(outline)
    boxes["dnwell"] = _corners(dnwell)
    boxes["hole"] = _corners(hole)
    return shapes, boxes


def _key(prefix, net):
    return f"{prefix}dnw_ring_{net}"


def draw(design, inner, net="VDDD", prefix="", clearance=None):
    """Draw a deep n-well and its closed n-well ring and n+ tap around inner; returns its boxes.

    The met1 boxes are "outer", "inner", "bottom", "right", "top" and "left", as for a guard ring.
    "outline" is the n-well's outer edge, "dnwell" the deep n-well and "hole" the isolated p-well
    that the n-well leaves open. The caller puts the pin on one side.
    """
    shapes, boxes = plan(inner, clearance)
    group(design, _key(prefix, net), "dnw_ring", shapes)
    return boxes


# ISOLATED P-WELL

def inner_around(content, p_clearance=None):
    """The inner box that just holds a p guard ring around content, as the isolated p-well's tap."""
    guard_ring.check(content, "p", p_clearance)
    x0, y0, x1, y1 = guard_ring._box(content)
    reach = guard_ring.ring_width("p", p_clearance)
    return [[x0 - reach, y0 - reach], [x1 + reach, y1 + reach]]


def draw_isolated(design, content, net="VDDD", body="VSS", prefix="", clearance=None, p_clearance=None):
    """A p ring on body around content, inside a deep n-well ring on net; returns both rings' boxes.

    Every check runs before anything is drawn. content is where the caller's nfets go.
    """
    inner = inner_around(content, p_clearance)
    check(inner, clearance)
    for key in (f"{prefix}p_ring_{body}", _key(prefix, net)):
        if key in design.elements:
            raise TechError(f"{key} is already drawn in {design.name}; give another prefix")
    p_ring = guard_ring.draw(design, content, "p", body, prefix, p_clearance)
    return p_ring, draw(design, inner, net, prefix, clearance)


# STANDALONE CELLS

def _um_box(inner_um):
    try:
        (x0, y0), (x1, y1) = inner_um
        return [[nm(x0), nm(y0)], [nm(x1), nm(y1)]]
    except (TypeError, ValueError) as error:
        if isinstance(error, TechError):
            raise
        raise TechError(f"inner box {inner_um!r} is not [[x0, y0], [x1, y1]] in um") from None


def write_dnw(path, inner_um, net="VDDD", clearance_um=None, cellname="deep_nwell"):
    """A standalone ring around an empty isolated p-well given in um, its pin on the bottom side."""
    from domino import gds
    from domino.primitives.cap_array import add_pins

    inner = _um_box(inner_um)
    if isinstance(clearance_um, bool) or not isinstance(clearance_um, (int, float, type(None))):
        raise TechError(f"clearance {clearance_um!r} is not a length in um")
    clearance = None if clearance_um is None else nm(clearance_um)
    design = lo.Design(name=cellname, libname="domino")
    boxes = draw(design, inner, net, clearance=clearance)
    add_pins(design, {net: boxes["bottom"]}, {net: "met1"})
    return gds.write(design, path, cellname)


def write_isolated_nfet(path, w_um=1.0, l_um=0.15, fingers=2, net="VDDD", body="VSS",
                        cellname="dnw_pring_nfet"):
    """One nfet in an isolated p-well: its p ring on body, the deep n-well ring on net.

    Pins are D, G, S, body and net; nothing is written if a check fails.
    """
    from domino import gds
    from domino.primitives import mos
    from domino.primitives.cap_array import add_pins

    layout = mos.plan("nfet", w_um, l_um, fingers)
    design = lo.Design(name=cellname, libname="domino")
    content = [[0, 0], [layout.width, layout.height]]
    check(inner_around(content))
    pins = mos.draw(design, layout)
    p_ring, ring = draw_isolated(design, content, net, body)
    names = {"D": pins["d"], "G": pins["g"], "S": pins["s"], body: p_ring["bottom"], net: ring["bottom"]}
    add_pins(design, names, {name: "met1" for name in names})
    return gds.write(design, path, cellname)
