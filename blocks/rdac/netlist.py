import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from taps import OUTPUTS, SEGMENTS, ports, select_pins, tap_kinds  # noqa: E402

RESISTOR = "sky130_fd_pr__res_high_po_1p41"
DEVICES = {"n": ("sky130_fd_pr__nfet_01v8", "VSS"), "p": ("sky130_fd_pr__pfet_01v8", "VDDA")}


def transistor(name, drain, gate, source, kind, width, fingers, length):
    model, body = DEVICES[kind]
    return f"{name} {drain} {gate} {source} {body} {model} W={width * fingers:.4g} L={length:g}"


def switch_size(rdac, tap_kind, device):
    if tap_kind == "t":
        return rdac[f"tgate_w{device}_um"], rdac["tgate_fingers"]
    prefix = "nmos" if device == "n" else "pmos"
    return rdac[f"{prefix}_w_um"], rdac[f"{prefix}_fingers"]


def netlist(rdac):
    kinds = tap_kinds(rdac)
    length = rdac["switch_l_um"]
    lines = ["* rdac: written by blocks/rdac/netlist.py from the sizing numbers; do not edit",
             f".subckt rdac {' '.join(ports(kinds))}"]

    lines.append("* string, tap 0 at VREFN's end")
    for index in range(SEGMENTS):
        lines.append(f"XR{index} T{index} T{index + 1} VSS {RESISTOR} L={rdac['segment_l_um']:g}")
    # The end dummies have both heads on VSS, so LVS drops them.
    for index in range(rdac.get("dummies", 1) * 2):
        lines.append(f"XRD{index} VSS VSS VSS {RESISTOR} L={rdac['segment_l_um']:g}")

    lines.append("* power-down switches")
    lines.append(transistor("XMEN", "T0", "EN", "VREFN", "n", rdac["pd_nmos_w_um"], rdac["pd_nmos_fingers"],
                            rdac.get("pd_nmos_l_um", length)))
    lines.append(transistor("XMENB", f"T{SEGMENTS}", "EN_B", "VREFP", "p", rdac["pd_pmos_w_um"],
                            rdac["pd_pmos_fingers"], rdac.get("pd_pmos_l_um", length)))

    for side, output in OUTPUTS.items():
        lines.append(f"* tap switches onto {output}")
        for tap, kind in kinds.items():
            for pin, device in select_pins(side, tap, kind):
                width, fingers = switch_size(rdac, kind, device)
                lines.append(transistor(f"XM{pin}", output, pin, f"T{tap}", device, width, fingers, length))
    lines.append(".ends rdac")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizing", default="build/sizing/sizing.json")
    parser.add_argument("--out", default="blocks/rdac/rdac.spice")
    args = parser.parse_args()
    rdac = json.loads(Path(args.sizing).read_text())["rdac"]
    Path(args.out).write_text(netlist(rdac))


if __name__ == "__main__":
    main()
