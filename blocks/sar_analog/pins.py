import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def _load(block, name):
    folder = str(ROOT / block)
    sys.path.insert(0, folder)
    try:
        module = __import__(name)
    finally:
        sys.path.remove(folder)
    return module


cdac_groups = _load("cdac", "groups")
rdac_taps = _load("rdac", "taps")

GROUPS = [name for name, _count in cdac_groups.GROUPS]
SIDES = list(cdac_groups.SIDES)
TOP = {side: spec["top"] for side, spec in cdac_groups.SIDES.items()}
LSB = {side: cdac_groups.bottom_net(side, "L") for side in SIDES}
OUTPUT = {side: rdac_taps.OUTPUTS[side] for side in SIDES}


def bottom_pins():
    return [cdac_groups.bottom_net(side, name) for side in SIDES for name in GROUPS]


def rdac_ports(rdac):
    return rdac_taps.ports(rdac_taps.tap_kinds(rdac))


def ports(rdac):
    """sar_analog pins: top plates, every bottom plate (the LSB ones are the tap outputs), then the rdac's."""
    names = [TOP[side] for side in SIDES] + bottom_pins()
    names += [name for name in rdac_ports(rdac) if name not in ("OUTP", "OUTN", "VDDA", "VSS")]
    return names + ["VDDA", "VSS"]
