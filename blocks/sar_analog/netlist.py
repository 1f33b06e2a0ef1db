import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from pins import LSB, OUTPUT, SIDES, TOP, bottom_pins, ports, rdac_ports  # noqa: E402


def netlist(rdac):
    cdac_nets = [TOP[side] for side in SIDES] + bottom_pins() + ["VSS"]
    lsb_of = {OUTPUT[side]: LSB[side] for side in SIDES}
    rdac_nets = [lsb_of.get(name, name) for name in rdac_ports(rdac)]
    lines = ["* sar_analog: written by blocks/sar_analog/netlist.py; do not edit",
             f".subckt sar_analog {' '.join(ports(rdac))}",
             f"Xcdac {' '.join(cdac_nets)} cdac",
             f"Xrdac {' '.join(rdac_nets)} rdac",
             ".ends sar_analog"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizing", default="build/sizing/sizing.json")
    parser.add_argument("--out", default="blocks/sar_analog/sar_analog.spice")
    args = parser.parse_args()
    rdac = json.loads(Path(args.sizing).read_text())["rdac"]
    Path(args.out).write_text(netlist(rdac))


if __name__ == "__main__":
    main()
