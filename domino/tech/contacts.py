"""Contact and via templates from diffusion and poly up to met3, and via stacks up to met4."""

from dataclasses import dataclass
from functools import lru_cache

import numpy as np
import laygo2.object as lo

from domino.tech import GRID_NM, TechError, rule_nm, shape_template, via_rects

MET3_PAD = 500  # nm square, a via2 and via3 pad alone is below the met3 minimum area (m3.6)


@dataclass(frozen=True)
class Contact:
    name: str
    cut: str            # cut layer
    size: int           # square cut, nm
    space: int
    below: str
    below_all: int      # enclosure on every side
    below_end: int      # enclosure on both sides in one direction
    above: str
    above_all: int
    above_end: int
    marker: str = ""    # layer drawn around the cut, such as npc over a poly contact
    marker_all: int = 0
    rules: tuple = ()   # the rule names behind the numbers, for messages

    @property
    def pitch(self):
        return self.size + self.space


# name: cut layer, size, space, (below, all, end), (above, all, end), marker
SPECS = {
    "licon_diff": ("licon1", "licon.1", "licon.2", ("diff", "licon.5a", "licon.5c"),
                   ("li1", "ct.4", "li.5"), None),
    "licon_tap": ("licon1", "licon.1", "licon.2", ("tap", "licon.5a", "licon.7"),
                  ("li1", "ct.4", "li.5"), None),
    "licon_poly": ("licon1", "licon.1", "licon.2", ("poly", "licon.8", "licon.8a"),
                   ("li1", "ct.4", "li.5"), ("npc", "licon.15")),
    "mcon": ("mcon", "ct.1", "ct.2", ("li1", "ct.4", "ct.4"), ("met1", "m1.4", "m1.5"), None),
    "via1": ("via", "via.1a_a", "via.2", ("met1", "via.4a", "via.5a"), ("met2", "m2.4", "m2.5"), None),
    "via2": ("via2", "via2.1a_a", "via2.2", ("met2", "via2.4", "via2.5"), ("met3", "m3.4", "m3.4"), None),
}


@lru_cache
def contact(name):
    try:
        cut, size, space, below, above, marker = SPECS[name]
    except KeyError:
        raise TechError(f"no contact template {name}; known: {', '.join(SPECS)}") from None
    below_layer, below_all, below_end = below
    above_layer, above_all, above_end = above
    marker_layer, marker_all = marker or ("", None)
    names = (size, space, below_all, below_end, above_all, above_end) + ((marker_all,) if marker else ())
    return Contact(name=name, cut=cut, size=rule_nm(size), space=rule_nm(space),
                   below=below_layer, below_all=rule_nm(below_all),
                   below_end=max(rule_nm(below_all), rule_nm(below_end)),
                   above=above_layer, above_all=rule_nm(above_all),
                   above_end=max(rule_nm(above_all), rule_nm(above_end)),
                   marker=marker_layer, marker_all=rule_nm(marker_all) if marker else 0,
                   rules=names)


def snap(value):
    """Down to the manufacturing grid."""
    return (int(value) // GRID_NM) * GRID_NM


def count(name, span):
    """Cuts that fit in a row of span nm, cut edges inside the span."""
    spec = contact(name)
    if span < spec.size:
        return 0
    return (span - spec.size) // spec.pitch + 1


def positions(name, start, end):
    """Lower edges of as many cuts as fit between start and end, centred on the grid."""
    spec = contact(name)
    number = count(name, end - start)
    if not number:
        raise TechError(f"{name}: no {spec.size} nm cut fits in {end - start} nm "
                        f"({spec.rules[0]})")
    used = number * spec.size + (number - 1) * spec.space
    first = start + snap((end - start - used) // 2)
    return [first + index * spec.pitch for index in range(number)]


def enclosures(name, direction):
    """(below, above) margins as (x, y), with the larger one-direction value along direction."""
    spec = contact(name)
    result = []
    for end, every in ((spec.below_end, spec.below_all), (spec.above_end, spec.above_all)):
        result.append((end, every) if direction == "x" else (every, end))
    return tuple(result)


def array_box(name, center, columns=1, rows=1):
    """Box of the cuts of an array centred on center, in nm."""
    spec = contact(name)
    width = columns * spec.size + (columns - 1) * spec.space
    height = rows * spec.size + (rows - 1) * spec.space
    x0 = center[0] - snap(width // 2)
    y0 = center[1] - snap(height // 2)
    return [[x0, y0], [x0 + width, y0 + height]]


def rects(name, center, columns=1, rows=1, direction="x"):
    """Cuts of an array and the shapes below and above, with the marker where the contact needs one."""
    if direction not in ("x", "y"):
        raise TechError(f"{name}: direction {direction!r} is neither x nor y")
    if columns < 1 or rows < 1:
        raise TechError(f"{name}: an array needs one cut or more, not {columns} x {rows}")
    spec = contact(name)
    (x0, y0), (x1, y1) = array_box(name, center, columns, rows)
    shapes = []
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * spec.pitch
            y = y0 + row * spec.pitch
            shapes.append(lo.Rect(xy=[[x, y], [x + spec.size, y + spec.size]], layer=[spec.cut, "drawing"]))
    below, above = enclosures(name, direction)
    for layer, (mx, my) in ((spec.below, below), (spec.above, above)):
        shapes.append(lo.Rect(xy=[[x0 - mx, y0 - my], [x1 + mx, y1 + my]], layer=[layer, "drawing"]))
    if spec.marker:
        margin = spec.marker_all
        shapes.append(lo.Rect(xy=[[x0 - margin, y0 - margin], [x1 + margin, y1 + margin]],
                              layer=[spec.marker, "drawing"]))
    return shapes


def template(kind):
    """A laygo2 template of one contact array; params take columns, rows and direction."""
    contact(kind)

    def shapes(params):
        params = params or {}
        return rects(kind, (0, 0), params.get("columns", 1), params.get("rows", 1), params.get("direction", "x"))

    def bbox(params):
        corners = np.array([shape.xy for shape in shapes(params)]).reshape(-1, 2)
        return np.array([corners.min(axis=0), corners.max(axis=0)])

    def elements(params):
        return {f"r{index}": rect for index, rect in enumerate(shapes(params))}

    return shape_template(kind, elements, bbox, libname="domino_tech")


def stack(center, low, high):
    """Cuts and pads from metal `low` up to metal `high` (1 to 4) at center, in nm."""
    if not 1 <= low < high <= 4:
        raise TechError(f"no via stack from met{low} to met{high}")
    x, y = center
    shapes = []
    if low < 3 < high:
        half = MET3_PAD // 2
        shapes.append(lo.Rect(xy=[[x - half, y - half], [x + half, y + half]], layer=["met3", "drawing"]))
    for level in range(low, high):
        if level == 3:
            shapes += via_rects("via3", (x, y))
        else:
            shapes += rects(f"via{level}", (x, y), direction="x")
    return shapes
