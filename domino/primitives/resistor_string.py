"""Interdigitated string of sky130_fd_pr__res_high_po_1p41 bars."""

from dataclasses import dataclass, field

import numpy as np
import laygo2.object as lo

from domino import tech
from domino.draw import rect
from domino.tech import TechError, nm, rule_nm

DEVICE = "sky130_fd_pr__res_high_po_1p41"
BAR_WIDTH = 1410  # poly width of the 1p41 variant, nm
JUMPER = 420      # met1 width of the outer joins and the side of every tap pin
VIA_ROWS = 2      # via1 rows under each end of a met2 join
SIDES = ("bottom", "top")


@dataclass(frozen=True)
class Tap:
    side: str     # "bottom" or "top"
    x: int        # pin centre from the origin, nm
    jumper: str   # layer of the join between its two bars, or "" at the ends of the string


@dataclass
class Plan:
    """Where every bar and tap of one string goes; lengths in nm, x and y from the origin."""
    length: int
    count: int
    dummies: int
    pitch: int
    width: int
    height: int
    head: int
    body_y: int
    order: list
    taps: dict = field(default_factory=dict)   # tap index -> Tap

    @property
    def slots(self):
        return self.count + 2 * self.dummies

    def bar_x(self, slot):
        return rule_nm("rpm.3") + BAR_WIDTH // 2 + slot * self.pitch

    def segment_slot(self, segment):
        return self.order.index(segment) + self.dummies

    def dummy_slots(self):
        return list(range(self.dummies)) + list(range(self.dummies + self.count, self.slots))


# ORDER

def order(count):
    """Bar order from left to right: the two halves of the string interleave."""
    if count < 2 or count % 2:
        raise TechError(f"count {count}: the folded string needs an even count of 2 or more")
    half = count // 2
    placed = []
    for index in range(half):
        placed += [index, count - 1 - index]
    return placed


def junctions(count):
    """Tap index -> (side, the segments that meet there)."""
    table = {0: ("bottom", (0,))}
    for tap in range(1, count):
        table[tap] = (SIDES[tap % 2], (tap - 1, tap))
    table[count] = ("bottom", (count - 1,))
    return table


# RULES

def min_length():
    """Shortest body that Magic still reads as a resistor, nm.

    Magic takes the implanted body as the poly.res marker less the licon.8a surround at
    each end, and that part must meet the xhrpoly width rule.
    """
    return rule_nm("P+ poly.1a") + 2 * rule_nm("licon.8a")


def bar_gap():
    """Poly gap between neighbouring bars, nm."""
    npc_gap = rule_nm("npc.2") + 2 * rule_nm("rpm.5")
    return max(rule_nm("poly.9"), npc_gap, rule_nm("li.3"), rule_nm("m1.2"))


def head_length():
    """Poly beyond the body at each end: the licon slot and the poly surround past it."""
    return rule_nm("licon.1c") + rule_nm("licon.8a")


def _snap(value):
    return value // tech.GRID_NM * tech.GRID_NM


