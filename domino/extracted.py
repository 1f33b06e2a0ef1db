"""Capacitance and MIM units of Magic's extracted netlists."""

import re
from pathlib import Path

MIM = "sky130_fd_pr__cap_mim_m3_2"
PREFIXES = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "": 1.0}
CAPACITANCE = re.compile(r"^(\d+(?:\.\d*)?(?:e[-+]?\d+)?)([fpa]?)$", re.I)


class ExtractedError(ValueError):
    pass


def farads(text):
    match = CAPACITANCE.match(text)
    if not match:
        raise ExtractedError(f"unparsed capacitance {text!r}")
    return float(match.group(1)) * PREFIXES[match.group(2).lower()]


def read(path, devices=()):
    """Capacitors summed by sorted net pair, in F, and the (top, bottom) nets of every MIM unit.

    Subcircuit lines of the listed devices and two-terminal resistors are passed over. Any other
    line that is not a comment, a dot command or a continuation is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no extracted netlist at {path}")
    wiring, units = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        kind = words[0][0].upper()
        try:
            if kind == "C" and len(words) == 4:
                pair = tuple(sorted(words[1:3]))
                wiring[pair] = wiring.get(pair, 0.0) + farads(words[3])
                continue
        except ExtractedError as error:
            raise ExtractedError(f"{path}:{number}: {error}") from None
        if kind == "X" and len(words) >= 4 and words[3] == MIM:
            units.append((words[1], words[2]))
        elif kind == "X" and any(device in words for device in devices):
            continue
        elif kind == "R" and len(words) == 4:
            continue
        else:
            raise ExtractedError(f"{path}:{number}: unparsed line: {line.strip()}")
    return wiring, units


def plate(wiring, units, net):
    """Capacitance from one net to each other net, in F, and the net's MIM units counted by bottom net."""
    others = {}
    for pair, value in wiring.items():
        if net in pair:
            other = pair[1] if pair[0] == net else pair[0]
            others[other] = others.get(other, 0.0) + value
    counts = {}
    for top, bottom in units:
        if top == net:
            counts[bottom] = counts.get(bottom, 0) + 1
    if not others or not counts:
        raise ExtractedError(f"no top-plate net {net} in the extracted netlist")
    return others, counts
