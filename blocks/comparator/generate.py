import argparse
import json
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import laygo2.object as lo

from domino import gds
from domino.draw import rect as draw_rect
from domino.primitives import deep_nwell, diff_pair, guard_ring, mos
from domino.primitives.cap_array import add_pins
from domino.tech import GRID_NM, TechError, contacts, nm, rule_nm

# DEVICES: kind, drain, gate, source, body
TOPOLOGY = {
    "MIP": ("nfet", "P", "INP", "TAIL", "VSS"),
    "MIN": ("nfet", "Q", "INN", "TAIL", "VSS"),
    "MT": ("nfet", "TAIL", "CK", "VSS", "VSS"),
    "MLNX": ("nfet", "X", "Y", "P", "VSS"),
    "MLNY": ("nfet", "Y", "X", "Q", "VSS"),
    "MLPX": ("pfet", "X", "Y", "VDDD", "VDDD"),
    "MLPY": ("pfet", "Y", "X", "VDDD", "VDDD"),
    "MRX": ("pfet", "X", "CK", "VDDD", "VDDD"),
    "MRY": ("pfet", "Y", "CK", "VDDD", "VDDD"),
    "MRP": ("pfet", "P", "CK", "VDDD", "VDDD"),
    "MRQ": ("pfet", "Q", "CK", "VDDD", "VDDD"),
    "MCP": ("nfet", "VSS", "P", "VSS", "VSS"),
    "MCQ": ("nfet", "VSS", "Q", "VSS", "VSS"),
    "MB1N": ("nfet", "CLKB", "CLK", "VSS", "VSS"),
    "MB1P": ("pfet", "CLKB", "CLK", "VDDD", "VDDD"),
    "MB2N": ("nfet", "CK", "CLKB", "VSS", "VSS"),
    "MB2P": ("pfet", "CK", "CLKB", "VDDD", "VDDD"),
    "MIXN": ("nfet", "XB", "X", "VSS", "VSS"),
    "MIXP": ("pfet", "XB", "X", "VDDD", "VDDD"),
    "MIYN": ("nfet", "YB", "Y", "VSS", "VSS"),
    "MIYP": ("pfet", "YB", "Y", "VDDD", "VDDD"),
    "MSAN1": ("nfet", "OUTP", "YB", "VSS", "VSS"),
    "MSAN2": ("nfet", "OUTP", "OUTN", "VSS", "VSS"),
    "MSAP1": ("pfet", "NA", "YB", "VDDD", "VDDD"),
    "MSAP2": ("pfet", "OUTP", "OUTN", "NA", "VDDD"),
    "MSBN1": ("nfet", "OUTN", "XB", "VSS", "VSS"),
    "MSBN2": ("nfet", "OUTN", "OUTP", "VSS", "VSS"),
    "MSBP1": ("pfet", "NB", "XB", "VDDD", "VDDD"),
    "MSBP2": ("pfet", "OUTN", "OUTP", "NB", "VDDD"),
}
PORTS = ["INP", "INN", "CLK", "OUTP", "OUTN", "VDDD", "VSS"]
KEYS = ("kind", "w", "l", "fingers", "d", "g", "s", "b")

# Left (P, X) half and its mirror image on the right
MIRROR = {"MLNX": "MLNY", "MRX": "MRY", "MRP": "MRQ", "MCP": "MCQ", "MIXN": "MIYN", "MIXP": "MIYP",
          "MSBN1": "MSAN1", "MSBN2": "MSAN2", "MSBP1": "MSAP1", "MSBP2": "MSAP2"}
PAIRS = {"MIP": "MIN", "MLPX": "MLPY"}   # common-centroid pairs, device A first
NETS = {"X": "Y", "P": "Q", "XB": "YB", "INP": "INN", "OUTN": "OUTP", "NB": "NA"}
NETS.update({right: left for left, right in list(NETS.items())})

# Logic columns of each half from the centre out: (pfet, nfet)
COLUMNS = (("MIXP", "MIXN"), ("MSBP1", "MSBN1"), ("MSBP2", "MSBN2"))

# FLOORPLAN, nm
ROW_GAP = 400          # between device rows in one well
CENTRE_GAP = 600       # between devices that face across the axis
IMPLANT_SPACE = 400    # between implants that do not merge (nsd.2, psd.2: 380 nm)
SPINE = 200            # met2 risers
SPINE_CLEAR = 450      # riser to another met2 line that carries via pads
TRACK = 300            # met3
TRACK_PITCH = 640
WIRE = 260             # met1 jumpers and branches, as tall as a via1 pad
RING_MARGIN = 300      # content to a ring's inner box
PIN_LENGTH = 600
# A strap under each pair's outer gate row (GB) stands in for the diffusion beside the inner row (GA),
# so that the two gate nets see alike neighbours. The distance is set from the extracted
# capacitances: at 900 nm under GB, INP/INN and X/Y agree within 1 %.
SHIELD_REACH = 900
# The right resets are copies of the left ones, so their CK gate contacts lie outward of the Y and
# Q risers, where the left ones lie inward of X and P. The right CK drop therefore sits this far
# nearer the Y riser than its mirror image, which the extracted capacitances put within 2 aF of
# equal for CK to X and Y and to P and Q.
DROP_OFFSET = 200


# SIZES

def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TechError(f"{what} {value!r} is not a number")
    return value


