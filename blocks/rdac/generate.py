import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import laygo2.object as lo

sys.path.insert(0, str(Path(__file__).parent))
from taps import OUTPUTS, SEGMENTS, select_pins, tap_kinds  # noqa: E402

from domino import gds, tech  # noqa: E402
from domino.draw import rect, via_stack  # noqa: E402
from domino.primitives import guard_ring, mos, resistor_string  # noqa: E402
from domino.primitives.cap_array import add_pins  # noqa: E402
from domino.tech import TechError  # noqa: E402

# ROUTING, nm
TRACK_WIDTH = 230      # met1 jogs in the channel beside the string
TRACK_PITCH = 500
RISER_WIDTH = 200      # met2 from a tap to its switches' sources
BUS_WIDTH = 300        # met3 output buses, one per device level
GATE_WIDTH = 300       # met4 from a gate or a reference to the cell's edge
STRAP_WIDTH = 400      # met4 joining the two sides of the cell
STRAP_SPACE = 5000     # the two output straps move in opposite directions, so they are kept apart
EDGE_MARGIN = 70       # met1 of a device stays this far inside its outline
RISER_X = 230          # the tap riser, from a column's left edge
GATE_SLOTS = (700, 1400, 2100, 2800)  # x of the met4 risers in a column, from its left edge
RISER_CLEAR = 500      # centre distance between a tap riser and another tap's pin
COLUMN_GAP = 700
LEVEL_GAP = 700
CHANNEL_GAP = 600      # string edge to the first track, and last track to the first row
ROW_GAP = 1500         # n row to the p row's n-ring well
RING_CLEARANCE = 1000
PIN_LENGTH = 600


@dataclass
class Column:
    """One tap's switches, or one power-down switch, at one edge of the string."""
    tap: int
    net: str
    pin_x: int
    rows: dict                      # "n" or "p" -> list of (plan, level name, drain net, gate pin)
    x: int = 0
    width: int = 0
    riser: int = 0


@dataclass
class Edge:
    """Everything on one side of the string, in a frame whose y grows away from the string."""
    name: str
    sign: int
    base: int
    columns: list = field(default_factory=list)
    levels: dict = field(default_factory=dict)    # (row, level) -> y of the device outlines
    heights: dict = field(default_factory=dict)

    def y(self, local):
        return self.base + self.sign * local

    def box(self, x0, y0, x1, y1):
        ya, yb = sorted((self.y(y0), self.y(y1)))
        return [[int(min(x0, x1)), ya], [int(max(x0, x1)), yb]]


# PLANNING

def device_plans(rdac):
    length = rdac["switch_l_um"]
    plans = {}
    for kind, device in (("n", "nfet"), ("p", "pfet")):
        prefix = "nmos" if kind == "n" else "pmos"
        plans[("switch", kind)] = mos.plan(device, rdac[f"{prefix}_w_um"], length, rdac[f"{prefix}_fingers"])
        plans[("tgate", kind)] = mos.plan(device, rdac[f"tgate_w{kind}_um"], length, rdac["tgate_fingers"])
        plans[("down", kind)] = mos.plan(device, rdac[f"pd_{prefix}_w_um"], rdac.get(f"pd_{prefix}_l_um", length),
                                         rdac[f"pd_{prefix}_fingers"])
    return plans


def columns(string, kinds, plans):
    """The columns of each edge, in the order of their taps along the string."""
    edges = {"top": [], "bottom": []}
    for tap, spec in string.taps.items():
        if tap == 0:
            rows = {"n": [(plans[("down", "n")], "P", "VREFN", "EN")]}
        elif tap == SEGMENTS:
            rows = {"p": [(plans[("down", "p")], "P", "VREFP", "EN_B")]}
        else:
            kind = kinds[tap]
            rows = {}
            for side, output in OUTPUTS.items():
                for pin, device in select_pins(side, tap, kind):
                    plan = plans[("tgate" if kind == "t" else "switch", device)]
                    rows.setdefault(device, []).append((plan, side, output, pin))
        edges[spec.side].append(Column(tap=tap, net=f"T{tap}", pin_x=spec.x, rows=rows))
    for side in edges:
        edges[side].sort(key=lambda column: column.pin_x)
    return edges


