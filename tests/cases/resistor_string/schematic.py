import argparse
from pathlib import Path

DEVICE = "sky130_fd_pr__res_high_po_1p41"


def netlist(cellname, count, length_um, dummies=1):
    taps = [f"T{tap}" for tap in range(count + 1)]
    lines = [f"* {cellname}: written by tests/cases/resistor_string/schematic.py; do not edit",
             f".subckt {cellname} {' '.join(taps)} DUM VSS"]
    for index in range(count):
        lines.append(f"XR{index} T{index} T{index + 1} VSS {DEVICE} L={length_um:g}")
    for index in range(2 * dummies):
        lines.append(f"XRD{index} DUM DUM VSS {DEVICE} L={length_um:g}")
    lines.append(f".ends {cellname}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--length", type=float, default=10.0)
    parser.add_argument("--out", default=str(Path(__file__).parent))
    args = parser.parse_args()
    for count in (4, 32):
        cellname = f"resistor_string_{count}"
        Path(args.out, f"{cellname}.spice").write_text(netlist(cellname, count, args.length))


if __name__ == "__main__":
    main()
