import argparse
import json
import re
import statistics
from pathlib import Path

from domino import extracted, gds
from domino.extracted import ExtractedError

CORNERS = ("tt", "slow_hot", "fast_cold")
TEMPERATURES = ("-40", "27", "125")
CROSSINGS = ("ss_cold", "ff_hot_low_vdd", "ss_low_passives", "ff_high_passives")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
PAIRS = (("P", "Q"), ("X", "Y"), ("INP", "INN"), ("XB", "YB"), ("OUTP", "OUTN"))
TIMING = ("decision_ns", "decision_fast_ns")
DECIDE = ("capture_errors", "kickback_uv", "kick_peak_mv", "i_vddd_ua", "power_uw")
RIPPLE = ("offset_mv", "ripple_shift_uv")


class ReportError(ValueError):
    pass


def read_figures(path, names):
    """The named figures of one run, from lines of the form name = number."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no output at {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise ReportError(f"{path} gives no {', '.join(missing)}")
    return figures


def read_corners(timing, decide, ripple, corners=CORNERS, temperatures=TEMPERATURES):
    """Figures of the comparator's three benches at every corner and temperature, from their run folders."""
    runs = {}
    for corner in corners:
        for temp in temperatures:
            where = f"{corner}_temp_{temp}" if temp else corner
            figures = read_figures(Path(timing) / where / "post.log", TIMING)
            figures.update(read_figures(Path(decide) / where / "post.log", DECIDE))
            figures.update(read_figures(Path(ripple) / where / "run.log", RIPPLE))
            runs[corner, temp] = figures
    return runs


def read_offsets(folder, samples=40):
    """Offset of every mismatch sample at tt, in mV, by temperature."""
    offsets = {}
    for temp in TEMPERATURES:
        values = []
        for sample in range(1, samples + 1):
            run = Path(folder) / "spec" / "comp_offset" / f"tt_temp_{temp}_sample_{sample}" / "run.log"
            values.append(read_figures(run, ("offset_mv",))["offset_mv"])
        offsets[temp] = values
    return offsets


def pair_capacitance(path):
    """Extracted capacitance of each net of the matched pairs to everything, in fF."""
    try:
        wiring, _units = extracted.read(path, DEVICES)
    except (ExtractedError, FileNotFoundError) as error:
        raise ReportError(str(error)) from None
    totals = {}
    for pair in PAIRS:
        for net in pair:
            # Magic keeps the ports' case and writes the internal nets in lower case.
            totals[net] = 1e15 * sum(value for nets, value in wiring.items() if net.lower() in map(str.lower, nets))
            if not totals[net]:
                raise ReportError(f"{path}: no capacitance on {net}")
    return totals


def fault_runs(folder, name="comparator_tail_long_timing"):
    """Decision time of the fault's decision bench at every corner and temperature, or why there is none."""
    runs = Path(folder) / "faults" / name / "run" / "spec" / "comp_decision"
    if not runs.is_dir():
        raise ReportError(f"no decision runs of fault {name} in {runs}")
    table = {}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            post = runs / f"{corner}_temp_{temp}" / "post.log"
            try:
                table[corner, temp] = f"{read_figures(post, ('decision_ns',))['decision_ns']:.2f}"
            except ReportError:
                table[corner, temp] = "no value"
    return table


