"""SKY130 technology for laygo2: layers, rules, grids and via templates."""

import os
import re
from functools import lru_cache
from pathlib import Path

import numpy as np
import laygo2.object as lo
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid
from laygo2.object.grid import PlacementGrid, RoutingGrid

GRID_NM = 5  # manufacturing grid


class TechError(ValueError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    kit = Path(root) / "sky130A"
    if not kit.is_dir():
        raise TechError(f"PDK_ROOT={root} holds no sky130A")
    return kit


def kit_file(*parts):
    path = kit_root().joinpath(*parts)
    if not path.is_file():
        raise TechError(f"kit file missing: {path}")
    return path


# LAYERS

LYP_NAME = re.compile(r"<name>(\w+)\.(\w+) - (\d+)/(\d+)</name>")


@lru_cache
def layer_map():
    """(layer, purpose) -> (GDS layer, datatype), from the kit's KLayout layer properties."""
    text = kit_file("libs.tech", "klayout", "tech", "sky130A.lyp").read_text()
    table = {}
    for name, purpose, number, datatype in LYP_NAME.findall(text):
        table[(name, purpose)] = (int(number), int(datatype))
    if not table:
        raise TechError("no layer names found in sky130A.lyp")
    return table


def gds_layer(name, purpose="drawing"):
    try:
        return layer_map()[(name, purpose)]
    except KeyError:
        raise TechError(f"layer {name}.{purpose} is not in the kit's layer map") from None


# RULES

DECK_RULE = re.compile(
    r"\.(width|space|enclosing|separation|isolated)\((?:[\w.]+(?:\([\w.]*\))?,\s*)?([0-9.]+)[^)]*\)\s*\.(?:polygons\.)?output\(\"([\w.]+)\"")
MAGIC_RULE = re.compile(r"^\s*(width|spacing|surround)\s+\S+(?:\s+\S+)?\s+(\d+)\b.*\(([\w.]+)\)\"?\s*$")

# Rules whose value the KLayout deck checks with a derived shape rather than a number.
# Each is the periphery rule table's value.
LISTED_RULES = {
    "via3.5": 0.09,   # met3 enclosure of via3 on two adjacent edges
    "cap2m.8": 0.14,  # via3 to capm2

    # Devices, contacts and vias below met3. The KLayout deck leaves these out or checks them
    # through derived shapes, and Magic states them in forms the parser does not read.
    "diff/tap.2": 0.42,  # transistor width; the KLayout deck uses difftap.2 for the core diff width
    "difftap.8": 0.18,   # n-well enclosure of p+ diff
    "difftap.9": 0.34,   # n+ diff to n-well
    "difftap.10": 0.18,  # n-well enclosure of n+ tap
    "difftap.11": 0.13,  # p+ tap to n-well
    "poly.4": 0.075,     # poly to diff, outside a gate
    "poly.5": 0.055,     # poly to tap
    "poly.7": 0.25,      # diff extension past a gate
    "poly.8": 0.13,      # poly extension past a gate
    "nsd.5a": 0.125,     # nsdm enclosure of diff and tap
    "psd.5a": 0.125,     # psdm enclosure of diff and tap
    "nsd.10b": 0.07011,  # n+ tap area, um2
    "psd.10b": 0.07011,  # p+ tap area, um2
    "licon.1": 0.17,     # licon size, exact
    "licon.5a": 0.04,    # diff enclosure of licon
    "licon.5c": 0.06,    # diff enclosure of licon, in one direction
    "licon.7": 0.12,     # tap enclosure of licon, in one direction
    "licon.8": 0.05,     # poly enclosure of poly licon
    "licon.8a": 0.08,    # poly enclosure of poly licon, in one direction
    "licon.9": 0.11,     # poly licon to psdm
    "licon.11": 0.055,   # diff licon to gate
    "licon.14": 0.19,    # poly licon to diff
    "licon.15": 0.1,     # npc enclosure of poly licon
    "li.5": 0.08,        # li enclosure of licon, in one direction
    "li.6": 0.0561,      # li area, um2
    "ct.1": 0.17,        # mcon size, exact
    "ct.4": 0.0,         # li enclosure of mcon
    "m1.4": 0.03,        # met1 enclosure of mcon
    "m1.5": 0.06,        # met1 enclosure of mcon on two adjacent edges
    "m1.6": 0.083,       # met1 area, um2
    "via.4a": 0.055,     # met1 enclosure of via
    "via.5a": 0.085,     # met1 enclosure of via on two adjacent edges
    "m2.5": 0.085,       # met2 enclosure of via on two adjacent edges
    "m2.6": 0.0676,      # met2 area, um2
    "via2.5": 0.085,     # met2 enclosure of via2 on two adjacent edges (the deck's message says m3)
    "m3.6": 0.24,        # met3 area, um2

    # P+ poly precision resistor. Only the fuller KLayout deck (sky130A.lydrc) and Magic check these.
    "poly.9": 0.48,      # poly resistor to poly or diff/tap
    "rpm.3": 0.2,        # rpm enclosure of the poly resistor
    "rpm.4": 0.11,       # psdm enclosure of the poly resistor
    "rpm.5": 0.095,      # npc enclosure of the poly resistor
    "licon.1b": 0.19,    # licon slot width on a poly resistor
    "licon.1c": 2.0,     # licon slot length on a poly resistor
    "licon.2c": 0.51,    # licon slots on a poly resistor, long edges facing
    "P+ poly.1a": 0.35,  # xhrpoly width in Magic, which also bounds the body length

    # Deep n-well. The KLayout deck checks the spacing as its dnwell.2 and leaves nwell.5 and
    # nwell.7 to Magic, whose forms the parser does not keep.
    "dnwell.3": 6.3,     # deep n-well spacing
    "nwell.5": 0.4,      # n-well enclosure of deep n-well, outside its edge
    "nwell.7": 4.5,      # n-well to deep n-well; Magic checks it whatever the nets
}


def _parse_deck(text):
    rules = {}
    for _kind, value, name in DECK_RULE.findall(text):
        rules.setdefault(name, float(value))
    return rules


def _parse_magic(text):
    """Magic's DRC lines that name one rule, in nm; joined lines are read whole."""
    rules = {}
    joined = re.sub(r"\\\n\s*", " ", text)
    for line in joined.splitlines():
        match = MAGIC_RULE.match(line)
        if match:
            rules.setdefault(match.group(3), int(match.group(2)) / 1000)
    return rules


@lru_cache
def rules():
    deck = _parse_deck(kit_file("libs.tech", "klayout", "drc", "sky130A_mr.drc").read_text())
    if len(deck) < 50:
        raise TechError(f"only {len(deck)} rules read from the kit's KLayout deck")
    magic = _parse_magic(kit_file("libs.tech", "magic", "sky130A.tech").read_text())
    table = dict(LISTED_RULES)
    table.update(deck)
    # Where Magic states the same rule more strictly, its number stands: signoff runs both decks.
    for name, value in magic.items():
        if name in table and value > table[name]:
            table[name] = value
    return table


def rule(name):
    try:
        return rules()[name]
    except KeyError:
        raise TechError(f"rule {name} is not in the kit's rule decks") from None


def nm(value_um):
    """Micrometres to database units (nm), checked against the manufacturing grid."""
    value = int(round(value_um * 1000))
    if value % GRID_NM:
        raise TechError(f"{value_um} um is off the {GRID_NM} nm manufacturing grid")
    return value


def rule_nm(name):
    return nm(rule(name))


# ROUTING GRIDS
# Track pitch and wire width of each layer, in nm. A pitch below width plus spacing is refused.

ROUTING = {
    "met1": {"width": 140, "pitch": 340, "width_rule": "m1.1", "space_rule": "m1.2"},
    "met2": {"width": 140, "pitch": 340, "width_rule": "m2.1", "space_rule": "m2.2"},
    "met3": {"width": 320, "pitch": 640, "width_rule": "m3.1", "space_rule": "m3.2"},
    "met4": {"width": 300, "pitch": 600, "width_rule": "m4.1", "space_rule": "m4.2"},
    "met5": {"width": 1600, "pitch": 3200, "width_rule": "m5.1", "space_rule": "m5.2"},
}


def check_track(layer, width, pitch):
    spec = ROUTING[layer]
    if width < rule_nm(spec["width_rule"]):
        raise TechError(f"{layer} width {width} nm is below {spec['width_rule']} "
                        f"({rule_nm(spec['width_rule'])} nm)")
    if pitch < width + rule_nm(spec["space_rule"]):
        raise TechError(f"{layer} pitch {pitch} nm is below width {width} nm plus "
                        f"{spec['space_rule']} ({rule_nm(spec['space_rule'])} nm)")
    if pitch % GRID_NM or width % (2 * GRID_NM):
        raise TechError(f"{layer} pitch {pitch} or width {width} nm is off the manufacturing grid")


def track(layer):
    spec = ROUTING[layer]
    check_track(layer, spec["width"], spec["pitch"])
    return spec["width"], spec["pitch"]


# VIAS

def via_cut(name):
    """Cut size, spacing and the enclosures below and above, in nm."""
    if name == "via3":
        return {"cut": rule_nm("via3.1_a"), "space": rule_nm("via3.2"),
                "below": rule_nm("via3.5"), "above": rule_nm("m4.3"),
                "layers": ("met3", "via3", "met4")}
    if name == "via4":
        return {"cut": rule_nm("via4.1_a"), "space": rule_nm("via4.2"),
                "below": rule_nm("via4.4"), "above": rule_nm("m5.3"),
                "layers": ("met4", "via4", "met5")}
    raise TechError(f"no via template {name}")


def via_rects(name, center, columns=1, rows=1):
    """Rects of a via array centred on center: cuts and both metal pads."""
    spec = via_cut(name)
    cut, space = spec["cut"], spec["space"]
    below, via_layer, above = spec["layers"]
    width = columns * cut + (columns - 1) * space
    height = rows * cut + (rows - 1) * space
    x0, y0 = center[0] - width // 2, center[1] - height // 2
    rects = []
    for col in range(columns):
        for row in range(rows):
            x = x0 + col * (cut + space)
            y = y0 + row * (cut + space)
            rects.append(lo.Rect(xy=[[x, y], [x + cut, y + cut]], layer=[via_layer, "drawing"]))
    for metal, margin in ((below, spec["below"]), (above, spec["above"])):
        rects.append(lo.Rect(xy=[[x0 - margin, y0 - margin], [x0 + width + margin, y0 + height + margin]],
                             layer=[metal, "drawing"]))
    return rects


def shape_template(cellname, elements, bbox, libname="domino"):
    """A laygo2 template that places fixed rectangles and has no pins.

    elements(params) gives the named laygo2 Rects of one placement and bbox(params) its box.
    """
    def pins(params):
        return {}

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        return lo.VirtualInstance(name=name, libname=libname, cellname=cellname, xy=np.array([0, 0]),
                                  native_elements=elements(params), shape=shape, pitch=pitch,
                                  transform=transform, params=params)

    return lo.UserDefinedTemplate(name=cellname, bbox_func=bbox, pins_func=pins, generate_func=generate)


def via_template(via):
    def elements(params):
        params = params or {}
        return {f"r{index}": rect for index, rect in enumerate(
            via_rects(via, (0, 0), params.get("columns", 1), params.get("rows", 1)))}

    return shape_template(via, elements, lambda params: np.array([[0, 0], [0, 0]]), libname="domino_tech")


def routing_grid(layer, via=None):
    """A laygo2 routing grid with tracks of one layer both ways, and one via template at crossings."""
    width, pitch = track(layer)
    vgrid = OneDimGrid(name=f"{layer}_x", scope=[0, pitch], elements=[0])
    hgrid = OneDimGrid(name=f"{layer}_y", scope=[0, pitch], elements=[0])
    drawing = CircularMapping(np.array([[layer, "drawing"]], dtype=object), dtype=object)
    pin = CircularMapping(np.array([[layer, "pin"]], dtype=object), dtype=object)
    viamap = CircularMappingArray(elements=np.array([[via_template(via) if via else None]], dtype=object),
                                  dtype=object)
    return RoutingGrid(name=layer, vgrid=vgrid, hgrid=hgrid,
                       vwidth=CircularMapping([width]), hwidth=CircularMapping([width]),
                       vextension=CircularMapping([width // 2]), hextension=CircularMapping([width // 2]),
                       vlayer=drawing, hlayer=drawing, pin_vlayer=pin, pin_hlayer=pin,
                       viamap=viamap, primary_grid="vertical",
                       vextension0=CircularMapping([width // 2]), hextension0=CircularMapping([width // 2]))


def placement_grid(name, pitch_x, pitch_y):
    for pitch in (pitch_x, pitch_y):
        if pitch % GRID_NM:
            raise TechError(f"placement pitch {pitch} nm is off the manufacturing grid")
    return PlacementGrid(name=name,
                         vgrid=OneDimGrid(name=f"{name}_x", scope=[0, pitch_x], elements=[0]),
                         hgrid=OneDimGrid(name=f"{name}_y", scope=[0, pitch_y], elements=[0]))