def read_devices(sizing):
    """Sizes by device as (kind, W per finger um, L um, fingers); raises TechError before anything is drawn."""
    try:
        comparator = sizing["comparator"]
        devices = comparator["devices"]
    except (KeyError, TypeError):
        raise TechError("sizing has no comparator devices (comparator.devices)") from None
    if not isinstance(devices, dict):
        raise TechError("comparator.devices is not a table of devices")
    ports = comparator.get("ports")
    if ports is None:
        raise TechError("sizing has no comparator ports")
    if list(ports) != PORTS:
        raise TechError(f"comparator ports {' '.join(map(str, ports))}; the layout draws {' '.join(PORTS)}")
    extra = sorted(set(devices) - set(TOPOLOGY))
    if extra:
        raise TechError(f"sizing has devices the layout does not draw: {', '.join(extra)}")

    sizes = {}
    for name, expected in TOPOLOGY.items():
        if name not in devices:
            raise TechError(f"sizing has no device {name}")
        entry = devices[name]
        missing = [key for key in KEYS if key not in entry]
        if missing:
            raise TechError(f"device {name} has no {', '.join(missing)}")
        found = tuple(entry[key] for key in ("kind", "d", "g", "s", "b"))
        if found != expected:
            raise TechError(f"device {name} is {' '.join(map(str, found))}; "
                            f"the layout draws {' '.join(expected)} (kind d g s b)")
        fingers = entry["fingers"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise TechError(f"device {name}: fingers {fingers!r} is not a whole number of one or more")
        width = nm(_number(entry["w"], f"device {name}: W"))
        if width % fingers or (width // fingers) % GRID_NM:
            raise TechError(f"device {name}: W {entry['w']} um over {fingers} fingers is off the "
                            f"{GRID_NM} nm manufacturing grid")
        length = _number(entry["l"], f"device {name}: L")
        sizes[name] = (entry["kind"], width // fingers / 1000, length, fingers)

    for left, right in list(MIRROR.items()) + list(PAIRS.items()):
        if sizes[left][1:] != sizes[right][1:]:
            raise TechError(f"{left} and {right} differ in size; the two halves must mirror")
    return sizes


def flip(plan):
    """The same device mirrored left to right inside its outline."""
    width = plan.width

    def mirrored(box):
        return [[width - box[1][0], box[0][1]], [width - box[0][0], box[1][1]]]

    changes = {"shapes": [(layer, mirrored(box)) for layer, box in plan.shapes],
               "pins": {name: mirrored(box) for name, box in plan.pins.items()},
               "diffusion": mirrored(plan.diffusion),
               "abutment": (width - plan.abutment[1], width - plan.abutment[0])}
    if hasattr(plan, "channels"):
        changes["channels"] = [(device, mirrored(box)) for device, box in plan.channels]
    return replace(plan, **changes)


def device_plans(sizes):
    plans = {}
    for name, (kind, w, l, fingers) in sizes.items():
        if name in PAIRS:
            plans[name] = diff_pair.plan(kind, w, l, fingers)
        elif name not in PAIRS.values():
            plans[name] = mos.plan(kind, w, l, fingers)
    return plans


# DRAWING

def centre(box):
    return ((box[0][0] + box[1][0]) // 2, (box[0][1] + box[1][1]) // 2)


def mirror_box(box):
    return [[-box[1][0], box[0][1]], [-box[0][0], box[1][1]]]


def even(value):
    """Down to a multiple of two grid steps, so that a centred shape stays on the grid."""
    return (int(value) // (2 * GRID_NM)) * 2 * GRID_NM


@dataclass
class Placed:
    plan: object
    x: int
    y: int
    side: str
    pins: dict

    def layer_box(self, layer):
        """Extent of one layer of the device, drawn."""
        boxes = [box for name, box in self.plan.shapes if name == layer]
        if not boxes:
            return None
        x0 = min(box[0][0] for box in boxes)
        x1 = max(box[1][0] for box in boxes)
        y0 = min(box[0][1] for box in boxes)
        y1 = max(box[1][1] for box in boxes)
        if self.side == "bottom":
            y0, y1 = self.plan.height - y1, self.plan.height - y0
        return [[self.x + x0, self.y + y0], [self.x + x1, self.y + y1]]


class Cell:
    """A laygo2 design that, while both is set, draws every shape and label on both halves."""

    def __init__(self, name):
        self.design = lo.Design(name=name, libname="domino")
        self.both = False

    def boxes(self, box):
        return [box, mirror_box(box)] if self.both else [box]

    def rect(self, layer, x0, y0, x1, y1):
        for box in self.boxes([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]):
            draw_rect(self.design, box, layer)

    def wire(self, layer, x0, y0, x1, y1, width):
        """A straight wire of width from one point to another, along x or y."""
        half = width // 2
        if y0 == y1:
            self.rect(layer, x0, y0 - half, x1, y0 + half)
        elif x0 == x1:
            self.rect(layer, x0 - half, y0, x0 + half, y1)
        else:
            raise TechError(f"{layer} wire from ({x0}, {y0}) to ({x1}, {y1}) is not straight")

    def via1(self, x, y):
        """via1 with its met1 ends along x, for straps, and its met2 ends along y, for risers."""
        spec = contacts.contact("via1")
        half = spec.size // 2
        self.rect("via", x - half, y - half, x + half, y + half)
        self.rect("met1", x - half - spec.below_end, y - half - spec.below_all,
                  x + half + spec.below_end, y + half + spec.below_all)
        self.rect("met2", x - half - spec.above_all, y - half - spec.above_end,
                  x + half + spec.above_all, y + half + spec.above_end)

    def via2(self, x, y):
        spec = contacts.contact("via2")
        half = spec.size // 2
        self.rect("via2", x - half, y - half, x + half, y + half)
        self.rect("met2", x - half - spec.below_all, y - half - spec.below_end,
                  x + half + spec.below_all, y + half + spec.below_end)
        self.rect("met3", x - half - spec.above_all, y - half - spec.above_all,
                  x + half + spec.above_all, y + half + spec.above_all)

    def label(self, layer, x, y, net):
        points = [(x, y, net)] + ([(-x, y, NETS.get(net, net))] if self.both else [])
        for px, py, name in points:
            self.design.append(lo.Text(xy=np.array([px, py]), layer=[layer, "label"], text=name))

    def place(self, name, plan, x, y, side):
        draw = diff_pair.draw if name in PAIRS else mos.draw
        pins = draw(self.design, plan, origin=(x, y), gate_side=side, prefix=f"{name}_")
        return Placed(plan, x, y, side, pins)

    def place_mirrored(self, name, plan, x, y, side):
        """The left device at x and its mirror image on the right; returns both."""
        left = self.place(name, plan, x, y, side)
        right = self.place(MIRROR[name], flip(plan), -x - plan.width, y, side)
        return left, right


def strap_via(cell, strap, x, outward):
    """A via1 on a device strap at x, moved off the strap's neighbour; returns the via's y.

    The primitives' straps are 230 nm tall with a neighbour 140 nm away, below a 260 nm via pad,
    so the pad overhangs on the free side only: upwards for outward +1, downwards for -1.
    """
    y = (strap[0][1] + strap[1][1]) // 2
    spec = contacts.contact("via1")
    extra = spec.size + 2 * spec.below_all - (strap[1][1] - strap[0][1])
    offset = 0
    if extra > 0:
        offset = outward * (-(-extra // 2))
        offset = -(-abs(offset) // GRID_NM) * GRID_NM * (1 if offset > 0 else -1)
    cell.via1(x, y + offset)
    return y + offset


def reach(cell, strap, x, pad=160):
    """Lengthen a met1 strap along x so that a via pad at x lies on it."""
    (x0, y0), (x1, y1) = strap
    if x - pad < x0:
        cell.rect("met1", x - pad, y0, x0 + 10, y1)
    if x + pad > x1:
        cell.rect("met1", x1 - 10, y0, x + pad, y1)


# BUILD

def beside(abutted, plan, wanted, neighbour):
    """x of a device left of a neighbour whose outline starts at neighbour.

    Abutted, its implant merges with the neighbour's. Where its drain must land at wanted or further
    out, it moves out, and at least IMPLANT_SPACE from the neighbour.
    """
    offset = centre(plan.pins["d"])[0]
    if abutted + offset <= wanted:
        return abutted
    x = wanted - offset
    return min(x, neighbour - IMPLANT_SPACE - plan.width)


@dataclass
class Column:
    """One pfet above one nfet, their drains on one riser at x."""
    pfet: str
    nfet: str
    p: object
    n: object
    x: int = 0

    @property
    def offsets(self):
        return centre(self.p.pins["d"])[0], centre(self.n.pins["d"])[0]

    def span(self, x):
        dp, dn = self.offsets
        return min(x - dp, x - dn), max(x - dp + self.p.width, x - dn + self.n.width)


def place_column(column, inner, direction):
    """Riser x of a column whose inner edge is at inner; direction -1 grows to the left."""
    low, high = column.span(0)
    return inner - high if direction < 0 else inner - low


def gate_join(cell, top, bottom):
    """met1 from a pfet's gate strap up to the nfet's gate strap above it; returns its centre x."""
    x0 = max(top[0][0], bottom[0][0])
    x1 = min(top[1][0], bottom[1][0])
    if x1 - x0 < WIRE:
        x0, x1 = min(top[0][0], bottom[0][0]), max(top[1][0], bottom[1][0])
    cell.rect("met1", x0, top[0][1], x1, bottom[1][1])
    return (x0 + x1) // 2


def supply_drop(cell, s, d, target_y):
    """met1 from a source strap straight to a supply band, beside the drain strap."""
    gap = rule_nm("m1.2")
    pieces = []
    if s[0][0] < d[0][0] - gap:
        pieces.append((s[0][0], min(s[1][0], d[0][0] - gap)))
    if s[1][0] > d[1][0] + gap:
        pieces.append((max(s[0][0], d[1][0] + gap), s[1][0]))
    pieces = [(x0, x1) for x0, x1 in pieces if x1 - x0 >= 200]
    if not pieces:
        raise TechError("a source strap has no room beside its drain for a supply drop")
    for x0, x1 in pieces:
        cell.rect("met1", x0, min(s[0][1], target_y), x1, max(s[1][1], target_y))


def build(sizing):
    sizes = read_devices(sizing)
    plans = device_plans(sizes)
    cell = Cell("comparator")
    via1 = contacts.contact("via1")
    pad1 = via1.size // 2 + via1.below_end   # met1 pad half-length along a strap
    clear = 65                                # pad corner to a neighbouring strap, diagonally

    # PLACEMENT IN X
    # Risers near the axis, from the centre out: CK and TAIL on it, the tail's and the pfet pair's
    # source stubs, the cross-coupling stubs, the pfet pair's gate rows out to met3, then X and P.
    latch_p, pair = plans["MLPX"], plans["MIP"]
    tail, latch_n, cap = plans["MT"], plans["MLNX"], plans["MCP"]
    if sizes["MT"][3] % 2:
        raise TechError(f"MT has {sizes['MT'][3]} fingers; the tail sits on the axis and needs an even count")
    x_lp, x_pair, x_mt = -(latch_p.width // 2), -(pair.width // 2), -(tail.width // 2)
    x_supply = SPINE_CLEAR
    if x_mt + tail.pins["s"][1][0] < x_supply + pad1:
        raise TechError("MT's source strap is too short for its VSS stubs beside the axis")
    gate_end = x_mt + tail.pins["g"][1][0]
    x_cross = -max(2 * SPINE_CLEAR, gate_end + rule_nm("m1.2") + pad1)
    x_row = x_cross - SPINE_CLEAR

    # R4: resets beside the pfet pair, drains outward, moved out where a riser must land further out
    mrx, mrp = flip(plans["MRX"]), flip(plans["MRP"])
    d_latch = centre(latch_n.pins["d"])[0]
    wanted_x = min(x_row - SPINE_CLEAR, x_mt - IMPLANT_SPACE - latch_n.width + d_latch)
    x_mrx = beside(x_lp + latch_p.abutment[0] - mrx.abutment[1], mrx, wanted_x, x_lp)
    x_x = x_mrx + centre(mrx.pins["d"])[0]           # X riser; Y mirrored
    # The P via sits on DA beyond the ends of its neighbours, the source strap and DB.
    s_end = x_pair + max(pair.pins["s"][1][0], pair.pins["db"][1][0])
    wanted_p = min(x_x - SPINE_CLEAR, -(s_end + clear + pad1))
    x_mrp = beside(x_mrx + mrx.abutment[0] - mrp.abutment[1], mrp, wanted_p, x_mrx)
    x_p = x_mrp + centre(mrp.pins["d"])[0]           # P riser; Q mirrored
    x_in = x_p - SPINE_CLEAR

    # R3: latch nfets with their drains under the X and Y risers; R1: capacitor gates under P and Q
    x_mlnx = x_x - d_latch
    x_mcp = min(x_p - centre(cap.pins["g"])[0], -CENTRE_GAP // 2 - cap.width)

    # PLACEMENT IN Y, bottom up
    y_r1 = 0
    y_r2 = y_r1 + cap.height + ROW_GAP + SHIELD_REACH
    # A TAIL strap beyond DB gives Q the neighbours P has between the source strap and DB.
    strap_space = pair.pins["da"][0][1] - pair.pins["db"][1][1]
    strap_height = pair.pins["db"][1][1] - pair.pins["db"][0][1]
    y_shield = y_r2 + pair.height + strap_space
    y_r3 = y_shield + strap_height + ROW_GAP
    r3_top = y_r3 + max(tail.height, latch_n.height)
    iso_left = min(x_mcp, x_in - pad1, x_pair, x_mlnx, x_p - pad1) - RING_MARGIN
    iso = [[iso_left, y_r1 - RING_MARGIN], [-iso_left, r3_top + RING_MARGIN]]
    iso_top = iso[1][1] + guard_ring.ring_width("p")
    nwell_bottom = iso_top + 10   # clear of the p+ tap by difftap.11 past the ring's psdm

    def well_low(plan):
        return plan.height - max(box[1][1] for layer, box in plan.shapes if layer == "nwell")

    ring_met1_top = iso[1][1] + guard_ring.default_clearance("p") + guard_ring.tap_width()
    y_r4 = max(ring_met1_top + ROW_GAP + SHIELD_REACH, nwell_bottom - min(well_low(mrx), well_low(latch_p)))
    r4_top = y_r4 + max(mrx.height, mrp.height, latch_p.height)

    # DEVICES OF THE STRONGARM
    mip = cell.place("MIP", pair, x_pair, y_r2, "bottom")
    mt = cell.place("MT", tail, x_mt, y_r3, "top")
    mlp = cell.place("MLPX", latch_p, x_lp, y_r4, "bottom")
    mlnx, _ = cell.place_mirrored("MLNX", latch_n, x_mlnx, y_r3, "top")
    mcp, _ = cell.place_mirrored("MCP", cap, x_mcp, y_r1, "top")
    mrx_at = cell.place("MRX", mrx, x_mrx, y_r4, "bottom")
    mrp_at = cell.place("MRP", mrp, x_mrp, y_r4, "bottom")
    # The right resets are copies of the left ones, not mirror images, with their drains on the
    # mirrored risers. Magic gives the leftmost dummy of a diffusion more junction area than the
    # rightmost, so mirrored strips with a dummy on P and X extract P and X heavier than Q and Y.
    mry_at = cell.place("MRY", mrx, -x_x - centre(mrx.pins["d"])[0], y_r4, "bottom")
    mrq_at = cell.place("MRQ", mrp, -x_p - centre(mrp.pins["d"])[0], y_r4, "bottom")
    x_mrq_end = -x_p - centre(mrp.pins["d"])[0] + mrp.width
    # The shifted right resets leave a gap in the implant beside the pfet pair, too narrow for psd.2.
    implant = [mlp.layer_box("psdm"), mry_at.layer_box("psdm")]
    cell.rect("psdm", implant[0][1][0] - 10, max(box[0][1] for box in implant),
              implant[1][0][0] + 10, min(box[1][1] for box in implant))
    p_ring = guard_ring.draw(cell.design, iso, "p", "VSS", prefix="iso_")

    # TAIL: pair source and shield to the tail drain, on the axis
    s2 = mip.pins["s"]
    shield = [[s2[0][0], y_shield], [s2[1][0], y_shield + strap_height]]
    cell.rect("met1", shield[0][0], shield[0][1], shield[1][0], shield[1][1])
    strap_via(cell, shield, 0, 1)
    gb2 = mip.pins["gb"]
    under = [[gb2[0][0], gb2[0][1] - SHIELD_REACH], [gb2[1][0], gb2[1][1] - SHIELD_REACH]]
    cell.rect("met1", under[0][0], under[0][1], under[1][0], under[1][1])
    y_under = strap_via(cell, under, 0, -1)
    y_s = strap_via(cell, mip.pins["s"], 0, -1)
    cell.wire("met2", 0, y_under, 0, y_s, SPINE)
    y_d = strap_via(cell, mt.pins["d"], 0, -1)
    cell.wire("met2", 0, y_s, 0, y_d, SPINE)
    cell.label("met2", 0, (y_s + y_d) // 2, "TAIL")

    # VSS: tail source up to the ring's top band either side of its gate, capacitors down to the bottom band
    cell.both = True
    y_band = centre(p_ring["top"])[1]
    y_low = strap_via(cell, mt.pins["s"], x_supply, 1)
    cell.via1(x_supply, y_band)
    cell.wire("met2", x_supply, y_low, x_supply, y_band, SPINE)
    s, d = mcp.pins["s"], mcp.pins["d"]
    cell.rect("met1", min(s[0][0], d[0][0]), p_ring["bottom"][0][1], max(s[1][0], d[1][0]), s[1][1])
    cell.both = False

    # P RISER: capacitor gate, pair drain, latch source, reset drain; Q mirrored
    da, db = mip.pins["da"], mip.pins["db"]
    cell.rect("met1", x_p - pad1, da[0][1], da[0][0] + 10, da[1][1])
    cell.rect("met1", db[1][0] - 10, db[0][1], -x_p + pad1, db[1][1])
    cell.via1(x_p, centre(da)[1])
    cell.via1(-x_p, centre(db)[1])
    cell.both = True
    reach(cell, mcp.pins["g"], x_p)
    y_p0 = centre(mcp.pins["g"])[1]
    cell.via1(x_p, y_p0)
    reach(cell, mlnx.pins["s"], x_p)
    cell.via1(x_p, centre(mlnx.pins["s"])[1])
    y_p1 = strap_via(cell, mrp_at.pins["d"], x_p, 1)
    cell.wire("met2", x_p, y_p0, x_p, y_p1, SPINE)
    cell.label("met2", x_p, (y_p0 + y_p1) // 2, "P")
    cell.both = False

    # INPUTS: gate rows out past the P and Q risers, up to met3 at one height
    ga, gb = mip.pins["ga"], mip.pins["gb"]
    y_in = even((centre(ga)[1] + centre(gb)[1]) // 2)
    cell.rect("met1", x_in - pad1, ga[0][1], ga[0][0] + 10, ga[1][1])
    cell.rect("met1", gb[1][0] - 10, gb[0][1], -x_in + pad1, gb[1][1])
    for x, row in ((x_in, ga), (-x_in, gb)):
        cell.via1(x, centre(row)[1])
        cell.wire("met2", x, centre(row)[1], x, y_in, SPINE)
        cell.via2(x, y_in)

    # LATCH PFET PAIR: drains out to the X and Y risers on met3, sources up on met2
    da4, db4, s4 = mlp.pins["da"], mlp.pins["db"], mlp.pins["s"]
    x_out = even(min(s4[0][0], db4[0][0]) - clear - pad1 - 20)
    cell.rect("met1", x_out - pad1, da4[0][1], da4[0][0] + 10, da4[1][1])
    cell.rect("met1", db4[1][0] - 10, db4[0][1], -x_out + pad1, db4[1][1])
    for x, strap, riser in ((x_out, da4, x_x), (-x_out, db4, -x_x)):
        y = centre(strap)[1]
        cell.via1(x, y)
        cell.via2(x, y)
        cell.via2(riser, y)
        cell.wire("met3", x, y, riser, y, TRACK)

    # CROSS-COUPLED GATES
    # Each latch nfet gate rises to the pfet pair's gate row of its net, and each row goes out on
    # met3 to its riser: GB (X) to the left, GA (Y) to the right, mirror images one row apart.
    g_a, g_b = mlp.pins["ga"], mlp.pins["gb"]
    cell.both = True
    reach(cell, mlnx.pins["g"], x_cross)
    cell.both = False
    y_gn = centre(mlnx.pins["g"])[1]
    y_gp = max(centre(g_a)[1], centre(g_b)[1])
    for x, row in ((x_cross, g_a), (-x_cross, g_b)):
        reach(cell, row, x)
        cell.via1(x, y_gn)
        cell.via1(x, centre(row)[1])
        cell.wire("met2", x, y_gn, x, y_gp, SPINE)
    # Both rows rise on met2 to one met3 height, on stubs of one length, so that X and Y see alike
    # neighbours on their way out. At the rows' own heights the tracks were a row apart, and the one
    # nearer the CK tracks below took about 50 aF more from CK.
    y_low = min(centre(g_a)[1], centre(g_b)[1])
    # The height stays a pitch below the drain tracks, which come down with narrow pfet fingers.
    y_out = min(y_gp + TRACK_PITCH, min(centre(da4)[1], centre(db4)[1]) - TRACK_PITCH)
    for x, row, riser in ((x_row, g_b, x_x), (-x_row, g_a, -x_x)):
        reach(cell, row, x)
        cell.via1(x, centre(row)[1])
        cell.wire("met2", x, y_low, x, y_out, SPINE)
        cell.via2(x, y_out)
        cell.via2(riser, y_out)
        cell.wire("met3", x, y_out, riser, y_out, TRACK)

    # RESET GATES: joined on met1 in each half, down to a met3 track below R4 and in to the axis
    # Each half's join spans its own gates and the mirror image of the other half's.
    cell.both = True
    g_rp, g_rx = mrp_at.pins["g"], mrx_at.pins["g"]
    straps = [g_rp, g_rx, mirror_box(mrq_at.pins["g"]), mirror_box(mry_at.pins["g"])]
    cell.rect("met1", min(box[0][0] for box in straps), g_rp[0][1], max(box[1][0] for box in straps), g_rp[1][1])
    x_drop = even((x_p + x_x) // 2)
    y_join = centre(g_rp)[1]
    # Two pitches below the pair's lower gate row, which carries X alone, so that the tracks couple
    # to X and Y alike.
    y_ck = min(centre(g_a)[1], centre(g_b)[1]) - 2 * TRACK_PITCH
    cell.both = False
    for x in (x_drop, -x_drop - DROP_OFFSET):
        cell.via1(x, y_join)
        cell.wire("met2", x, y_join, x, y_ck, SPINE)
        cell.via2(x, y_ck)
        cell.wire("met3", x, y_ck, 0, y_ck, TRACK)
    cell.via2(0, y_ck)
    y_tail_gate = centre(mt.pins["g"])[1]
    cell.via1(0, y_tail_gate)

    # DEEP N-WELL RING, with the n-well of R4 joined to its top side
    reach_p = guard_ring.ring_width("p")
    left = min(iso[0][0] - reach_p, x_mrp - RING_MARGIN, -x_mrq_end - RING_MARGIN)
    dnw_inner = [[left, iso[0][1] - reach_p], [-left, r4_top + RING_MARGIN]]
    dnw = deep_nwell.draw(cell.design, dnw_inner, "VDDD", prefix="core_")
    hole = dnw["hole"]
    cell.rect("nwell", hole[0][0] - 100, nwell_bottom, hole[1][0] + 100, hole[1][1] + 100)
    band = dnw["top"]

    # VDDD of R4: reset sources straight up on met1, the pair's source on met2 either side of the axis
    for reset in (mrx_at, mrp_at, mry_at, mrq_at):
        supply_drop(cell, reset.pins["s"], reset.pins["d"], band[0][1] + 10)
    cell.both = True
    x_vdd = -x_supply
    gb4 = mlp.pins["gb"]
    under = [[gb4[0][0], gb4[0][1] - SHIELD_REACH], [gb4[1][0], gb4[1][1] - SHIELD_REACH]]
    cell.rect("met1", under[0][0], under[0][1], under[1][0], under[1][1])
    y_low = strap_via(cell, under, x_vdd, -1)
    strap_via(cell, s4, x_vdd, -1)
    cell.via1(x_vdd, centre(band)[1])
    cell.wire("met2", x_vdd, y_low, x_vdd, centre(band)[1], SPINE)
    cell.both = False

    # LOGIC ROWS ABOVE THE RING: L1 pfets (gates up), L2 nfets (gates down)
    y_l1 = band[1][1] + 200
    clock = [Column("MB1P", "MB1N", plans["MB1P"], plans["MB1N"]),
             Column("MB2P", "MB2N", plans["MB2P"], plans["MB2N"])]
    sides = [Column(p, n, flip(plans[p]), flip(plans[n])) for p, n in COLUMNS]
    clock[0].x = place_column(clock[0], -CENTRE_GAP // 2, -1)
    clock[1].x = place_column(clock[1], CENTRE_GAP // 2, 1)
    widths = [column.span(0)[1] - column.span(0)[0] for column in clock]
    inner = -(CENTRE_GAP // 2 + max(widths) + ROW_GAP)
    x_shield = even(-(CENTRE_GAP // 2 + max(widths) + ROW_GAP // 2))
    if x_x > x_shield - SPINE_CLEAR:
        raise TechError(f"the X riser (x {x_x} nm) is less than {SPINE_CLEAR} nm outward of the clock "
                        f"buffer's shield (x {x_shield} nm); the clock buffer is too wide for the latch below")
    for index, column in enumerate(sides):
        column.x = place_column(column, inner, -1)
        if index == 0:
            # The X riser rises inward of the inverter's riser, so that its jumper to the inverter's
            # gate crosses no other column. A wide tail puts the riser further out, and the column
            # and those outward of it move out with it.
            excess = column.x - (x_x - SPINE_CLEAR)
            if excess > 0:
                column.x -= -(-excess // (2 * GRID_NM)) * 2 * GRID_NM
        inner = column.span(column.x)[0] - ROW_GAP

    l1_height = max(column.p.height for column in clock + sides)
    l2_height = max(column.n.height for column in clock + sides)
    l1_top = y_l1 + l1_height
    t1 = l1_top + 300
    t2 = t1 + 400
    y_l2 = t1 + TRACK_PITCH + 450
    l2_top = y_l2 + l2_height

    placed = {}

    def draw_column(column, mirrored):
        dp, dn = column.offsets
        if mirrored:
            top, _ = cell.place_mirrored(column.pfet, column.p, column.x - dp, y_l1, "top")
            bottom, _ = cell.place_mirrored(column.nfet, column.n, column.x - dn, y_l2, "bottom")
        else:
            top = cell.place(column.pfet, column.p, column.x - dp, y_l1, "top")
            bottom = cell.place(column.nfet, column.n, column.x - dn, y_l2, "bottom")
        placed[column.pfet], placed[column.nfet] = top, bottom

    for column in clock:
        draw_column(column, False)
    for column in sides:
        draw_column(column, True)

    # Implant and well fills across each logic row
    spans = [column.span(column.x) for column in clock + sides]
    low_x = min(min(a, -b) for a, b in spans)
    for row, layer in (("p", "psdm"), ("n", "nsdm")):
        boxes = [placed[getattr(column, "pfet" if row == "p" else "nfet")].layer_box(layer) for column in clock + sides]
        y0 = max(box[0][1] for box in boxes)
        y1 = min(box[1][1] for box in boxes)
        cell.rect(layer, low_x, y0, -low_x, y1)
    wells = [placed[column.pfet].layer_box("nwell") for column in clock + sides]
    cell.rect("nwell", low_x - 200, dnw["outline"][1][1] - 200, -low_x + 200, max(box[1][1] for box in wells))

    outer_inner = [[min(dnw["outline"][0][0], low_x - 400) - RING_MARGIN, dnw["outline"][0][1] - RING_MARGIN],
                   [max(dnw["outline"][1][0], -low_x + 400) + RING_MARGIN, l2_top + RING_MARGIN]]
    outer = guard_ring.draw(cell.design, outer_inner, "p", "VSS", prefix="outer_")
    edge = outer["outline"]

    def column_pins(column):
        return placed[column.pfet].pins, placed[column.nfet].pins

    # Supplies: pfet sources down to the deep n-well ring, nfet sources up to the outer ring
    cell.both = True
    for column in sides:
        p_pins, n_pins = column_pins(column)
        if TOPOLOGY[column.pfet][3] == "VDDD":
            supply_drop(cell, p_pins["s"], p_pins["d"], band[1][1] - 10)
        supply_drop(cell, n_pins["s"], n_pins["d"], outer["top"][0][1] + 10)
    cell.both = False
    for column in clock:
        p_pins, n_pins = column_pins(column)
        supply_drop(cell, p_pins["s"], p_pins["d"], band[1][1] - 10)
        supply_drop(cell, n_pins["s"], n_pins["d"], outer["top"][0][1] + 10)

    # Gates of each column joined across the channel
    joins = {}
    for column in clock:
        p_pins, n_pins = column_pins(column)
        joins[column.pfet] = gate_join(cell, p_pins["g"], n_pins["g"])
    cell.both = True
    for column in sides:
        p_pins, n_pins = column_pins(column)
        joins[column.pfet] = gate_join(cell, p_pins["g"], n_pins["g"])
    cell.both = False

    # Drain risers of each column, pfet drain up to the nfet drain
    def riser(column, top=None):
        p_pins, n_pins = column_pins(column)
        y0 = strap_via(cell, p_pins["d"], column.x, -1)
        y1 = strap_via(cell, n_pins["d"], column.x, 1)
        cell.wire("met2", column.x, y0, column.x, top if top is not None else y1, SPINE)
        return y0, y1

    riser(clock[0])
    y_ckd, _ = riser(clock[1])
    cell.label("met2", clock[0].x, t2, "CLKB")
    cell.both = True
    riser(sides[0])
    riser(sides[2], top=edge[1][1])
    cell.label("met2", sides[0].x, t2 + 300, "XB")
    cell.both = False

    # CK: from the second inverter's drain row in to the axis, down to the tail gate
    cell.wire("met2", clock[1].x, y_ckd, 0, y_ckd, SPINE)
    cell.wire("met2", 0, y_tail_gate, 0, y_ckd, SPINE)
    cell.label("met2", 0, y_ck, "CK")

    # CLK in from the top edge to the first inverter's gates; CLKB on to the second inverter's gates
    cell.rect("met1", joins["MB1P"] - WIRE // 2, t1 - WIRE // 2, 0, t1 + WIRE // 2)
    cell.via1(0, t1)
    cell.wire("met2", 0, t1, 0, edge[1][1], SPINE)
    # CLKB leaves its riser on met2 towards the axis, clear of the first inverter's gate join.
    x_clkb = clock[0].x + SPINE_CLEAR
    cell.wire("met2", clock[0].x, t2, x_clkb, t2, SPINE)
    cell.via1(x_clkb, t2)
    cell.rect("met1", x_clkb - pad1, t2 - WIRE // 2, joins["MB2P"] + WIRE // 2, t2 + WIRE // 2)

    # Shields between the clock buffer and the output inverters
    # VDDD strips on met1 and met2 in each gap between the two, so that X and Y do not see the
    # buffer's unmirrored gates and drains (CLK left, CK right).
    cell.both = True
    cell.wire("met1", x_shield, band[1][1] - 10, x_shield, l2_top, SPINE)
    cell.via1(x_shield, centre(band)[1])
    cell.wire("met2", x_shield, centre(band)[1], x_shield, l2_top, SPINE)
    cell.both = False

    # X and Y risers on up to the channel and into the output inverters' gates
    cell.both = True
    y_x0 = strap_via(cell, mlnx.pins["d"], x_x, -1)
    strap_via(cell, mrx_at.pins["d"], x_x, 1)
    cell.wire("met2", x_x, y_x0, x_x, t1, SPINE)
    cell.via1(x_x, t1)
    cell.rect("met1", min(joins["MIXP"], x_x), t1 - WIRE // 2, max(joins["MIXP"], x_x), t1 + WIRE // 2)
    cell.label("met2", x_x, (y_x0 + t1) // 2, "X")

    # XB into the SR latch's set gates
    cell.via1(joins["MSBP1"], t2)
    cell.wire("met2", sides[0].x, t2, joins["MSBP1"], t2, SPINE)

    # NB: series node of the NOR's pfets, on met1
    p1, p2 = placed["MSBP1"].pins, placed["MSBP2"].pins
    d1, s2, d2 = p1["d"], p2["s"], p2["d"]
    space = rule_nm("m1.2")
    x_up0 = max(s2[0][0], d2[1][0] + space) if s2[0][0] > d2[0][0] else s2[0][0]
    x_up1 = s2[1][0] if s2[0][0] > d2[0][0] else min(s2[1][0], d2[0][0] - space)
    cell.rect("met1", min(d1[0][0], x_up0), d1[0][1], max(d1[1][0], x_up1), d1[1][1])
    cell.rect("met1", x_up0, d1[0][1], x_up1, s2[1][1])
    cell.label("met1", (x_up0 + x_up1) // 2, s2[0][1] + 100, "NB")

    # OUTN: the reset nfet's drain across to the output riser
    n1 = placed["MSBN1"].pins["d"]
    y_n1 = strap_via(cell, n1, sides[1].x, 1)
    cell.wire("met2", sides[1].x, y_n1, sides[2].x, y_n1, SPINE)
    cell.both = False

    # OUTP and OUTN across the axis to the other NOR's second gate
    for track, source, join in ((t1, -sides[2].x, joins["MSBP2"]), (t1 + TRACK_PITCH, sides[2].x, -joins["MSBP2"])):
        land = join + (250 if join < 0 else -250)
        cell.via2(source, track)
        cell.rect("met1", min(join, land) - pad1 + 100, track - WIRE // 2, max(join, land) + pad1 - 100, track + WIRE // 2)
        cell.via1(land, track)
        cell.via2(land, track)
        cell.wire("met3", source, track, land, track, TRACK)

    # VSS AND VDDD
    # The isolated p-well's ring joins the outer ring on met2 under the deep n-well ring; VDDD leaves on met2.
    cell.both = True
    x_tie = even(p_ring["bottom"][0][0] + 1500)
    cell.via1(x_tie, centre(p_ring["bottom"])[1])
    cell.via1(x_tie, centre(outer["bottom"])[1])
    cell.wire("met2", x_tie, edge[0][1], x_tie, centre(p_ring["bottom"])[1], SPINE)
    x_rail = even(dnw["bottom"][0][0] + 800)
    cell.via1(x_rail, centre(dnw["bottom"])[1])
    cell.wire("met2", x_rail, edge[0][1], x_rail, centre(dnw["bottom"])[1], SPINE)
    cell.both = False

    # PINS
    half = SPINE // 2
    pins = {
        "INP": [[edge[0][0], y_in - TRACK // 2], [edge[0][0] + PIN_LENGTH, y_in + TRACK // 2]],
        "INN": [[edge[1][0] - PIN_LENGTH, y_in - TRACK // 2], [edge[1][0], y_in + TRACK // 2]],
        "CLK": [[-half, edge[1][1] - PIN_LENGTH], [half, edge[1][1]]],
        "OUTN": [[sides[2].x - half, edge[1][1] - PIN_LENGTH], [sides[2].x + half, edge[1][1]]],
        "OUTP": [[-sides[2].x - half, edge[1][1] - PIN_LENGTH], [-sides[2].x + half, edge[1][1]]],
        "VDDD": [[x_rail - half, edge[0][1]], [x_rail + half, edge[0][1] + PIN_LENGTH]],
        "VSS": [[x_tie - half, edge[0][1]], [x_tie + half, centre(outer["bottom"])[1]]],
    }
    cell.wire("met3", x_in, y_in, edge[0][0], y_in, TRACK)
    cell.wire("met3", -x_in, y_in, edge[1][0], y_in, TRACK)
    layers = {name: "met3" if name in ("INP", "INN") else "met2" for name in pins}
    add_pins(cell.design, pins, layers)
    return cell.design


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizing", default="build/sizing/sizing.json")
    parser.add_argument("--gds", default="build/gds/comparator.gds")
    args = parser.parse_args()
    sizing = json.loads(Path(args.sizing).read_text())
    try:
        design = build(sizing)
    except TechError as error:
        sys.exit(f"comparator: {error}")
    gds.write(design, args.gds, "comparator")
    print(f"comparator: {args.gds}")


if __name__ == "__main__":
    main()