def render(sizing, runs, offsets, noise, caps, area, crossings=None, fault=None):
    point = lambda key: f"{key[0]}, {key[1]} C"  # noqa: E731
    rows = "\n".join(
        f"| {corner} | {temp} | {f['decision_ns']:.2f} | {f['capture_errors']:.0f} | {f['kick_peak_mv']:.2f} "
        f"| {f['kickback_uv']:.3f} | {f['i_vddd_ua']:.1f} | {f['power_uw']:.1f} | {f['offset_mv'] * 1e3:.1f} "
        f"| {f['ripple_shift_uv']:.1f} |"
        for (corner, temp), f in runs.items())
    slowest = max(runs, key=lambda key: runs[key]["decision_ns"])
    hungriest = max(runs, key=lambda key: runs[key]["i_vddd_ua"])
    offset_rows = "\n".join(
        f"| {temp} | {statistics.mean(values):.2f} | {statistics.stdev(values):.2f} | {max(abs(v) for v in values):.2f} |"
        for temp, values in offsets.items())
    noise_rows = None if noise is None else "\n".join(
        f"| {name.replace('_', ', ')} | {entry['sigma_a_uv']:.0f} | {entry['sigma_b_uv']:.0f} "
        f"| {entry['sigma_b_uv'] / entry['sigma_a_uv']:.2f} | {entry['sigma_b_se_uv']:.0f} | {entry['decisions']} |"
        for name, entry in noise.items())
    cap_rows = "\n".join(
        f"| {a} / {b} | {caps[a]:.2f} | {caps[b]:.2f} | {abs(caps[a] - caps[b]) / max(caps[a], caps[b]):.2%} |"
        for a, b in PAIRS)
    low, high = sizing["tail_fault_slow_down"]
    fault_section = ""
    if fault:
        fault_rows = "\n".join(f"| {corner} | {temp} | {text} |" for (corner, temp), text in fault.items())
        fault_section = f"""
The fault comparator_tail_long_timing draws that tail in layout and schematic, and the sign-off run's fault check runs the decision bench on its extracted cell. Where the decision takes longer than 11.25 ns, it would miss the 40 MHz high phase.

| Corner | Temperature (C) | Decision (ns) |
|---|---|---|
{fault_rows}
"""
    noise_section = "" if noise is None else f"""## Noise

The noise is found on the schematic in two ways: by the sizing's integration-time model (method A), and by a transient run with the input pair's channel noise as trrandom sources at its gates (method B, `make comparator-noise`), which counts decisions at held inputs and fits a normal S-curve.

| Point | Method A (uV rms) | Method B (uV rms) | B / A | Standard error of B (uV) | Decisions |
|---|---|---|---|---|---|
{noise_rows}

"""
    text = f"""*Generated by `python blocks/comparator/report.py` from the sizing, the last `signoff run signoff/sar_core.toml`, `make comparator-noise` and `make crossings`. Do not edit this file.*

# Comparator

The comparator cell is {area[0]:.1f} um x {area[1]:.1f} um ({area[0] * area[1]:.0f} um2). Every figure below is from the extracted layout with the combined models, except the noise, which is from the schematic.

## Sign-off benches

Each input is held on 2.5 pF through an ideal switch that opens 1 ns before the rising edge, and the differential input is a quarter LSB (VDDD / 8192, 0.22 mV at 1.8 V and 0.20 mV at 1.62 V) beyond the comparator's own trip point, found first by bisection to 2.4 uV. The decision bench times one decision of each sign with the clock held high for 50 ns, so that a slow comparator is still timed. The comparator bench alternates the input's sign for nine cycles of a 40 MHz clock that is high for 45 % of the cycle, and reads OUTP with a sky130_fd_sc_hd__dfxtp_1 clocked on the falling edge. Its kick is the largest differential disturbance of the held plates during a decision, and the residue is what is left 5.5 ns after the falling edge, with the plates still held. The ripple bench finds the offset with DC inputs, then again at eight phases of a 20 mVpp, 5 MHz ripple on VDDD, on the same 2.4 uV grid, so that it measures the comparator's static supply sensitivity.

| Corner | Temperature (C) | Decision (ns) | Capture errors | Kick (mV) | Residue (uV) | VDDD current (uA) | Power (uW) | Offset, nominal (uV) | Ripple shift (uV) |
|---|---|---|---|---|---|---|---|---|---|
{rows}

The slowest decision is {runs[slowest]['decision_ns']:.2f} ns at {point(slowest)}, against 6.25 ns. The highest current is {runs[hungriest]['i_vddd_ua']:.1f} uA at {point(hungriest)}, against 30 uA. The ripple shift is a whole number of 2.4 uV steps, so 0 means that none was found; the row allows 100 uV.

## Offset with mismatch

Forty mismatch samples at tt, each found by bisection of a DC input to 2.4 uV, against the 10 mV of the comparator_offset row.

| Temperature (C) | Mean (mV) | Sigma (mV) | Largest magnitude (mV) |
|---|---|---|---|
{offset_rows}

{noise_section}## Long tail

With the tail four times longer the sizing finds the comparator {low:.2f} to {high:.2f} times slower over the range, and a slowest decision of {sizing['points'][f"ss_1.62_-40"]['fault_decision_ns']:.2f} ns at ss, 1.62 V, -40 C.
{fault_section}
## Extracted pairs

Capacitance of each net to everything in the extracted comparator.

| Pair | First (fF) | Second (fF) | Difference |
|---|---|---|---|
{cap_rows}
"""
    if crossings:
        cross_rows = "\n".join(
            f"| {corner} | {f['decision_ns']:.2f} | {f['capture_errors']:.0f} | {f['kickback_uv']:.3f} "
            f"| {f['i_vddd_ua']:.1f} | {f['ripple_shift_uv']:.1f} |"
            for (corner, _temp), f in crossings.items())
        text += f"""
## Crossing corners

`make crossings`, nominal devices.

| Corner | Decision (ns) | Capture errors | Residue (uV) | VDDD current (uA) | Ripple shift (uV) |
|---|---|---|---|---|---|
{cross_rows}
"""
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", default="build/signoff/sar_core")
    parser.add_argument("--sizing", default="build/sizing/sizing.json")
    parser.add_argument("--noise", help="noise.json of `make comparator-noise`; the noise section is left out without it")
    parser.add_argument("--crossings", default=None, help="build folder of the signoff sim runs at the crossing corners")
    parser.add_argument("--gds", default="build/gds/comparator.gds")
    parser.add_argument("--out", default="doc/comparator.md")
    args = parser.parse_args()
    try:
        sizing = json.loads(Path(args.sizing).read_text())["comparator"]
        noise = json.loads(Path(args.noise).read_text())["points"] if args.noise else None
        folder = Path(args.signoff)
        box = gds.cell_box(args.gds)
        area = ((box[1][0] - box[0][0]) / 1000, (box[1][1] - box[0][1]) / 1000)
        crossings = None
        if args.crossings:
            sims = Path(args.crossings)
            crossings = read_corners(sims / "crossings.sim.comp_decision" / "spec" / "comp_decision",
                                     sims / "crossings.sim.comparator" / "spec" / "comparator",
                                     sims / "crossings.sim.comp_ripple" / "spec" / "comp_ripple", CROSSINGS, ("",))
        runs = read_corners(folder / "spec" / "comp_decision", folder / "spec" / "comparator",
                            folder / "spec" / "comp_ripple")
        text = render(sizing, runs, read_offsets(folder), noise,
                      pair_capacitance(folder / "netlists" / "comparator.spice"), area, crossings, fault_runs(folder))
    except (ReportError, OSError, KeyError, ValueError) as error:
        raise SystemExit(f"comparator report: {error}")
    Path(args.out).write_text(text)


if __name__ == "__main__":
    main()
