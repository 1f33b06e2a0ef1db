"""Multi-finger sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 with shorted dummy fingers."""

from dataclasses import dataclass, field

import numpy as np
import laygo2.object as lo

from domino.tech import GRID_NM, TechError, nm, rule, rule_nm
from domino.draw import group
from domino.tech import contacts
from domino.primitives import guard_ring

KINDS = {
    "nfet": {"model": "sky130_fd_pr__nfet_01v8", "implant": ("nsdm", "nsd.5a"), "well": None, "tap": "p"},
    "pfet": {"model": "sky130_fd_pr__pfet_01v8", "implant": ("psdm", "psd.5a"), "well": "nwell", "tap": "n"},
}

# Half of each spacing stays inside the abutment lines, so that devices can sit side by side in a row.
# The implant and n-well are not listed: they reach the outline's sides and merge with a neighbour's.
ROW_SPACING = {"diff": "difftap.3", "poly": "poly.2", "licon1": "licon.2", "li1": "li.3",
               "mcon": "ct.2", "met1": "m1.2", "npc": "npc.2"}
GATE_SIDES = ("top", "bottom")
DUMMY_TIES = ("terminal", "body")


@dataclass(kw_only=True)
class DiffusionPlan:
    """Devices on one diffusion, drawn with the gate rows on top and the outline's lower left corner at (0, 0)."""
    kind: str
    w: int              # per finger, nm
    l: int
    fingers: int        # per device
    dummies: int        # at each end
    gate_pitch: int
    width: int
    height: int
    diffusion: list     # [[x0, y0], [x1, y1]]
    abutment: tuple = (0, 0)   # x of the lines a row neighbour may reach; the n-well margin lies outside
    shapes: list = field(default_factory=list)     # (layer, [[x0, y0], [x1, y1]])
    pins: dict = field(default_factory=dict)       # met1 boxes by pin name
    edges: dict = field(default_factory=dict)      # layer -> its highest y, on the gate side

    @property
    def model(self):
        return KINDS[self.kind]["model"]

    @property
    def total_w(self):
        return self.w * self.fingers


@dataclass(kw_only=True)
class Plan(DiffusionPlan):
    """One device, its gate contact row nearest the diffusion; pins g, s, d, and b with dummy_tie "body"."""
    dummy_tie: str


def _kind(kind):
    if kind not in KINDS:
        raise TechError(f"unknown device kind {kind!r}; expected one of {', '.join(KINDS)}")
    return KINDS[kind]


def _count(value, what, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise TechError(f"{what} must be a whole number, not {value!r}")
    if value < least:
        raise TechError(f"{what} {value} is below {least}: a device needs at least {least}")
    return int(value)


def _length(value_um, what):
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float, np.integer, np.floating)):
        raise TechError(f"{what} {value_um!r} is not a length in um")
    return nm(value_um)


