"""Common-centroid pair of sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8 on one diffusion, with shorted dummies."""

from dataclasses import dataclass, field
from fractions import Fraction

from domino.tech import TechError, rule_nm
from domino.tech import contacts
from domino.primitives import mos

DEVICES = ("a", "b")
NETS = ("s", "da", "db")   # met1 straps below the diffusion, nearest first


@dataclass(kw_only=True)
class Plan(mos.DiffusionPlan):
    """Devices A and B, gate rows on top (GA nearest) and straps below; pins ga, gb, da, db and s."""
    gates: str          # device of each real gate, left to right
    columns: list       # net of each real source/drain column, left to right
    channels: list = field(default_factory=list)   # (device, gate box over the diffusion)

    def centroid(self, device):
        """Mean of the channel centres of one device, exact, in nm."""
        boxes = [box for name, box in self.channels if name == device]
        if not boxes:
            raise TechError(f"no device {device!r} in the pair; expected a or b")
        x = Fraction(sum(box[0][0] + box[1][0] for box in boxes), 2 * len(boxes))
        y = Fraction(sum(box[0][1] + box[1][1] for box in boxes), 2 * len(boxes))
        return x, y


# PATTERN

def pattern(fingers):
    """Device of each gate and net of each source/drain column, left to right.

    A multiple of 4 fingers is placed as two-finger units A B B A, each unit S-D-S, so both ends
    are source and DA and DB hold equal columns. With whole units, 2 mod 4 fingers cannot keep
    the centroids equal, so single fingers run A B B A instead. Both ends are then DA, and DA
    holds one column more than DB.
    """
    if fingers % 4 == 0:
        units = "abba" * (fingers // 4)
        gates = "".join(unit * 2 for unit in units)
        columns = ["s"]
        for unit in units:
            columns += [f"d{unit}", "s"]
        return gates, columns
    gates = "abba" * (fingers // 2)
    columns = []
    for index in range(len(gates) + 1):
        left = gates[index - 1] if index else gates[0]
        right = gates[index] if index < len(gates) else gates[-1]
        columns.append(f"d{left}" if left == right else "s")
    return gates, columns


# PLAN

def check(kind, w_um, l_um, fingers, dummies):
    """Parameters in nm; raises TechError naming the rule or the reason before anything is drawn."""
    mos._kind(kind)
    fingers = mos._count(fingers, "fingers", 2)
    if fingers % 2:
        raise TechError(f"fingers {fingers} is odd: a common centroid needs an even count on each device")
    return mos.check(kind, w_um, l_um, fingers, dummies)


def plan(kind, w_um, l_um, fingers=4, dummies=1):
    """Check the parameters and lay the pair out; nothing is drawn.

    fingers counts the fingers of each device. Every dummy's gate sits on the terminal beside
    it (s, or da when fingers is 2 mod 4), so that LVS drops it.
    """
    w, l, fingers, dummies = check(kind, w_um, l_um, fingers, dummies)
    gates, nets = pattern(fingers)
    grid = mos._grid(w, l, len(gates) + 2 * dummies + 1)
    gate = contacts.contact("licon_poly")
    mcon = contacts.contact("mcon")
    columns = grid.columns
    first, last = dummies, dummies + len(gates)
    shapes = []

    # DIFFUSION AND SOURCE/DRAIN CONTACTS
    mos._diffusion(shapes, grid)

    # STRAPS BELOW
    # Both drains' li runs down to the lowest strap, so DA and DB see the same li and crossings.
    via_y = mos._strap_rows(NETS)
    lowest = min(via_y.values())
    vias = mos._terminal_columns(shapes, grid, first, nets, via_y, {"s": via_y["s"], "da": lowest, "db": lowest})

    # DA and DB straps span both drains' columns, so they are equally long.
    spans = {"s": vias["s"], "da": vias["da"] + vias["db"], "db": vias["da"] + vias["db"]}
    pins = {name: mos._strap(xs, via_y[name], mcon.size) for name, xs in spans.items()}

    # GATE ROWS ABOVE: GA nearest, then GB with the dummy gates
    row_y = dict(zip(DEVICES, mos._gate_rows(kind, w, grid.stack_top)))
    poly_top = row_y["b"] + grid.cut + gate.below_end

    # Every finger runs up to the GB row, so A and B carry the same poly and cross the other's strap.
    for index in range(columns - 1):
        mos._add(shapes, "poly", grid.gate_x(index), -rule_nm("poly.8"), grid.gate_x(index) + l, poly_top)

    real = {}
    for device in DEVICES:
        indices = [first + index for index, name in enumerate(gates) if name == device]
        real[device] = mos._gate_contacts(shapes, grid, indices, row_y[device], True)
    every = real["a"] + real["b"]
    for device in DEVICES:
        pins[f"g{device}"] = mos._strap(every, row_y[device], grid.cut)

    # The dummies share the GB row, which holds because both patterns end in A gates on each side.
    dummy_y = row_y["b"]
    for indices, outside in ((range(0, first), 0), (range(last, columns - 1), columns - 1)):
        xs = mos._gate_contacts(shapes, grid, list(indices), dummy_y, False)
        every += xs
        mos._tie_dummies(shapes, grid, outside, xs, dummy_y)

    # OUTLINE
    fields, shift = mos._frame(kind, grid, shapes, pins, every, row_y["a"], dummy_y)
    result = Plan(kind=kind, w=w, l=l, fingers=fingers, dummies=dummies, gates=gates, columns=nets,
                  gate_pitch=grid.gate_pitch, **fields)
    result.channels = [(device, shift([[grid.gate_x(first + index), 0], [grid.gate_x(first + index) + l, w]]))
                       for index, device in enumerate(gates)]
    if result.centroid("a") != result.centroid("b"):
        raise TechError(f"common centroid broken: A at {result.centroid('a')}, B at {result.centroid('b')} nm")
    return result


# DRAWING

def draw(design, layout, origin=(0, 0), gate_side="top", prefix=""):
    """Draw a planned pair with its outline's lower left corner at origin; returns met1 pin boxes.

    The boxes are ga and gb (the gates of A and B), da and db (their drains, equally long) and s
    (the common source). gate_side "bottom" mirrors the pair, so the gate rows sit below.
    """
    return mos._draw(design, layout, origin, gate_side, prefix, "diff_pair")


def body_tap(layout, origin=(0, 0), gate_side="top"):
    """Shapes of a body tap beyond the GB row, as mos.body_tap places it beside a device.

    Returns (rects, tap met1 box, outline of pair and tap).
    """
    return mos.body_tap(layout, origin, gate_side)


# STANDALONE CELL

def write_pair(path, kind, w_um, l_um, fingers=4, dummies=1, cellname="diff_pair"):
    """One pair with its body tap and pins GA, GB, DA, DB, S and B; nothing is written if a check fails."""
    layout = plan(kind, w_um, l_um, fingers, dummies)
    return mos._write(path, cellname, layout, draw, {name.upper(): name for name in layout.pins})
