import argparse
import json
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from pins import GROUPS, SIDES, TOP, cdac_groups  # noqa: E402

from domino import extracted  # noqa: E402
from domino.extracted import ExtractedError  # noqa: E402

DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po_1p41")
CORNER_CAP = {"tt": "nom", "slow_hot": "high", "fast_cold": "low"}


class ReportError(ValueError):
    pass


# EXTRACTED TOP PLATES

def read_netlist(path):
    """Capacitors by net pair, and the top and bottom net of every MIM unit."""
    try:
        return extracted.read(path, DEVICES)
    except (ExtractedError, FileNotFoundError) as error:
        raise ReportError(str(error)) from None


def top_plate(wiring, units, side, c_unit):
    """Array capacitance, parasitic to other nets and coupling to the other top plate of one side, in F.

    Wiring from the top plate to a bottom plate moves with that plate, so it counts as array.
    """
    other_top = next(TOP[name] for name in SIDES if name != side)
    bottoms = {cdac_groups.bottom_net(side, group) for group in GROUPS}
    try:
        others, counts = extracted.plate(wiring, units, TOP[side])
    except ExtractedError as error:
        raise ReportError(str(error)) from None
    count = sum(number for bottom, number in counts.items() if bottom in bottoms)
    if not count:
        raise ReportError(f"no MIM unit between {TOP[side]} and its bottom plates")
    array = count * c_unit + sum(value for net, value in others.items() if net in bottoms)
    coupling = others.get(other_top, 0.0)
    parasitic = sum(value for net, value in others.items() if net not in bottoms and net != other_top)
    return {"units": count, "array": array, "parasitic": parasitic, "coupling": coupling}


def differential_ratio(p, n):
    """Cp / C that the differential full scale sees, from both top plates and the coupling between them.

    Driving all of one side's bottom plates moves the differential top-plate voltage by
    C (C' + Cp') / ((C + Cp + Cx)(C' + Cp' + Cx) - Cx^2), primes for the other side; the full scale
    is the mean of the two sides' sums.
    """
    cx = p["coupling"]
    if abs(cx - n["coupling"]) > 1e-21:
        raise ReportError(f"the coupling between the top plates reads {cx:g} F and {n['coupling']:g} F")
    total_p = p["array"] + p["parasitic"] + cx
    total_n = n["array"] + n["parasitic"] + cx
    determinant = total_p * total_n - cx * cx
    sum_p = p["array"] * (n["array"] + n["parasitic"]) / determinant
    sum_n = n["array"] * (p["array"] + p["parasitic"]) / determinant
    return 2 / (sum_p + sum_n) - 1


# BENCH RUNS

def read_run(folder):
    path = Path(folder) / "linearity.json"
    if not path.is_file():
        raise ReportError(f"no linearity run at {folder}")
    return json.loads(path.read_text())