def _ceil(value):
    return -(-int(value) // GRID_NM) * GRID_NM


def _grow_to_area(box, area_um2):
    """Lengthen a horizontal strap evenly at both ends until it holds a minimum area."""
    (x0, y0), (x1, y1) = box
    need = -(-int(round(area_um2 * 1e6)) // (y1 - y0))
    if need <= x1 - x0:
        return box
    extra = _ceil((need - (x1 - x0) + 1) // 2)
    return [[x0 - extra, y0], [x1 + extra, y1]]


# SHARED GEOMETRY

@dataclass(frozen=True)
class Grid:
    """Source/drain columns on one diffusion and the gates between them, x from its left edge."""
    w: int
    l: int
    columns: int
    cut: int            # licon size
    to_gate: int
    outer: int          # diffusion beyond the first and last column

    @property
    def gate_pitch(self):
        return self.l + 2 * self.to_gate + self.cut

    @property
    def right(self):
        return self.column_x(self.columns - 1) + self.cut + self.outer

    @property
    def stack(self):
        """y of the licon cuts in each column."""
        below = contacts.contact("licon_diff").below_end
        return contacts.positions("licon_diff", below, self.w - below)

    @property
    def stack_top(self):
        return self.stack[-1] + self.cut

    @property
    def pad_offset(self):
        return contacts.snap((self.l - self.cut) // 2)

    def column_x(self, index):
        return self.outer + index * self.gate_pitch

    def gate_x(self, index):
        return self.column_x(index) + self.cut + self.to_gate


def _grid(w, l, columns):
    diff = contacts.contact("licon_diff")
    to_gate = rule_nm("licon.11")
    outer = max(diff.below_all, rule_nm("poly.7") - to_gate - diff.size)
    return Grid(w=w, l=l, columns=columns, cut=diff.size, to_gate=to_gate, outer=outer)


def _add(shapes, layer, x0, y0, x1, y1):
    shapes.append((layer, [[x0, y0], [x1, y1]]))


def _diffusion(shapes, grid):
    _add(shapes, "diff", 0, 0, grid.right, grid.w)
    for index in range(grid.columns):
        for y in grid.stack:
            _add(shapes, "licon1", grid.column_x(index), y, grid.column_x(index) + grid.cut, y + grid.cut)


def _strap_rows(names):
    """y of the mcon row of each met1 strap below the diffusion, nearest first."""
    mcon = contacts.contact("mcon")
    pitch = mcon.size + 2 * mcon.above_all + rule_nm("m1.2")
    return {name: -(mcon.above_all + mcon.size) - order * pitch for order, name in enumerate(names)}


def _terminal_columns(shapes, grid, first, nets, via_y, li_y):
    """li and mcon of every column; returns the x of each net's mcon.

    nets names the real columns from index first on, and li_y is where each net's li ends below.
    The dummies' outer columns end at the via row of nets[0], the net they are shorted to.
    """
    diff = contacts.contact("licon_diff")
    mcon = contacts.contact("mcon")
    cut = grid.cut
    last = first + len(nets) - 1
    end_y = via_y[nets[0]]
    vias = {name: [] for name in via_y}
    for index in range(grid.columns):
        x = grid.column_x(index)
        if first <= index <= last:
            name = nets[index - first]
            vias[name].append(x)
            _add(shapes, "mcon", x, via_y[name], x + cut, via_y[name] + mcon.size)
            bottom = li_y[name]
        else:
            bottom = end_y
        _add(shapes, "li1", x, bottom, x + cut, grid.stack_top + diff.above_end)

    # Each dummy's outer diffusion joins its inner neighbour by li, so the dummy is shorted.
    for start, end in ((0, first), (last, grid.columns - 1)):
        _add(shapes, "li1", grid.column_x(start), end_y, grid.column_x(end) + cut, end_y + rule_nm("li.1"))
    return vias


def _strap(xs, y, size):
    """met1 over a row of cuts of one size at y, grown to m1.6."""
    mcon = contacts.contact("mcon")
    box = [[min(xs) - mcon.above_end, y - mcon.above_all], [max(xs) + size + mcon.above_end, y + size + mcon.above_all]]
    return _grow_to_area(box, rule("m1.6"))


def _gate_rows(kind, w, stack_top):
    """y of the gate contact row nearest the diffusion and of the row above it."""
    diff = contacts.contact("licon_diff")
    gate = contacts.contact("licon_poly")
    mcon = contacts.contact("mcon")
    near = max(w + rule_nm("licon.14"),
               w + rule_nm("poly.4") + gate.below_end,
               stack_top + rule_nm("licon.4") + gate.marker_all,
               stack_top + diff.above_end + rule_nm("li.3"))
    if kind == "pfet":
        near = max(near, w + rule_nm("psd.5a") + rule_nm("licon.9"))
    far = near + diff.size + max(2 * gate.below_end + rule_nm("poly.2"), rule_nm("li.3"), rule_nm("ct.2"),
                                 2 * mcon.above_all + rule_nm("m1.2"))
    return near, far


def _runs(indices):
    """Neighbouring gate indices in groups."""
    groups = []
    for index in indices:
        if groups and groups[-1][-1] == index - 1:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def _gate_contacts(shapes, grid, indices, y, strapped):
    """Poly pads, licon and li on the gates at indices, with mcon when strapped; returns the cut x."""
    gate = contacts.contact("licon_poly")
    cut, l = grid.cut, grid.l
    xs = [grid.gate_x(index) + grid.pad_offset for index in indices]
    for run in _runs(indices):
        run_xs = [grid.gate_x(index) + grid.pad_offset for index in run]
        _add(shapes, "poly", min(min(run_xs) - gate.below_all, grid.gate_x(run[0])), y - gate.below_end,
             max(max(run_xs) + cut + gate.below_all, grid.gate_x(run[-1]) + l), y + cut + gate.below_end)
    li = _grow_to_area([[min(xs) - gate.above_end, y], [max(xs) + cut + gate.above_end, y + cut]], rule("li.6"))
    _add(shapes, "li1", li[0][0], li[0][1], li[1][0], li[1][1])
    for x in xs:
        _add(shapes, "licon1", x, y, x + cut, y + cut)
        if strapped:
            _add(shapes, "mcon", x, y, x + cut, y + cut)
    return xs


def _tie_dummies(shapes, grid, outside, xs, y):
    """The outermost column's li runs up past the gate rows to the dummy gates at y."""
    x, cut = grid.column_x(outside), grid.cut
    _add(shapes, "li1", x, grid.stack_top, x + cut, y + cut)
    _add(shapes, "li1", min(x, min(xs)), y, max(x + cut, max(xs) + cut), y + cut)


def _frame(kind, grid, shapes, pins, xs, low_y, high_y):
    """Close the layout: npc over the gate rows, met1 pins, implant and well.

    Returns the Plan fields of the outline and a function that moves a box to its lower left corner.
    """
    spec = KINDS[kind]
    w, right = grid.w, grid.right
    margin = contacts.contact("licon_poly").marker_all
    _add(shapes, "npc", min(xs) - margin, low_y - margin, max(xs) + grid.cut + margin, high_y + grid.cut + margin)
    for box in pins.values():
        _add(shapes, "met1", box[0][0], box[0][1], box[1][0], box[1][1])

    # OUTLINE, IMPLANT AND WELL
    implant, enclosure = spec["implant"]
    implant_margin = rule_nm(enclosure)
    well_margin = rule_nm("difftap.8") if spec["well"] else 0
    keep_left = min([-implant_margin] + [box[0][0] - _ceil((rule_nm(ROW_SPACING[layer]) + 1) // 2)
                                         for layer, box in shapes])
    keep_right = max([right + implant_margin] + [box[1][0] + _ceil((rule_nm(ROW_SPACING[layer]) + 1) // 2)
                                                 for layer, box in shapes])
    # A lone pfet needs its well margin at the sides too; in a row the neighbour's well covers it.
    left, right = min(keep_left, -well_margin), max(keep_right, right + well_margin)
    right += (right - left) % (2 * GRID_NM)
    _add(shapes, implant, left, -implant_margin, right, w + implant_margin)
    if spec["well"]:
        low, high = -well_margin, w + well_margin
        short = rule_nm("nwell.1") - (high - low)
        if short > 0:
            low -= _ceil((short + 1) // 2)
            high += _ceil((short + 1) // 2)
        _add(shapes, spec["well"], left, low, right, high)
    bottom = min(box[0][1] for _layer, box in shapes)
    top = max(box[1][1] for _layer, box in shapes)

    def shift(box):
        return [[box[0][0] - left, box[0][1] - bottom], [box[1][0] - left, box[1][1] - bottom]]

    moved = [(layer, shift(box)) for layer, box in shapes]
    edges = {}
    for layer, box in moved:
        edges[layer] = max(edges.get(layer, 0), box[1][1])
    fields = {"width": right - left, "height": top - bottom, "diffusion": shift([[0, 0], [grid.right, w]]),
              "abutment": (keep_left - left, keep_right - left), "shapes": moved,
              "pins": {name: shift(box) for name, box in pins.items()}, "edges": edges}
    return fields, shift


# PLAN

def check(kind, w_um, l_um, fingers, dummies, dummy_tie="terminal"):
    """Parameters in nm; raises TechError naming the rule before anything is drawn."""
    _kind(kind)
    if dummy_tie not in DUMMY_TIES:
        raise TechError(f"dummy_tie {dummy_tie!r} is neither terminal nor body")
    fingers = _count(fingers, "fingers", 1)
    dummies = _count(dummies, "dummies", 1)
    w, l = _length(w_um, "W"), _length(l_um, "L")
    if w < rule_nm("diff/tap.2"):
        raise TechError(f"W {w_um} um is below diff/tap.2 ({rule_nm('diff/tap.2') / 1000} um transistor width)")
    if l < rule_nm("poly.1a"):
        raise TechError(f"L {l_um} um is below poly.1a ({rule_nm('poly.1a') / 1000} um poly width)")
    return w, l, fingers, dummies


def plan(kind, w_um, l_um, fingers=1, dummies=1, dummy_tie="terminal"):
    """Check the parameters and lay the device out; nothing is drawn.

    dummy_tie "terminal" puts each dummy's gate on the terminal beside it, so that gate, source and
    drain are one net and LVS drops the dummy. "body" brings the dummy gates out on pin b instead;
    LVS then sees each dummy as an off device on s (or d), which the schematic must list.
    """
    w, l, fingers, dummies = check(kind, w_um, l_um, fingers, dummies, dummy_tie)
    grid = _grid(w, l, fingers + 2 * dummies + 1)
    gate = contacts.contact("licon_poly")
    mcon = contacts.contact("mcon")
    columns = grid.columns
    first, last = dummies, dummies + fingers
    shapes = []

    # DIFFUSION AND SOURCE/DRAIN CONTACTS
    _diffusion(shapes, grid)

    # SOURCE AND DRAIN STRAPS BELOW
    via_y = _strap_rows(("s", "d"))
    nets = ["s" if index % 2 == 0 else "d" for index in range(fingers + 1)]
    vias = _terminal_columns(shapes, grid, first, nets, via_y, via_y)
    pins = {name: _strap(vias[name], via_y[name], mcon.size) for name in ("s", "d")}

    # GATE AND DUMMY-GATE ROWS ABOVE
    gate_y, dummy_y = _gate_rows(kind, w, grid.stack_top)

    def contact_row(indices, y, strapped):
        for index in indices:
            _add(shapes, "poly", grid.gate_x(index), -rule_nm("poly.8"), grid.gate_x(index) + l,
                 y + grid.cut + gate.below_end)
        return _gate_contacts(shapes, grid, indices, y, strapped)

    real = contact_row(list(range(first, last)), gate_y, True)
    pins["g"] = _strap(real, gate_y, grid.cut)
    dummy_xs = []
    for group, outside in ((range(0, first), 0), (range(last, columns - 1), columns - 1)):
        xs = contact_row(list(group), dummy_y, dummy_tie == "body")
        dummy_xs += xs
        if dummy_tie == "terminal":
            _tie_dummies(shapes, grid, outside, xs, dummy_y)
    if dummy_tie == "body":
        pins["b"] = _strap(dummy_xs, dummy_y, grid.cut)

    # OUTLINE
    fields, _shift = _frame(kind, grid, shapes, pins, real + dummy_xs, gate_y, dummy_y)
    return Plan(kind=kind, w=w, l=l, fingers=fingers, dummies=dummies, dummy_tie=dummy_tie,
                gate_pitch=grid.gate_pitch, **fields)


def row_offset(first, second=None):
    """Origin to origin, in nm, of two planned devices of one kind side by side, second on the right.

    Their implants, and the n-wells of pfets, overlap and merge; every other layer keeps its spacing.
    """
    second = second or first
    if first.kind != second.kind:
        raise TechError(f"a row holds one kind of device, not {first.kind} beside {second.kind}")
    return first.abutment[1] - second.abutment[0]


def row_pitch(first, second=None):
    """Smallest centre-to-centre distance, in nm, of two planned devices of one kind side by side."""
    second = second or first
    return row_offset(first, second) + (second.width - first.width) // 2


# DRAWING

def _transform(box, origin, mirror, height):
    (x0, y0), (x1, y1) = box
    if mirror:
        y0, y1 = height - y1, height - y0
    return [[x0 + origin[0], y0 + origin[1]], [x1 + origin[0], y1 + origin[1]]]


def _origin(origin):
    origin = (int(origin[0]), int(origin[1]))
    if origin[0] % GRID_NM or origin[1] % GRID_NM:
        raise TechError(f"origin {origin} is off the {GRID_NM} nm manufacturing grid")
    return origin


def draw(design, layout, origin=(0, 0), gate_side="top", prefix=""):
    """Draw a planned device with its outline's lower left corner at origin; returns met1 pin boxes.

    The boxes are g (all gates), s and d (fingers joined; both ends are s with an even finger count),
    and b (the dummy gates) when the plan ties them to the body. gate_side "bottom" mirrors the
    device, so the gate and dummy-gate rows sit below the diffusion.
    """
    return _draw(design, layout, origin, gate_side, prefix, layout.kind)


def _draw(design, layout, origin, gate_side, prefix, cellname):
    if gate_side not in GATE_SIDES:
        raise TechError(f"gate_side {gate_side!r} is neither top nor bottom")
    origin = _origin(origin)
    mirror = gate_side == "bottom"
    rects = [lo.Rect(xy=_transform(box, origin, mirror, layout.height), layer=[layer, "drawing"])
             for layer, box in layout.shapes]
    group(design, f"{prefix}{cellname}", cellname, rects)
    return {name: _transform(box, origin, mirror, layout.height) for name, box in layout.pins.items()}


def body_tap(layout, origin=(0, 0), gate_side="top"):
    """Shapes of a body tap beyond the dummy-gate row, and its met1 box joined to pin b.

    Returns (rects, tap met1 box, outline of device and tap).
    """
    origin = _origin(origin)
    spec = KINDS[layout.kind]
    edges = layout.edges
    inset = guard_ring.band_inset()
    tap_y = max(edges["poly"] + rule_nm("poly.5"),
                edges["licon1"] + rule_nm("licon.14"),
                edges["licon1"] + rule_nm("licon.9") + rule_nm("psd.5a"),
                edges["npc"] + rule_nm("licon.4") - inset,
                edges["li1"] + rule_nm("li.3") - inset,
                edges["mcon"] + rule_nm("ct.2") - inset)
    x0, x1 = layout.diffusion[0][0], layout.diffusion[1][0]
    shapes, met1 = guard_ring.tap_strip(spec["tap"], [[x0, tap_y], [x1, tap_y + guard_ring.tap_width()]])
    boxes = [(rect.layer[0], np.asarray(rect.xy).tolist()) for rect in shapes]
    # The tap's implant reaches the outline's sides, as the device's does, so neighbours merge.
    implant = guard_ring.KINDS[spec["tap"]][0]
    boxes = [(layer, [[0, box[0][1]], [layout.width, box[1][1]]] if layer == implant else box)
             for layer, box in boxes]
    if "b" in layout.pins:
        b = layout.pins["b"]
        boxes.append(("met1", [[max(b[0][0], met1[0][0]), b[0][1]], [min(b[1][0], met1[1][0]), met1[1][1]]]))
    if spec["well"]:
        well_low = min(box[0][1] for layer, box in layout.shapes if layer == spec["well"])
        well_top = max(box[1][1] for layer, box in boxes if layer == spec["well"])
        boxes.append((spec["well"], [[0, well_low], [layout.width, well_top]]))
    top = max(layout.height, max(box[1][1] for _layer, box in boxes))
    left = min(0, min(box[0][0] for _layer, box in boxes))
    right = max(layout.width, max(box[1][0] for _layer, box in boxes))
    mirror = gate_side == "bottom"
    outline = [[left, 0], [right, top]]

    def place(box):
        return _transform(box, origin, mirror, layout.height)

    rects = [lo.Rect(xy=place(box), layer=[layer, "drawing"]) for layer, box in boxes]
    return rects, place(met1), place(outline)


# STANDALONE CELL

def write_device(path, kind, w_um, l_um, fingers=1, dummies=1, cellname="mos", dummy_tie="terminal"):
    """One device with its body tap and pins D, G, S and B; nothing is written if a check fails."""
    layout = plan(kind, w_um, l_um, fingers, dummies, dummy_tie)
    return _write(path, cellname, layout, draw, {"D": "d", "G": "g", "S": "s"})


def _write(path, cellname, layout, draw_layout, names):
    """A planned layout with its body tap and met1 pins, names mapping each pin to its box in the plan."""
    from domino import gds
    from domino.primitives.cap_array import add_pins

    design = lo.Design(name=cellname, libname="domino")
    pins = draw_layout(design, layout)
    rects, tap, _outline = body_tap(layout)
    group(design, "body_tap", "body_tap", rects)
    boxes = {net: pins[name] for net, name in names.items()}
    boxes["B"] = tap
    add_pins(design, boxes, {net: "met1" for net in boxes})
    return gds.write(design, path, cellname)