def place_columns(column_list, pins_x, left):
    """Columns left to right, each as near its tap as the one before allows; its riser keeps clear of other taps."""
    cursor = left
    for column in column_list:
        plans = [entry[0] for entries in column.rows.values() for entry in entries]
        slots = len(plans)
        if slots > len(GATE_SLOTS):
            raise TechError(f"tap {column.tap} needs {slots} met4 risers, {len(GATE_SLOTS)} fit in a column")
        column.width = max([plan.width for plan in plans] + [GATE_SLOTS[slots - 1] + GATE_WIDTH])
        x = max(cursor, column.pin_x - RISER_X)
        while True:
            riser = x + RISER_X
            clash = [pin for pin in pins_x if pin != column.pin_x and abs(pin - riser) < RISER_CLEAR]
            own = riser == column.pin_x or abs(riser - column.pin_x) >= RISER_CLEAR
            if not clash and own:
                break
            x += tech.GRID_NM * 2
        column.x, column.riser = x, x + RISER_X
        cursor = x + column.width + COLUMN_GAP
    return cursor - COLUMN_GAP


# DRAWING

def draw_edge(design, edge, string, string_pins, row_y):
    """Channel, device rows, buses and gate risers of one edge; returns the rows' extents."""
    width4 = GATE_WIDTH // 2
    # One met1 track for each tap whose riser is not straight above its pin
    jogs = [column for column in edge.columns if column.riser != string.taps[column.tap].x]
    tracks = {column.tap: CHANNEL_GAP + index * TRACK_PITCH for index, column in enumerate(jogs)}
    rows_start = CHANNEL_GAP + len(jogs) * TRACK_PITCH + CHANNEL_GAP

    # DEVICE LEVELS
    # Each row holds the P-output level nearer the string and the N-output level beyond it.
    local = rows_start + guard_ring.ring_width("p")
    for row in ("n", "p"):
        if row == "p":
            local += guard_ring.ring_width("p") + ROW_GAP + guard_ring.ring_width("n")
        for level in ("P", "N"):
            plans = [entry[0] for column in edge.columns for entry in column.rows.get(row, []) if entry[1] == level]
            height = max((plan.height for plan in plans), default=0)
            edge.levels[(row, level)] = local
            edge.heights[(row, level)] = height
            local += height + LEVEL_GAP
        row_y[row] = (edge.levels[(row, "P")], local - LEVEL_GAP)
    far = local

    gate_risers = []
    buses = {}
    for column in edge.columns:
        # CHANNEL: pin up to the track, along it, and up into the rows
        pin = string_pins[column.tap]
        pin_x = (pin[0][0] + pin[1][0]) // 2
        pin_y = (pin[0][1] + pin[1][1]) // 2
        track = tracks.get(column.tap)
        pin_local = edge.sign * (pin_y - edge.base)
        via_stack(design, pin_x, pin_y, 1, 2)
        if column.riser != pin_x:
            rect(design, edge.box(pin_x - RISER_WIDTH // 2, pin_local, pin_x + RISER_WIDTH // 2, track), "met2")
            via_stack(design, pin_x, edge.y(track), 1, 2)
            rect(design, edge.box(pin_x, track - TRACK_WIDTH // 2, column.riser, track + TRACK_WIDTH // 2), "met1")
            via_stack(design, column.riser, edge.y(track), 1, 2)
            riser_from = track
        else:
            riser_from = pin_local
        highest_source = 0
        for row, entries in column.rows.items():
            for plan, level, _net, _gate in entries:
                highest_source = max(highest_source, edge.levels[(row, level)] + _centre_y(plan.pins["s"]))
        rect(design, edge.box(column.riser - RISER_WIDTH // 2, riser_from,
                              column.riser + RISER_WIDTH // 2, highest_source), "met2")

        # DEVICES
        slot = 0
        for row in ("n", "p"):
            for plan, level, net, gate in column.rows.get(row, []):
                y0 = edge.levels[(row, level)]
                draw_device(design, edge, plan, column, y0, f"{edge.name}{column.tap}{row}{level}")
                pins = {name: [[column.x + x0, y0 + ya], [column.x + x1, y0 + yb]]
                        for name, ((x0, ya), (x1, yb)) in plan.pins.items()}

                # Sources to the riser
                s_box = pins["s"]
                rect(design, edge.box(column.x + EDGE_MARGIN, s_box[0][1], s_box[1][0], s_box[1][1]), "met1")
                via_stack(design, column.riser, edge.y(_centre_y(s_box)), 1, 2)

                # Drain to the level's bus, or for a power-down switch up to its reference pin
                d_box = pins["d"]
                d_right = column.x + plan.width - EDGE_MARGIN
                rect(design, edge.box(d_box[0][0], d_box[0][1], d_right, d_box[1][1]), "met1")
                g_box = pins["g"]
                g_right = column.x + column.width - EDGE_MARGIN
                rect(design, edge.box(column.x + EDGE_MARGIN, g_box[0][1], g_right, g_box[1][1]), "met1")
                gate_x = column.x + GATE_SLOTS[slot]
                via_stack(design, gate_x, edge.y(_centre_y(g_box)), 1, 4)
                gate_risers.append((gate_x, _centre_y(g_box), gate))
                slot += 1
                if column.tap in (0, SEGMENTS):
                    ref_x = d_right - 160
                    via_stack(design, ref_x, edge.y(_centre_y(d_box)), 1, 4)
                    gate_risers.append((ref_x, _centre_y(d_box), net))
                    slot += 1
                else:
                    stack_x = d_right - 160
                    via_stack(design, stack_x, edge.y(_centre_y(d_box)), 1, 3)
                    bus = buses.setdefault((row, level), {"y": _centre_y(d_box), "net": net, "x": []})
                    bus["x"] += [stack_x]

    # OUTPUT BUSES
    # A bus runs from its first switch to the strap beyond the rows, so no power-down switch may lie on its way.
    for (row, level), bus in buses.items():
        bus["left"] = min(bus["x"]) - 200
        for column in edge.columns:
            if column.tap in (0, SEGMENTS) and row in column.rows and column.x + column.width > bus["left"]:
                raise TechError(f"the {row} row's {level} bus would cross the power-down switch of tap {column.tap}")
    return far, gate_risers, buses


def _centre_y(box):
    return (box[0][1] + box[1][1]) // 2


def draw_device(design, edge, plan, column, y0, prefix):
    if edge.sign > 0:
        mos.draw(design, plan, origin=(column.x, edge.y(y0)), gate_side="top", prefix=prefix)
    else:
        mos.draw(design, plan, origin=(column.x, edge.y(y0 + plan.height)), gate_side="bottom", prefix=prefix)


def build(sizing):
    rdac = sizing["rdac"]
    kinds = tap_kinds(rdac)
    plans = device_plans(rdac)
    string = resistor_string.plan(rdac["segment_l_um"], SEGMENTS, rdac.get("dummies", 1))
    design = lo.Design(name="rdac", libname="domino")

    # STRING
    string_pins, dummies = resistor_string.draw(design, string, origin=(0, 0), prefix="string")
    for tap, box in string_pins.items():
        design.append(lo.Text(xy=np.array(box).mean(axis=0).astype(int), layer=["met1", "label"], text=f"T{tap}"))

    # SWITCH COLUMNS AND ROWS
    edge_columns = columns(string, kinds, plans)
    edges = {"top": Edge("top", 1, string.height), "bottom": Edge("bottom", -1, 0)}
    extents, risers, all_buses, rows = {}, {}, {}, {}
    right = string.width
    for name, edge in edges.items():
        edge.columns = edge_columns[name]
        pins_x = [string.taps[column.tap].x for column in edge.columns]
        right = max(right, place_columns(edge.columns, pins_x, 0))
    for name, edge in edges.items():
        row_y = {}
        far, gate_risers, buses = draw_edge(design, edge, string, string_pins, row_y)
        extents[name], risers[name], all_buses[name], rows[name] = far, gate_risers, buses, row_y

    # P ROWS IN THEIR N RINGS, N ROWS IN P RINGS
    left = -RING_CLEARANCE
    well_rings, tap_rings = {}, {}
    for name, edge in edges.items():
        low, high = rows[name]["n"]
        inner = [[left, min(edge.y(low), edge.y(high))], [right + RING_CLEARANCE, max(edge.y(low), edge.y(high))]]
        tap_rings[name] = guard_ring.draw(design, inner, kind="p", net="VSS", prefix=f"{name}rows")
        low, high = rows[name]["p"]
        inner = [[left, edge.y(low) if edge.sign > 0 else edge.y(high)],
                 [right + RING_CLEARANCE, edge.y(high) if edge.sign > 0 else edge.y(low)]]
        well_rings[name] = guard_ring.draw(design, inner, kind="n", net="VDDA", prefix=name, fill_well=True)

    # STRAPS: outputs on the right, VDDA on the left
    ring_right = max(ring["outline"][1][0] for ring in well_rings.values())
    ring_left = min(ring["outline"][0][0] for ring in well_rings.values())
    strap_x = {"OUTP": ring_right + 1500, "OUTN": ring_right + 1500 + STRAP_SPACE, "VDDA": ring_left - 1500}
    y_low = min(edges["bottom"].y(extents["bottom"]), well_rings["bottom"]["outline"][0][1])
    y_high = max(edges["top"].y(extents["top"]), well_rings["top"]["outline"][1][1])
    for net, x in strap_x.items():
        rect(design, [[x - STRAP_WIDTH // 2, y_low], [x + STRAP_WIDTH // 2, y_high]], "met4")
    for name, edge in edges.items():
        for (row, level), bus in all_buses[name].items():
            y = edge.y(bus["y"])
            x_end = strap_x[bus["net"]]
            rect(design, [[bus["left"], y - BUS_WIDTH // 2], [x_end + 200, y + BUS_WIDTH // 2]], "met3")
            for shape in tech.via_rects("via3", (x_end, y), columns=1, rows=1):
                design.append(shape)
        ring = well_rings[name]
        ring_side = ring["left"]
        y_ring = (ring_side[0][1] + ring_side[1][1]) // 2
        x_ring = (ring_side[0][0] + ring_side[1][0]) // 2
        via_stack(design, x_ring, y_ring, 1, 4)
        rect(design, [[strap_x["VDDA"] - STRAP_WIDTH // 2, y_ring - GATE_WIDTH // 2],
                      [x_ring, y_ring + GATE_WIDTH // 2]], "met4")

    # OUTER RING
    content = [[strap_x["VDDA"] - STRAP_WIDTH, y_low], [strap_x["OUTN"] + STRAP_WIDTH, y_high]]
    outer = guard_ring.draw(design, content, kind="p", net="VSS", prefix="outer", clearance=RING_CLEARANCE)
    (x0, y0), (x1, y1) = outer["outline"]

    # ROW RINGS TO THE OUTER RING
    for ring in tap_rings.values():
        side = ring["left"]
        y = (side[0][1] + side[1][1]) // 2
        x = (side[0][0] + side[1][0]) // 2
        ring_x = outer["left"][1][0] - 160
        via_stack(design, x, y, 1, 2)
        via_stack(design, ring_x, y, 1, 2)
        rect(design, [[ring_x, y - RISER_WIDTH], [x, y + RISER_WIDTH]], "met2")

    # DUMMY BARS TO THE RING
    for box in dummies:
        x = (box[0][0] + box[1][0]) // 2
        y = (box[0][1] + box[1][1]) // 2
        via_stack(design, x, y, 1, 2)
        ring_x = outer["left"][1][0] - 160 if x < string.width // 2 else outer["right"][0][0] + 160
        rect(design, [[min(x, ring_x), y - RISER_WIDTH], [max(x, ring_x), y + RISER_WIDTH]], "met2")
        via_stack(design, ring_x, y, 1, 2)

    # GATE AND REFERENCE RISERS TO THE EDGE PINS
    pins, layers = {}, {}
    for name, edge in edges.items():
        edge_y = y1 + PIN_LENGTH if edge.sign > 0 else y0 - PIN_LENGTH
        for x, local, net in risers[name]:
            y = edge.y(local)
            rect(design, [[x - GATE_WIDTH // 2, min(y, edge_y)], [x + GATE_WIDTH // 2, max(y, edge_y)]], "met4")
            end = edge_y - PIN_LENGTH if edge.sign > 0 else edge_y
            pins[net] = [[x - GATE_WIDTH // 2, end], [x + GATE_WIDTH // 2, end + PIN_LENGTH]]
            layers[net] = "met4"
    for net in ("OUTP", "OUTN", "VDDA"):
        x = strap_x[net]
        pins[net] = [[x - STRAP_WIDTH // 2, y_high - PIN_LENGTH], [x + STRAP_WIDTH // 2, y_high]]
        layers[net] = "met4"
    pins["VSS"] = outer["bottom"]
    layers["VSS"] = "met1"
    add_pins(design, pins, layers)
    return design


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizing", default="build/sizing/sizing.json")
    parser.add_argument("--gds", default="build/gds/rdac.gds")
    args = parser.parse_args()
    sizing = json.loads(Path(args.sizing).read_text())
    try:
        design = build(sizing)
    except TechError as error:
        sys.exit(f"rdac: {error}")
    gds.write(design, args.gds, "rdac")
    print(f"rdac: {args.gds}")


if __name__ == "__main__":
    main()
