import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from groups import COLUMNS, GROUPS, ROWS, SIDES, bottom_net  # noqa: E402

DEVICE = "sky130_fd_pr__cap_mim_m3_2"


def netlist(unit_um):
    size = f"W={unit_um:g} L={unit_um:g}"
    dummies = 2 * (ROWS + COLUMNS) + 4
    ports = [SIDES[side]["top"] for side in SIDES]
    ports += [bottom_net(side, name) for side in SIDES for name, _count in GROUPS]
    lines = [f"* cdac: written by blocks/cdac/netlist.py from blocks/cdac/groups.py; do not edit",
             f".subckt cdac {' '.join(ports)} VSS"]
    for side, spec in SIDES.items():
        lines.append(f"* {side} array, top plate {spec['top']}")
        for name, count in GROUPS:
            for index in range(count):
                lines.append(f"XC{side}{name}_{index} {spec['top']} {bottom_net(side, name)} {DEVICE} {size}")
        for index in range(dummies):
            lines.append(f"XD{side}_{index} VSS VSS {DEVICE} {size}")
    lines.append(".ends cdac")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizing", default="build/sizing/sizing.json")
    parser.add_argument("--out", default="blocks/cdac/cdac.spice")
    args = parser.parse_args()
    sizing = json.loads(Path(args.sizing).read_text())
    Path(args.out).write_text(netlist(sizing["unit_w_um"]))


if __name__ == "__main__":
    main()