def read_runs(folder):
    spec = Path(folder) / "spec" / "linearity"
    corners = {corner: read_run(spec / corner) for corner in CORNER_CAP}
    samples = sorted(spec.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise ReportError(f"no mismatch samples under {spec}")
    return corners, {int(path.name.rsplit("_", 1)[1]): read_run(path) for path in samples}


def read_samples(folder):
    spec = Path(folder) / "spec" / "linearity"
    samples = {int(path.name.rsplit("_", 1)[1]): read_run(path) for path in spec.glob("tt_sample_*")}
    if not samples:
        raise ReportError(f"no mismatch samples under {spec}")
    return samples


def read_corners(folder):
    spec = Path(folder) / "spec" / "linearity"
    corners = {path.name: read_run(path) for path in sorted(spec.iterdir())
               if path.is_dir() and not path.name.startswith("tt_sample_")}
    if not corners:
        raise ReportError(f"no corner runs under {spec}")
    return corners


def describe(config):
    """Process, supply, temperature and passives of each corner of a signoff configuration."""
    corners = tomllib.loads(config.read_text()).get("corner", [])
    return {corner["name"]: f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
                            f"{corner.get('res', 'typical')} passives" for corner in corners}


def worst_table(samples, nominal):
    lines = [f"| Figure | Worst of {len(samples)} | Sample | Nominal tt |", "|---|---|---|---|"]
    for name, pick in (("dnl_max_lsb", max), ("dnl_min_lsb", min), ("inl_max_lsb", max), ("inl_min_lsb", min),
                       ("rdac_step_min", min), ("rdac_step_max", max)):
        value, seed = worst(samples, name, pick)
        lines.append(f"| {name} | {value:+.3f} | {seed} | {nominal['figures'][name]:+.3f} |")
    return lines


def worst(samples, name, pick):
    value = pick(run["figures"][name] for run in samples.values())
    seed = min(seed for seed, run in samples.items() if run["figures"][name] == value)
    return value, seed


def render(corners, samples, extracted, c_units, sigma_unit, long_samples=None, crossings=None, corner_names=None):
    corner_names = corner_names or {}
    lines = ["*Generated by `python blocks/sar_analog/report.py` from the linearity runs and the extracted "
             "netlist of the last `signoff run signoff/sar_core.toml`. Do not edit this file.*", "",
             "# sar_analog linearity", "",
             "The linearity bench drives each group's bottom plate of the extracted sar_analog with a 1 kHz AC "
             "source, one at a time, and reads both top plates. It then selects every tap on both outputs "
             "(tap k on the P side with tap 32 - k on the N side) and reads the LSB bottom plates at the "
             "operating point. The behavioural SAR loop takes these weights and tap voltages and finds "
             "the transition of every code. DNL and INL use the end-point fit. The models are the kit's "
             f"combined models that signoff loads, whose MIM mismatch is {100 * sigma_unit:.3f} % for a unit "
             f"(sizing).", "",
             "## Mismatch samples at tt", ""]
    lines += worst_table(samples, corners["tt"])
    if long_samples:
        lines += ["", f"`make long` runs the same bench with {len(long_samples)} samples, outside CI.", ""]
        lines += worst_table(long_samples, corners["tt"])
    lines += ["", "## Top-plate parasitic", "",
              "The bench takes Cp / C as 2 / (sum of both sides' differential weights) - 1, which is how much "
              "the differential full scale shrinks. The second calculation sums the extracted capacitance "
              "on each top plate: C is the MIM units at the corner's model value plus the wiring to the "
              "bottom plates, Cp is the capacitance to every other net but the other top plate, and the "
              "capacitance between the two top plates enters the full scale as it does in the circuit.", "",
              "| Corner | Bench | Extracted sum | Bench over sum | Cp, P and N (fF) | Between the top plates (fF) |",
              "|---|---|---|---|---|---|"]
    for corner in CORNER_CAP:
        bench = corners[corner]["figures"]["parasitic_ratio"]
        plates = {side: top_plate(*extracted, side, c_units[corner]) for side in SIDES}
        ratio = differential_ratio(plates["P"], plates["N"])
        lines.append(f"| {corner} | {100 * bench:.3f} % | {100 * ratio:.3f} % | {bench / ratio:.4f} "
                     f"| {1e15 * plates['P']['parasitic']:.1f}, {1e15 * plates['N']['parasitic']:.1f} "
                     f"| {1e15 * plates['P']['coupling']:.2f} |")
    if crossings:
        lines += ["", "## Crossing corners", "",
                  "`make crossings` runs the bench once, without mismatch, at the corners of the range that "
                  "signoff/sar_core.toml does not hold (signoff/crossings.toml).", "",
                  "| Corner | Devices, supply, temperature, passives | DNL max | DNL min | INL max | INL min "
                  "| Tap step min | Tap step max | Cp / C |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for corner, run in crossings.items():
            f = run["figures"]
            where = corner_names.get(corner, "")
            lines.append(f"| {corner} | {where} | {f['dnl_max_lsb']:+.3f} | {f['dnl_min_lsb']:+.3f} | {f['inl_max_lsb']:+.3f} "
                         f"| {f['inl_min_lsb']:+.3f} | {f['rdac_step_min']:.4f} | {f['rdac_step_max']:.4f} "
                         f"| {100 * f['parasitic_ratio']:.3f} % |")
    lines += ["", "## Group weights at nominal tt", "",
              "Each group's differential weight over its share of the side's units.", "",
              "| Group | Units | P weight | N weight | P over ideal share | N over ideal share |",
              "|---|---|---|---|---|---|"]
    weights = corners["tt"]["weights"]
    total = sum(count for _name, count in cdac_groups.GROUPS)
    scale = {side: sum(weights[side].values()) for side in SIDES}
    for name, units in cdac_groups.GROUPS:
        share = units / total
        lines.append(f"| {name} | {units} | {weights['P'][name]:.6f} | {weights['N'][name]:.6f} | "
                     f"{weights['P'][name] / scale['P'] / share:.5f} | {weights['N'][name] / scale['N'] / share:.5f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", default="build/signoff/sar_core")
    parser.add_argument("--sizing", default="build/sizing/sizing.json")
    parser.add_argument("--long", help="a signoff sim folder of `make long`")
    parser.add_argument("--crossings", help="a signoff sim folder of `make crossings`")
    parser.add_argument("--crossings-config", default="signoff/crossings.toml")
    parser.add_argument("--out", default="doc/sar_analog.md")
    args = parser.parse_args()
    folder = Path(args.signoff)
    sizing = json.loads(Path(args.sizing).read_text())
    c_units = {corner: sizing["c_unit_ff"][key] * 1e-15 for corner, key in CORNER_CAP.items()}
    try:
        corners, samples = read_runs(folder)
        extracted = read_netlist(folder / "netlists" / "sar_analog.spice")
        long_samples = read_samples(args.long) if args.long else None
        crossings = read_corners(args.crossings) if args.crossings else None
        text = render(corners, samples, extracted, c_units, sizing["sigma_unit"], long_samples, crossings,
                      describe(Path(args.crossings_config)))
    except ReportError as error:
        sys.exit(f"sar_analog report: {error}")
    Path(args.out).write_text(text)


if __name__ == "__main__":
    main()
