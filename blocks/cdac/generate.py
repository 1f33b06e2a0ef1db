import argparse
import json
import sys
from pathlib import Path

import laygo2.object as lo

sys.path.insert(0, str(Path(__file__).parent))
from groups import COLUMNS, GROUPS, ROWS, SIDES, bottom_net  # noqa: E402

from domino import gds  # noqa: E402
from domino.primitives import cap_array  # noqa: E402


def build(unit_um):
    layout = cap_array.plan(unit_um, GROUPS, ROWS, COLUMNS)
    design = lo.Design(name="cdac", libname="domino")
    pitch = (COLUMNS + 3) * layout.site
    pins, extents = {}, {}
    for side, spec in SIDES.items():
        origin = (spec["origin"] * pitch, 0)
        bottoms = {name: bottom_net(side, name) for name, _count in GROUPS}
        pins.update(cap_array.draw(design, layout, spec["top"], bottoms, origin=origin, prefix=side))
        extents[side] = origin
    # Join the two ground buses so that VSS is one piece.
    bus = cap_array.ground_bus(layout, origin=extents["P"])
    right = cap_array.ground_bus(layout, origin=extents["N"])
    design.append(lo.Rect(xy=[[bus[1][0], bus[0][1]], [right[0][0], bus[1][1]]], layer=["met4", "drawing"]))
    layers = {net: "met5" if net in ("VSS", "CTOPP", "CTOPN") else "met4" for net in pins}
    cap_array.add_pins(design, pins, layers)
    return design, layout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizing", default="build/sizing/sizing.json")
    parser.add_argument("--gds", default="build/gds/cdac.gds")
    args = parser.parse_args()
    sizing = json.loads(Path(args.sizing).read_text())
    design, layout = build(sizing["unit_w_um"])
    gds.write(design, args.gds, "cdac")
    print(f"cdac: unit {layout.unit / 1000} um, site {layout.site / 1000} um, {args.gds}")


if __name__ == "__main__":
    main()