def _fit(span, cut, space):
    """Offsets of as many cuts as fit in span, centred on the grid; raises if none fits."""
    count = (span + space) // (cut + space)
    if count < 1:
        raise TechError(f"no {cut} nm cut fits in {span} nm")
    used = count * cut + (count - 1) * space
    start = _snap((span - used) // 2)
    return [start + index * (cut + space) for index in range(count)]


def plan(segment_l_um, count, dummies=1):
    """Check parameters and place the bars and taps; raises before anything is drawn."""
    if not isinstance(count, int) or count < 2 or count % 2:
        raise TechError(f"count {count}: the folded string needs an even count of 2 or more")
    if not isinstance(dummies, int) or dummies < 1:
        raise TechError(f"dummies {dummies}: one dummy bar or more is needed at each end")
    length = nm(segment_l_um)
    if length < min_length():
        raise TechError(f"segment L {segment_l_um} um is below {min_length() / 1000} um: P+ poly.1a "
                        f"({tech.rule('P+ poly.1a')} um) on the body that Magic reads, "
                        f"plus licon.8a ({tech.rule('licon.8a')} um) at each end")

    head = head_length()
    pitch = BAR_WIDTH + bar_gap()
    outer = max(head + rule_nm("rpm.3"), head + rule_nm("m1.2") + JUMPER)
    slots = count + 2 * dummies
    width = 2 * rule_nm("rpm.3") + BAR_WIDTH + (slots - 1) * pitch
    result = Plan(length=length, count=count, dummies=dummies, pitch=pitch, width=width,
                  height=length + 2 * outer, head=head, body_y=outer, order=order(count))

    for tap, (side, segments) in junctions(count).items():
        slot_list = sorted(result.segment_slot(segment) for segment in segments)
        if len(slot_list) == 1:
            x, jumper = result.bar_x(slot_list[0]), ""
        elif tap > count // 2:
            # The join rides on met2 over the bar between, and leaves on met1 from its right-hand bar.
            x, jumper = result.bar_x(slot_list[1]), "met2"
        else:
            x, jumper = _snap((result.bar_x(slot_list[0]) + result.bar_x(slot_list[1])) // 2), "met1"
        result.taps[tap] = Tap(side, x, jumper)
    return result


# DRAWING

def _box(x0, y0, x1, y1):
    return [[int(x0), int(y0)], [int(x1), int(y1)]]


def _head_rects(plan, end):
    """Contact head at one end of a bar, bar centre at x = 0 and body from y = 0 to plan.length.

    The poly, li1 and met1 pad share one outline; the licon slots run along the bar.
    """
    half, head, length = BAR_WIDTH // 2, plan.head, plan.length
    li_over = rule_nm("li.5")
    low, high = (-head, li_over) if end == "bottom" else (length - li_over, length + head)
    rects = [(_box(-half, low, half, high), "li1"), (_box(-half, low, half, high), "met1")]

    slot_width, slot_length = rule_nm("licon.1b"), rule_nm("licon.1c")
    border = rule_nm("licon.8a")
    slot_low = -slot_length if end == "bottom" else length
    for offset in _fit(BAR_WIDTH - 2 * border, slot_width, rule_nm("licon.2c")):
        x = -half + border + offset
        rects.append((_box(x, slot_low, x + slot_width, slot_low + slot_length), "licon1"))

    cut, space = rule_nm("ct.1"), rule_nm("ct.2")
    side_margin, end_margin = rule_nm("m1.4"), rule_nm("m1.5")
    for x_offset in _fit(BAR_WIDTH - 2 * side_margin, cut, space):
        for y_offset in _fit(high - low - 2 * end_margin, cut, space):
            x, y = -half + side_margin + x_offset, low + end_margin + y_offset
            rects.append((_box(x, y, x + cut, y + cut), "mcon"))
    return rects


def bar_template(plan):
    """One bar: poly, the poly.res marker over the body, npc and both contact heads."""
    half, head, length = BAR_WIDTH // 2, plan.head, plan.length
    npc = rule_nm("rpm.5")
    shapes = [(_box(-half, -head, half, length + head), ["poly", "drawing"]),
              (_box(-half, 0, half, length), ["poly", "res"]),
              (_box(-half - npc, -head - npc, half + npc, length + head + npc), ["npc", "drawing"])]
    for end in SIDES:
        shapes += [(xy, [layer, "drawing"]) for xy, layer in _head_rects(plan, end)]

    def bbox(params):
        return np.array([[-half, -head], [half, length + head]])

    def elements(params):
        return {f"r{index}": lo.Rect(xy=xy, layer=layer) for index, (xy, layer) in enumerate(shapes)}

    return tech.shape_template("res_bar", elements, bbox)


def via1_array(design, x, y, columns_span, rows):
    """Via1 cuts centred on (x, y) across columns_span; returns the met2 cover around them."""
    cut, space = rule_nm("via.1a_a"), rule_nm("via.2")
    columns = _fit(columns_span - 2 * rule_nm("via.5a"), cut, space)
    used_x = columns[-1] + cut - columns[0]
    used_y = rows * cut + (rows - 1) * space
    x0, y0 = _snap(x - used_x // 2), _snap(y - used_y // 2)
    for column in range(len(columns)):
        for row in range(rows):
            left, bottom = x0 + column * (cut + space), y0 + row * (cut + space)
            rect(design, _box(left, bottom, left + cut, bottom + cut), "via")
    margin = max(rule_nm("m2.4"), rule_nm("m2.5"))
    return _box(x0 - margin, y0 - margin, x0 + used_x + margin, y0 + used_y + margin)


def draw(design, plan, origin=(0, 0), prefix=""):
    """Draw one planned string; returns tap index -> met1 pin box and the dummies' met1 boxes.

    The origin is the lower-left corner of the outline (plan.width x plan.height).
    """
    ox, oy = origin
    if ox % tech.GRID_NM or oy % tech.GRID_NM:
        raise TechError(f"string origin {origin} is off the {tech.GRID_NM} nm manufacturing grid")
    half, head, length = BAR_WIDTH // 2, plan.head, plan.length
    body = oy + plan.body_y
    bottom_edge, top_edge = oy, oy + plan.height

    # BARS
    template = bar_template(plan)
    for slot in range(plan.slots):
        inst = template.generate(name=f"{prefix}bar{slot}")
        inst.xy = np.array([ox + plan.bar_x(slot), body])
        design.append(inst)

    # IMPLANTS OVER THE ROW
    left, right = ox + plan.bar_x(0) - half, ox + plan.bar_x(plan.slots - 1) + half
    for layer, margin in (("rpm", rule_nm("rpm.3")), ("psdm", rule_nm("rpm.4"))):
        rect(design, _box(left - margin, body - head - margin, right + margin, body + length + head + margin),
              layer)

    # JOINS AND TAP PINS
    pad = {"bottom": (body - head, body + rule_nm("li.5")),
           "top": (body + length - rule_nm("li.5"), body + length + head)}
    pins = {}
    for tap, (side, segments) in junctions(plan.count).items():
        xs = sorted(ox + plan.bar_x(plan.segment_slot(segment)) for segment in segments)
        spec = plan.taps[tap]
        x_pin = ox + spec.x
        outer = (bottom_edge, pad[side][0]) if side == "bottom" else (pad[side][1], top_edge)
        if spec.jumper == "met2":
            centre = sum(pad[side]) // 2
            covers = [via1_array(design, x, centre, BAR_WIDTH, VIA_ROWS) for x in xs]
            rect(design, [covers[0][0], covers[-1][1]], "met2")
            xs = [x_pin]
        for x in xs:
            rect(design, _box(x - half, outer[0], x + half, outer[1]), "met1")
        if spec.jumper == "met1":
            band = (bottom_edge, bottom_edge + JUMPER) if side == "bottom" else (top_edge - JUMPER, top_edge)
            rect(design, _box(xs[0] - half, band[0], xs[-1] + half, band[1]), "met1")
        y_pin = bottom_edge if side == "bottom" else top_edge - JUMPER
        pins[tap] = _box(x_pin - JUMPER // 2, y_pin, x_pin + JUMPER // 2, y_pin + JUMPER)

    # DUMMIES
    # A dummy's two heads are joined on met1 over the bar, and the caller ties one box per dummy.
    dummies = []
    for slot in plan.dummy_slots():
        x = ox + plan.bar_x(slot)
        box = _box(x - half, pad["bottom"][0], x + half, pad["top"][1])
        rect(design, box, "met1")
        dummies.append(box)
    return pins, dummies


# STANDALONE CELL

def _tap_ring(design, inner):
    """P-tap ring around inner ([[x0, y0], [x1, y1]]); returns its outer box."""
    cut, space = rule_nm("licon.1"), rule_nm("licon.2")
    enclosure = rule_nm("licon.7")
    ring = cut + 2 * enclosure
    (x0, y0), (x1, y1) = inner
    sides = [_box(x0 - ring, y0 - ring, x0, y1 + ring), _box(x1, y0 - ring, x1 + ring, y1 + ring),
             _box(x0, y0 - ring, x1, y0), _box(x0, y1, x1, y1 + ring)]
    for index, ((sx0, sy0), (sx1, sy1)) in enumerate(sides):
        rect(design, [[sx0, sy0], [sx1, sy1]], "tap")
        rect(design, [[sx0, sy0], [sx1, sy1]], "li1")
        vertical = index < 2
        along = (sy0, sy1) if vertical else (sx0, sx1)
        for offset in _fit(along[1] - along[0] - 2 * enclosure, cut, space):
            start = along[0] + enclosure + offset
            if vertical:
                xy = _box(sx0 + enclosure, start, sx0 + enclosure + cut, start + cut)
            else:
                xy = _box(start, sy0 + enclosure, start + cut, sy0 + enclosure + cut)
            rect(design, xy, "licon1")
    return _box(x0 - ring, y0 - ring, x1 + ring, y1 + ring)


def _ring_pin(design, x_centre, y_centre, rows=3):
    """Met1 pad on the ring's li1 through a column of mcons."""
    cut, space = rule_nm("ct.1"), rule_nm("ct.2")
    side, end = rule_nm("m1.4"), rule_nm("m1.5")
    height = rows * cut + (rows - 1) * space
    x0, y0 = _snap(x_centre - cut // 2), _snap(y_centre - height // 2)
    for row in range(rows):
        rect(design, _box(x0, y0 + row * (cut + space), x0 + cut, y0 + row * (cut + space) + cut), "mcon")
    return _box(x0 - side, y0 - end, x0 + cut + side, y0 + height + end)


def write_string(path, segment_l_um, count, dummies=1, cellname="resistor_string"):
    """Plan, draw and write one string with a p-tap ring; nothing is written if a check fails.

    Pins: T0 to T<count>, DUM on the joined dummies and VSS on the ring.
    """
    from domino import gds
    from domino.primitives.cap_array import add_pins

    layout = plan(segment_l_um, count, dummies)
    design = lo.Design(name=cellname, libname="domino")
    taps, dummy_boxes = draw(design, layout)

    # DUMMIES JOINED ON MET2 ACROSS THE BODIES
    middle = _snap(layout.body_y + layout.length // 2)
    covers = [via1_array(design, (box[0][0] + box[1][0]) // 2, middle, BAR_WIDTH, 1) for box in dummy_boxes]
    rect(design, [covers[0][0], covers[-1][1]], "met2")

    # SUBSTRATE RING
    poly_margin = rule_nm("poly.9")
    x0 = min(0, layout.bar_x(0) - BAR_WIDTH // 2 - poly_margin)
    x1 = max(layout.width, layout.bar_x(layout.slots - 1) + BAR_WIDTH // 2 + poly_margin)
    y0 = min(0, layout.body_y - layout.head - poly_margin)
    y1 = max(layout.height, layout.body_y + layout.length + layout.head + poly_margin)
    outer = _tap_ring(design, _box(x0, y0, x1, y1))
    implant = rule_nm("psd.5a")
    rect(design, _box(outer[0][0] - implant, outer[0][1] - implant, outer[1][0] + implant,
                       outer[1][1] + implant), "psdm")
    ring_x = (outer[0][0] + x0) // 2

    pins = {f"T{tap}": box for tap, box in taps.items()}
    pins["DUM"] = dummy_boxes[0]
    pins["VSS"] = _ring_pin(design, ring_x, middle)
    add_pins(design, pins, {net: "met1" for net in pins})
    return gds.write(design, path, cellname)
