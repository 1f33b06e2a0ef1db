import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from taps import SEGMENTS, ports, select_pins, tap_kinds  # noqa: E402

# Each phase wakes the string from power-down. The first two move the outputs from VCM by
# MOVE taps, each way. The last two settle the outputs on a tap the SAR passes and then make
# the move that follows it: one tap onto the taps next to VCM, and four taps back toward VCM
# onto the single-device taps nearest the transmission gates. While the string is off, the bench's
# own switch holds both outputs at VCM and tap MIDDLE stays selected, so the floating string
# rests at VCM as it will in the converter.
MOVE = 8
EDGE_NS = 0.1
MIDDLE = SEGMENTS // 2
PHASES = [
    {"wake": 5.0, "start": 5.0, "end": 105.0, "before": {},
     "after": {"P": MIDDLE - MOVE, "N": MIDDLE + MOVE}, "figure": "settle_ns"},
    {"wake": 155.0, "start": 155.0, "end": 255.0, "before": {},
     "after": {"P": MIDDLE + MOVE, "N": MIDDLE - MOVE}, "figure": "settle_ns"},
    {"wake": 265.0, "start": 365.0, "end": 465.0, "before": {"P": MIDDLE - 2, "N": MIDDLE + 2},
     "after": {"P": MIDDLE - 1, "N": MIDDLE + 1}, "figure": "settle_mid_ns"},
    {"wake": 475.0, "start": 575.0, "end": 675.0, "before": {"P": MIDDLE + MOVE, "N": MIDDLE - MOVE},
     "after": {"P": MIDDLE + MOVE // 2, "N": MIDDLE - MOVE // 2}, "figure": "settle_four_ns"},
]
STOP_NS = 680.0


def pwl(intervals, high="{vdd}", low="0"):
    """PWL text of a control that is `high` inside the given (on, off) intervals, in ns."""
    points = [(0.0, high if intervals and intervals[0][0] == 0 else low)]
    for on, off in intervals:
        if on > 0:
            points += [(on, low), (on + EDGE_NS, high)]
        points += [(off, high), (off + EDGE_NS, low)]
    return "PWL(" + " ".join(f"{time:g}n {value}" for time, value in points) + ")"


def select_intervals(side, tap):
    intervals = list(hold_intervals()) if tap == MIDDLE else []
    for phase in PHASES:
        if phase["before"].get(side) == tap:
            intervals.append((phase["wake"], phase["start"]))
        if phase["after"][side] == tap:
            intervals.append((phase["start"], phase["end"]))
    return sorted(intervals)


def hold_intervals():
    """The bench's own VCM switch holds both outputs between phases and lets go 1 ns before each."""
    intervals, last = [], 0.0
    for phase in PHASES:
        intervals.append((last, phase["wake"] - 1.0))
        last = phase["end"] + 1.0
    return intervals


def probed_taps():
    return sorted({tap for phase in PHASES for taps in (phase["before"], phase["after"]) for tap in taps.values()})


def deck(rdac, sizing):
    kinds = tap_kinds(rdac)
    enable = [(phase["wake"], phase["end"]) for phase in PHASES]
    lines = ["* rdac_settle: written by blocks/rdac/bench.py from the sizing numbers; do not edit",
             ".param vdd=1.8",
             f".param crest={(sizing['units_per_side'] - 1) * sizing['c_unit_ff']['high'] + sizing['cp_ff']:.4g}f",
             f".param cwire={rdac['c_load_ff']['wiring']:.4g}f",
             "",
             "* SUPPLIES AND REFERENCES",
             "VDDA vdda 0 {vdd}",
             "VREFP vrefp 0 {vdd}",
             "VREFN vrefn 0 0",
             "VCM vcm 0 {vdd/2}",
             "",
             "* STRING ENABLE",
             f"VEN en 0 {pwl(enable)}",
             f"VENB en_b 0 {pwl(enable, high='0', low='{vdd}')}",
             "",
             "* TAP SELECTS"]
    for side in ("P", "N"):
        for tap, kind in kinds.items():
            intervals = select_intervals(side, tap)
            for pin, device in select_pins(side, tap, kind):
                if device == "n":
                    lines.append(f"V{pin} {pin.lower()} 0 {pwl(intervals)}")
                else:
                    lines.append(f"V{pin} {pin.lower()} 0 {pwl(intervals, high='0', low='{vdd}')}")

    nodes = " ".join(name.lower() if name != "VSS" else "0" for name in ports(kinds))
    lines += ["", "* DEVICE", f"XDUT {nodes} rdac", ""]

    lines.append("* LOAD: LSB unit in series with the rest of its array, and the bottom plate's wiring")
    for output in ("outp", "outn"):
        top = f"ctop{output[-1]}"
        lines += [f"XC{output} {top} {output} sky130_fd_pr__cap_mim_m3_2 W={sizing['unit_w_um']:g} L={sizing['unit_l_um']:g}",
                  f"CR{output} {top} 0 {{crest}}",
                  f"RB{output} {top} vcm 1G",
                  f"CW{output} {output} 0 {{cwire}}",
                  f"SH{output} {output} vcm hold 0 hold_switch"]
    lines += [f"VHOLD hold 0 {pwl(hold_intervals())}",
              ".model hold_switch sw(vt={vdd/2} vh=0.1 ron=100 roff=1e13)", ""]

    first = PHASES[0]
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=12",
              f"tran 100p {STOP_NS:g}n",
              "wrdata settle.dat v(outp) v(outn) " + " ".join(f"v(xdut.t{tap})" for tap in probed_taps()),
              "* string current while off, then while on",
              f"meas tran i_off avg i(vrefp) from={first['start'] - 4:g}n to={first['start'] - 1.5:g}n",
              f"meas tran i_on avg i(vrefp) from={first['end'] - 10:g}n to={first['end']:g}n",
              "let i_off_na = abs(i_off) * 1e9",
              "let i_on_ua = -i_on * 1e6",
              "print i_off_na i_on_ua",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizing", default="build/sizing/sizing.json")
    parser.add_argument("--out", default="blocks/rdac/settle.sp")
    args = parser.parse_args()
    sizing = json.loads(Path(args.sizing).read_text())
    Path(args.out).write_text(deck(sizing["rdac"], sizing))


if __name__ == "__main__":
    main()
