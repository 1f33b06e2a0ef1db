import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from pins import GROUPS, LSB, SIDES, TOP, bottom_pins, cdac_groups, rdac_taps  # noqa: E402

from domino.analysis.linearity import LinearityError, figures, parasitic_ratio  # noqa: E402

CELL = "sar_analog"
FREQUENCY = "1k"
TOP_TIE = "1e12"       # DC path for a floating top plate, far above the array's reactance at 1 kHz
DRIVE = "1"            # LSB bottom-plate source during the AC runs
OPEN = "1e15"          # the same resistor during the tap readout
LOAD = "1e9"           # and during the second readout, to 0 V, which an open switch cannot hold off
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT = re.compile(rf"^(w|t|u)_(\w+) = ({NUMBER})$")
FIGURES = ("dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb", "rdac_step_min", "rdac_step_max",
           "parasitic_ratio")


class BenchError(RuntimeError):
    pass


# NETLIST

def subckt_ports(text, cell=CELL):
    """Port list of one subcircuit in a SPICE netlist, continuation lines included."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise BenchError(f"the netlist holds no subcircuit {cell}")


def select_plan(ports):
    """How each output reaches each tap: the pins to raise and the pins to lower."""
    have = set(ports)
    missing = [name for name in list(TOP.values()) + bottom_pins() + ["VREFP", "VREFN", "EN", "EN_B", "VDDA", "VSS"]
               if name not in have]
    if missing:
        raise BenchError(f"{CELL} has no pin {', '.join(missing)}")
    plan = {}
    for side in SIDES:
        for tap in range(1, rdac_taps.SEGMENTS):
            high = [f"S{side}{tap}"] if f"S{side}{tap}" in have else []
            low = [f"S{side}B{tap}"] if f"S{side}B{tap}" in have else []
            if not high and not low:
                raise BenchError(f"{CELL} has no select pin for tap {tap} of side {side}")
            plan[(side, tap)] = (high, low)
    return plan


# DECK

def source(name):
    return f"v{name.lower()}"


def deck(header, netlist, ports, plan, vdd):
    vcm = vdd / 2
    selects = {pin for high, low in plan.values() for pin in high + low}
    lines = [f"* {CELL} linearity: group weights on the top plates and tap voltages",
             f".include {header}", f".include {netlist}",
             f"Xdut {' '.join(ports)} {CELL}"]

    # SUPPLIES AND REFERENCES
    fixed = {"VREFP": vdd, "VREFN": 0, "VDDA": vdd, "VSS": 0, "EN": vdd, "EN_B": 0}
    for name, value in fixed.items():
        lines.append(f"{source(name)} {name} 0 dc {value:g}")
    lines.append(f"vcm VCM 0 dc {vcm:g}")

    # BOTTOM PLATES AT VCM, TOP PLATES TIED HIGH-OHMIC TO VCM
    for side in SIDES:
        for group in GROUPS:
            net = cdac_groups.bottom_net(side, group)
            if group == "L":
                lines.append(f"{source(net)} DRIVE_{net} 0 dc {vcm:g} ac 0")
                lines.append(f"rdrive_{net.lower()} DRIVE_{net} {net} {DRIVE}")
            else:
                lines.append(f"{source(net)} {net} 0 dc {vcm:g} ac 0")
        lines.append(f"rtie_{TOP[side].lower()} {TOP[side]} VCM {TOP_TIE}")

    # EVERY TAP SWITCH OPEN
    for (side, tap), (high, low) in sorted(plan.items()):
        for pin in high:
            lines.append(f"{source(pin)} {pin} 0 dc 0")
        for pin in low:
            lines.append(f"{source(pin)} {pin} 0 dc {vdd:g}")
    driven = selects | set(fixed) | set(TOP.values()) | set(bottom_pins())
    unknown = [port for port in ports if port not in driven]
    if unknown:
        raise BenchError(f"{CELL} has pins the bench does not drive: {', '.join(unknown)}")

    # CONTROL
    control = [".control", "set numdgt=15"]
    for side in SIDES:
        for group in GROUPS:
            net = cdac_groups.bottom_net(side, group)
            control += [f"alter @{source(net)}[acmag] = 1", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
            for top_side in SIDES:
                control += [f"let w_{net.lower()}_{TOP[top_side].lower()} = real(v({TOP[top_side]}))",
                            f"print w_{net.lower()}_{TOP[top_side].lower()}"]
            control.append(f"alter @{source(net)}[acmag] = 0")

    # TAPS, OPEN OUTPUTS THEN LOADED TO 0 V
    for prefix, resistance, level in (("t", OPEN, vcm), ("u", LOAD, 0)):
        for side in SIDES:
            control += [f"alter rdrive_{LSB[side].lower()} {resistance}", f"alter {source(LSB[side])} dc = {level:g}"]
        for tap in range(1, rdac_taps.SEGMENTS):
            chosen = {"P": tap, "N": rdac_taps.SEGMENTS - tap}
            on, off = [], []
            for side, side_tap in chosen.items():
                high, low = plan[(side, side_tap)]
                on += [f"alter {source(pin)} dc = {vdd:g}" for pin in high]
                on += [f"alter {source(pin)} dc = 0" for pin in low]
                off += [f"alter {source(pin)} dc = 0" for pin in high]
                off += [f"alter {source(pin)} dc = {vdd:g}" for pin in low]
            control += on + ["op"]
            for side, side_tap in chosen.items():
                name = f"{prefix}_{side.lower()}{side_tap}"
                control += [f"let {name} = v({LSB[side]})", f"print {name}"]
            control += off
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# RESULTS

def parse(log):
    """Weights and tap voltages from the ngspice log; every line that looks like a result must parse."""
    values = {}
    for line in log.splitlines():
        text = line.strip()
        if re.match(r"^[wtu]_\w+ =", text):
            match = RESULT.match(text)
            if not match:
                raise BenchError(f"unparsed result line: {text!r}")
            key = f"{match.group(1)}_{match.group(2)}"
            if key in values:
                raise BenchError(f"result {key} printed twice")
            values[key] = float(match.group(3))
        elif re.search(r"\berror\b", text, re.IGNORECASE):
            raise BenchError(f"ngspice: {text}")
    return values


def assemble(values, vdd):
    """Differential weights and tap voltages; a tap whose output follows the load is not connected."""
    def take(key):
        if key not in values:
            raise BenchError(f"ngspice printed no {key}")
        return values[key]

    weights = {side: {} for side in SIDES}
    for side in SIDES:
        other = next(name for name in SIDES if name != side)
        for group in GROUPS:
            net = cdac_groups.bottom_net(side, group).lower()
            weights[side][group] = take(f"w_{net}_{TOP[side].lower()}") - take(f"w_{net}_{TOP[other].lower()}")
    taps = {side: {} for side in SIDES}
    limit = vdd / rdac_taps.SEGMENTS / 4
    for tap in range(1, rdac_taps.SEGMENTS):
        for side in SIDES:
            value = take(f"t_{side.lower()}{tap}")
            loaded = take(f"u_{side.lower()}{tap}")
            if abs(value - loaded) > limit:
                raise BenchError(f"tap {tap} does not reach {LSB[side]}: {value:.4g} V open, "
                                 f"{loaded:.4g} V with the output loaded to 0 V")
            taps[side][tap] = value
    return weights, taps


def run(header, netlist, folder, vdd):
    folder, header, netlist = Path(folder), Path(header).resolve(), Path(netlist).resolve()
    ports = subckt_ports(netlist.read_text())
    plan = select_plan(ports)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "linearity.sp").write_text(deck(header, netlist, ports, plan, vdd))
    done = subprocess.run(["ngspice", "-b", "linearity.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "linearity.out").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {folder / 'linearity.out'}")
    weights, taps = assemble(parse(log), vdd)
    result = figures(weights, taps, vdd)
    result["parasitic_ratio"] = parasitic_ratio(weights)
    (folder / "linearity.json").write_text(json.dumps(
        {"weights": weights, "taps": taps, "figures": result}, indent=1, default=float))
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args()
    for name in ("header", "netlist", "dir", "vdd"):
        if getattr(args, name) in (None, ""):
            sys.exit(f"linearity: no {name} (set SIGNOFF_{name.upper()} or --{name})")
    try:
        result = run(args.header, args.netlist, args.dir, float(args.vdd))
    except (BenchError, LinearityError, OSError) as error:
        sys.exit(f"linearity: {error}")
    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    main()
