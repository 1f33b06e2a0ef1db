import argparse
import json
import sys
from pathlib import Path

import laygo2.object as lo

sys.path.insert(0, str(Path(__file__).parent))
from pins import LSB, OUTPUT, SIDES, cdac_groups  # noqa: E402

from domino import gds  # noqa: E402
from domino.draw import rect, via_stack  # noqa: E402
from domino.primitives import cap_array, guard_ring  # noqa: E402
from domino.primitives.cap_array import add_pins  # noqa: E402
from domino.tech import TechError  # noqa: E402

# FLOORPLAN, nm
RDAC_GAP = 3000        # cdac bottom to rdac top, room for the LSB routes
ROUTE_WIDTH = 400      # met4 from a tap output to its LSB bus
ROUTE_Y = 1000         # the horizontal run, below the cdac's lowest bus
BUS_INSET = 1000       # the route meets the P bus this far inside its right end
RING_MARGIN = 2000     # content to the outer ring
STRAP_WIDTH = 500      # met1 from the rdac's ring to the outer ring
GRID = 10


def snap(value):
    return int(round(value / GRID)) * GRID


def shift(box, dx, dy):
    return [[box[0][0] + dx, box[0][1] + dy], [box[1][0] + dx, box[1][1] + dy]]


def build(unit_um, cdac_gds, rdac_gds):
    cdac_box, rdac_box = gds.cell_box(cdac_gds), gds.cell_box(rdac_gds)
    cdac_pins, rdac_pins = gds.read_pins(cdac_gds), gds.read_pins(rdac_gds)
    layout = cap_array.plan(unit_um, cdac_groups.GROUPS, cdac_groups.ROWS, cdac_groups.COLUMNS)
    pitch = (cdac_groups.COLUMNS + 3) * layout.site
    buses = {side: cap_array.bus_rows(layout, (spec["origin"] * pitch, 0))
             for side, spec in cdac_groups.SIDES.items()}

    # RDAC BELOW THE MIDDLE OF THE ARRAYS
    dx = snap((cdac_box[0][0] + cdac_box[1][0]) / 2 - (rdac_box[0][0] + rdac_box[1][0]) / 2)
    dy = snap(cdac_box[0][1] - RDAC_GAP - rdac_box[1][1])
    rdac_at = shift(rdac_box, dx, dy)
    design = lo.Design(name="sar_analog", libname="domino")

    # TAP OUTPUTS TO THE LSB BUSES
    # The N output lands under the N array directly; the P output runs left on met4 below the cdac.
    half = ROUTE_WIDTH // 2
    route_y = cdac_box[0][1] - ROUTE_Y
    for side in SIDES:
        _layer, pin = rdac_pins[OUTPUT[side]]
        (px0, _), (px1, py1) = shift(pin, dx, dy)
        x = (px0 + px1) // 2
        left, right, rows = buses[side]
        bus_y, bus_width = rows["L"]
        bus_top = bus_y + bus_width // 2
        if left + ROUTE_WIDTH <= x <= right - ROUTE_WIDTH:
            rect(design, [[x - half, py1 - ROUTE_WIDTH], [x + half, bus_top]], "met4")
            continue
        x_bus = right - BUS_INSET
        rect(design, [[x - half, py1 - ROUTE_WIDTH], [x + half, route_y + half]], "met4")
        rect(design, [[x_bus - half, route_y - half], [x + half, route_y + half]], "met4")
        rect(design, [[x_bus - half, route_y - half], [x_bus + half, bus_top]], "met4")
    if route_y - half - rdac_at[1][1] < 300:
        raise TechError("the P route is too close to the rdac's pins (m4.2)")

    # OUTER RING TO VSS
    content = [[min(cdac_box[0][0], rdac_at[0][0]) - RING_MARGIN, rdac_at[0][1] - RING_MARGIN],
               [max(cdac_box[1][0], rdac_at[1][0]) + RING_MARGIN, cdac_box[1][1] + RING_MARGIN]]
    ring = guard_ring.draw(design, content, kind="p", net="VSS", prefix="outer")

    # CDAC GROUND BUS TO THE RING, BOTH ENDS
    left, right, rows = buses["P"]
    vss_y, vss_width = rows["VSS"]
    n_right = buses["N"][1]
    for side, end in (("left", left), ("right", n_right)):
        box = ring[side]
        x = (box[0][0] + box[1][0]) // 2
        rect(design, [[x, vss_y - vss_width // 2], [end, vss_y + vss_width // 2]], "met4")
        via_stack(design, x, vss_y, 1, 4)

    # RDAC RING TO THE OUTER RING
    _layer, rdac_vss = rdac_pins["VSS"]
    (vx0, vy0), (vx1, _vy1) = shift(rdac_vss, dx, dy)
    ring_top = ring["bottom"][1][1]
    for x in (vx0, vx1 - STRAP_WIDTH):
        rect(design, [[x, ring_top - 100], [x + STRAP_WIDTH, vy0 + 100]], "met1")

    # PINS
    pins, layers = {}, {}
    for name, (layer, box) in cdac_pins.items():
        if name != "VSS":
            pins[name], layers[name] = box, layer
    for name, (layer, box) in rdac_pins.items():
        if name not in ("VSS",) + tuple(OUTPUT.values()):
            pins[name], layers[name] = shift(box, dx, dy), layer
    pins["VSS"], layers["VSS"] = ring["bottom"], "met1"
    missing = [LSB[side] for side in SIDES if LSB[side] not in pins]
    if missing:
        raise TechError(f"cdac has no pin {', '.join(missing)}")
    add_pins(design, pins, layers)
    return design, (dx, dy)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizing", default="build/sizing/sizing.json")
    parser.add_argument("--cdac", default="build/gds/cdac.gds")
    parser.add_argument("--rdac", default="build/gds/rdac.gds")
    parser.add_argument("--gds", default="build/gds/sar_analog.gds")
    args = parser.parse_args()
    sizing = json.loads(Path(args.sizing).read_text())
    try:
        design, rdac_origin = build(sizing["unit_w_um"], args.cdac, args.rdac)
    except TechError as error:
        sys.exit(f"sar_analog: {error}")
    gds.write(design, args.gds, "sar_analog")
    gds.place_cells(args.gds, "sar_analog", [(args.cdac, (0, 0)), (args.rdac, rdac_origin)])
    print(f"sar_analog: rdac at {rdac_origin[0] / 1000:g}, {rdac_origin[1] / 1000:g} um, {args.gds}")


if __name__ == "__main__":
    main()
