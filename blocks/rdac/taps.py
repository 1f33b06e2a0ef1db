SEGMENTS = 32
OUTPUTS = {"P": "OUTP", "N": "OUTN"}
KINDS = ("n", "p", "t")


def tap_kinds(rdac):
    """Device kind of every tap switch (1 to SEGMENTS - 1), from the sizing numbers."""
    table = rdac["tap_kind"]
    kinds = {}
    for tap in range(1, SEGMENTS):
        kind = table.get(str(tap))
        if kind not in KINDS:
            raise ValueError(f"sizing gives tap {tap} the switch kind {kind!r}, not one of {KINDS}")
        kinds[tap] = kind
    return kinds


def select_pins(side, tap, kind):
    """Gate pins of one tap switch: S<side><tap> drives an nfet, S<side>B<tap> a pfet (low to pass)."""
    pins = []
    if kind in ("n", "t"):
        pins.append((f"S{side}{tap}", "n"))
    if kind in ("p", "t"):
        pins.append((f"S{side}B{tap}", "p"))
    return pins


def ports(kinds):
    names = ["VREFP", "VREFN", "EN", "EN_B", "OUTP", "OUTN"]
    for side in OUTPUTS:
        for tap, kind in kinds.items():
            names += [pin for pin, _device in select_pins(side, tap, kind)]
    return names + ["VDDA", "VSS"]
