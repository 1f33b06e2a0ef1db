"""Writes the standalone example cells that the schematics beside this script describe."""

import argparse
import sys
from pathlib import Path

import laygo2.object as lo

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from domino import gds  # noqa: E402
from domino.primitives import guard_ring, mos, tgate  # noqa: E402
from domino.primitives.cap_array import add_pins  # noqa: E402

DEVICES = {f"{kind}_w1_f{fingers}": (kind, 1.0, 0.15, fingers) for kind in ("nfet", "pfet") for fingers in (1, 2, 4)}
GATES = {"tgate_f1": (1.0, 1.0, 0.15, 1), "tgate_f2": (1.0, 2.0, 0.15, 2)}
RINGS = {"pring": "p", "nring": "n"}


def ring_around(path, cellname, kind, ring, fill_well=False):
    """One device inside a guard ring that is also its body tap."""
    layout = mos.plan(kind, 1.0, 0.15, 2)
    design = lo.Design(name=cellname, libname="domino")
    pins = mos.draw(design, layout)
    net = "VSS" if ring == "p" else "VDD"
    boxes = guard_ring.draw(design, [[0, 0], [layout.width, layout.height]], ring, net, fill_well=fill_well)
    names = {"D": pins["d"], "G": pins["g"], "S": pins["s"], net: boxes["bottom"]}
    add_pins(design, names, {name: "met1" for name in names})
    return gds.write(design, path, cellname)


def row_in_ring(path, cellname, kind):
    """Two devices of one kind and unequal W at the row pitch, inside the ring that taps their body."""
    first, second = mos.plan(kind, 1.0, 0.15, 2), mos.plan(kind, 2.0, 0.15, 1)
    design = lo.Design(name=cellname, libname="domino")
    offset = mos.row_offset(first, second)
    left = mos.draw(design, first, (0, 0), prefix="m1_")
    right = mos.draw(design, second, (offset, 0), prefix="m2_")
    ring, net = ("p", "VSS") if kind == "nfet" else ("n", "VDD")
    inner = [[0, 0], [offset + second.width, max(first.height, second.height)]]
    boxes = guard_ring.draw(design, inner, ring, net, fill_well=kind == "pfet")
    names = {f"{terminal.upper()}{index}": pins[terminal]
             for index, pins in ((1, left), (2, right)) for terminal in ("d", "g", "s")}
    names[net] = boxes["bottom"]
    add_pins(design, names, {name: "met1" for name in names})
    return gds.write(design, path, cellname)


def gate_row(path, cellname, offset_change=0):
    """Two gates of one size at the row offset, their supply taps joined across the gap."""
    first, second = tgate.plan(1.0, 2.0, 0.15, 2), tgate.plan(1.0, 2.0, 0.15, 1)
    design = lo.Design(name=cellname, libname="domino")
    offset = tgate.row_offset(first, second) + offset_change
    left = tgate.draw(design, first, (0, 0), prefix="t1_")
    right = tgate.draw(design, second, (offset, 0), prefix="t2_")
    for net in ("vdd", "vss"):
        (x0, y0), (x1, y1) = left[net]
        design.append(lo.Rect(xy=[[x1 - 10, y0], [right[net][0][0] + 10, y1]], layer=["met1", "drawing"]))
    names = {f"{name.upper()}{index}": pins[name]
             for index, pins in ((1, left), (2, right)) for name in ("a", "b", "en", "en_b")}
    names.update({"VDD": left["vdd"], "VSS": left["vss"]})
    add_pins(design, names, {name: "met1" for name in names})
    return gds.write(design, path, cellname)


def build(folder):
    folder = Path(folder)
    written = []
    for cellname, (kind, w, l, fingers) in DEVICES.items():
        written.append(mos.write_device(folder / f"{cellname}.gds", kind, w, l, fingers, 1, cellname))
    written.append(mos.write_device(folder / "nfet_w1_f2_body.gds", "nfet", 1.0, 0.15, 2, 1,
                                    "nfet_w1_f2_body", dummy_tie="body"))
    for cellname, (wn, wp, l, fingers) in GATES.items():
        written.append(tgate.write_gate(folder / f"{cellname}.gds", wn, wp, l, fingers, 1, cellname))
    for cellname, kind in RINGS.items():
        net = "VSS" if kind == "p" else "VDD"
        written.append(guard_ring.write_ring(folder / f"{cellname}.gds", [[0, 0], [10, 10]], kind, net,
                                             cellname=cellname))
    written.append(ring_around(folder / "pring_nfet.gds", "pring_nfet", "nfet", "p"))
    written.append(ring_around(folder / "nring_pfet.gds", "nring_pfet", "pfet", "n", fill_well=True))
    for kind in ("nfet", "pfet"):
        written.append(row_in_ring(folder / f"{kind}_row.gds", f"{kind}_row", kind))
    written.append(gate_row(folder / "tgate_row.gds", "tgate_row"))
    return written


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="where the GDS files go, such as build/gds")
    for path in build(parser.parse_args().folder):
        print(path)


if __name__ == "__main__":
    main()
