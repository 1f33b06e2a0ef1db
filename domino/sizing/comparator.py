import math
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from domino.analysis.comparator import ComparatorError, decision_time
from domino.analysis.settle import SettleError, read_wrdata

from .rdac import Corner, model_lines, run_decks, temperature_name
from .unitcap import SizingError

BOLTZMANN = 1.380649e-23
CYCLE_NS = 25.0
QUARTER_LSB = 1 / 8192   # of VDDD, differential: the references follow the supply
DECISION_NS = 6.25
NOISE_LIMIT_V = 0.25e-3
NOISE_TARGET_V = 0.20e-3  # the model takes gamma at one bias and cuts the window at one edge
TAIL_FAULT = 4            # tail length factor of the comparator_tail_long fault
CYCLES = 4
FIRST_EDGE_NS = 5.0
STEP_PS = 5
NOISE_FREQUENCY = 1e9     # above the flicker corner of the input pair
TEMPERATURES = (-40, 27, 125)
PROCESSES = ("tt", "ss", "ff")
SUPPLIES = (1.62, 1.8, 1.98)
CAP_LENGTHS = (0.5, 1.0, 1.5, 2.0, 3.0)   # candidates for the noise capacitors, um
PORTS = ("INP", "INN", "CLK", "OUTP", "OUTN", "VDDD", "VSS")


# TOPOLOGY

@dataclass(frozen=True)
class Size:
    w: float        # per finger, um
    l: float
    fingers: int


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    d: str
    g: str
    s: str
    size: str
    role: str

    @property
    def b(self):
        return "VSS" if self.kind == "nfet" else "VDDD"


DEVICES = (
    Device("MIP", "nfet", "P", "INP", "TAIL", "input", "input pair, P side"),
    Device("MIN", "nfet", "Q", "INN", "TAIL", "input", "input pair, N side"),
    Device("MT", "nfet", "TAIL", "CK", "VSS", "tail", "tail"),
    Device("MLNX", "nfet", "X", "Y", "P", "latch_n", "latch nfet, X side"),
    Device("MLNY", "nfet", "Y", "X", "Q", "latch_n", "latch nfet, Y side"),
    Device("MLPX", "pfet", "X", "Y", "VDDD", "latch_p", "latch pfet, X side"),
    Device("MLPY", "pfet", "Y", "X", "VDDD", "latch_p", "latch pfet, Y side"),
    Device("MRX", "pfet", "X", "CK", "VDDD", "reset", "reset"),
    Device("MRY", "pfet", "Y", "CK", "VDDD", "reset", "reset"),
    Device("MRP", "pfet", "P", "CK", "VDDD", "reset", "reset"),
    Device("MRQ", "pfet", "Q", "CK", "VDDD", "reset", "reset"),
    Device("MCP", "nfet", "VSS", "P", "VSS", "noise_cap", "noise capacitor"),
    Device("MCQ", "nfet", "VSS", "Q", "VSS", "noise_cap", "noise capacitor"),
    Device("MB1N", "nfet", "CLKB", "CLK", "VSS", "buffer1_n", "clock buffer, first inverter"),
    Device("MB1P", "pfet", "CLKB", "CLK", "VDDD", "buffer1_p", "clock buffer, first inverter"),
    Device("MB2N", "nfet", "CK", "CLKB", "VSS", "buffer2_n", "clock buffer, second inverter"),
    Device("MB2P", "pfet", "CK", "CLKB", "VDDD", "buffer2_p", "clock buffer, second inverter"),
    Device("MIXN", "nfet", "XB", "X", "VSS", "logic_n", "output inverter"),
    Device("MIXP", "pfet", "XB", "X", "VDDD", "logic_p", "output inverter"),
    Device("MIYN", "nfet", "YB", "Y", "VSS", "logic_n", "output inverter"),
    Device("MIYP", "pfet", "YB", "Y", "VDDD", "logic_p", "output inverter"),
    Device("MSAN1", "nfet", "OUTP", "YB", "VSS", "logic_n", "SR latch NOR, OUTP"),
    Device("MSAN2", "nfet", "OUTP", "OUTN", "VSS", "logic_n", "SR latch NOR, OUTP"),
    Device("MSAP1", "pfet", "NA", "YB", "VDDD", "logic_p", "SR latch NOR, OUTP"),
    Device("MSAP2", "pfet", "OUTP", "OUTN", "NA", "logic_p", "SR latch NOR, OUTP"),
    Device("MSBN1", "nfet", "OUTN", "XB", "VSS", "logic_n", "SR latch NOR, OUTN"),
    Device("MSBN2", "nfet", "OUTN", "OUTP", "VSS", "logic_n", "SR latch NOR, OUTN"),
    Device("MSBP1", "pfet", "NB", "XB", "VDDD", "logic_p", "SR latch NOR, OUTN"),
    Device("MSBP2", "pfet", "OUTN", "OUTP", "NB", "logic_p", "SR latch NOR, OUTN"),
)

# The input pair is wide for offset and for the integration charge, and the short, narrow tail
# keeps the pair near weak inversion, where gm/I is high. Both halves of the latch are small so
# that regeneration loads P, Q, X and Y little. The noise capacitors' length is chosen below.
SIZES = {
    "input": Size(4.0, 0.3, 8),
    "tail": Size(1.0, 0.5, 2),
    "latch_n": Size(1.0, 0.15, 2),
    "latch_p": Size(0.5, 0.15, 4),
    "reset": Size(1.0, 0.15, 1),
    "noise_cap": Size(2.0, CAP_LENGTHS[0], 2),
    "buffer1_n": Size(0.65, 0.15, 1),
    "buffer1_p": Size(1.3, 0.15, 1),
    "buffer2_n": Size(1.3, 0.15, 1),
    "buffer2_p": Size(1.3, 0.15, 2),
    "logic_n": Size(0.65, 0.15, 1),
    "logic_p": Size(1.3, 0.15, 1),
}

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}


def subcircuit(name, sizes):
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for device in DEVICES:
        size = sizes[device.size]
        lines.append(f"X{device.name} {device.d} {device.g} {device.s} {device.b} {MODELS[device.kind]} "
                     f"W={size.w * size.fingers:.6g} L={size.l:.6g} nf={size.fingers}")
    return lines + [".ends"]


def with_tail(sizes, factor):
    return dict(sizes, tail=replace(sizes["tail"], l=round(sizes["tail"].l * factor, 3)))


def with_cap(sizes, length):
    return dict(sizes, noise_cap=replace(sizes["noise_cap"], l=length))


# DECKS

@dataclass(frozen=True)
class Point:
    process: str
    vdd: float

    @property
    def name(self):
        return f"{self.process}_{self.vdd:g}".replace(".", "p")


def inputs(vdd, cycles=CYCLES):
    """Differential input of the opposite sign before every edge, so every decision moves the SR latch."""
    points = []
    for cycle in range(cycles):
        change = FIRST_EDGE_NS + (cycle - 0.5) * CYCLE_NS if cycle else 0.0
        sign = 1 if cycle % 2 == 0 else -1
        if cycle:
            points.append((change, -sign))
            change += 0.01
        points.append((change, sign))
    p = " ".join(f"{t:.4g}n {vdd / 2 + s * vdd * QUARTER_LSB / 2:.9g}" for t, s in points)
    n = " ".join(f"{t:.4g}n {vdd / 2 - s * vdd * QUARTER_LSB / 2:.9g}" for t, s in points)
    return p, n


def expected_bits(cycles=CYCLES):
    return [1 if cycle % 2 == 0 else 0 for cycle in range(cycles)]


def gm_vector(instance):
    return f"@m.{instance}.xmip.m{MODELS['nfet']}[gm]"


def vth_vector(instance):
    return f"@m.{instance}.xmlpx.m{MODELS['pfet']}[vth]"


def instance_vectors(instance):
    return [f"v({instance}.x)", f"v({instance}.y)", f"v(outp_{instance})", f"v(outn_{instance})",
            gm_vector(instance), vth_vector(instance)]


def deck(point, designs, cycles=CYCLES):
    """Every design of {instance: sizes} side by side on one clock, then the input device's noise."""
    vdd = point.vdd
    corner = Corner(point.name, point.process, vdd, "nom", "nom")
    p, n = inputs(vdd, cycles)
    lines = [f"* comparator sizing at {point.process}, {vdd:g} V", *model_lines(corner)]
    for instance, sizes in designs.items():
        lines += subcircuit(f"comparator_{instance}", sizes)
    lines += [f"vdd vddd 0 {vdd}",
              f"vclk clk 0 pulse(0 {vdd} {FIRST_EDGE_NS}n 50p 50p {CYCLE_NS / 2 - 0.05:.4g}n {CYCLE_NS}n)",
              f"vinp inp 0 pwl({p})", f"vinn inn 0 pwl({n})"]
    for instance in designs:
        lines.append(f"{instance} inp inn clk outp_{instance} outn_{instance} vddd 0 comparator_{instance}")
        lines += [f"cp_{instance} outp_{instance} 0 5f", f"cn_{instance} outn_{instance} 0 5f"]

    # Input device alone, in strong inversion at the start of integration
    size = next(iter(designs.values()))["input"]
    lines += ["* NOISE OF THE INPUT DEVICE",
              f"vng ng 0 dc {vdd / 2:.9g} ac 1", "vns ns 0 0.1", f"vnd nd_supply 0 {vdd - 0.25:.9g}",
              "rnd nd_supply nd 1 noisy=0",
              f"xnoise nd ng ns 0 {MODELS['nfet']} W={size.w * size.fingers:.6g} L={size.l:.6g} nf={size.fingers}"]

    vectors = ["v(clk)"] + [vector for instance in designs for vector in instance_vectors(instance)]
    stop = FIRST_EDGE_NS + (cycles - 0.5) * CYCLE_NS
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for temp in TEMPERATURES:
        name = temperature_name(temp)
        lines += [f"option temp={temp}", f"save {' '.join(vectors)}",
                  f"tran {STEP_PS}p {stop:g}n 0 {STEP_PS}p", f"wrdata tran_{name}.txt {' '.join(vectors)}",
                  "save all", f"noise v(nd) vng lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
                  f"echo gm = $&@m.xnoise.m{MODELS['nfet']}[gm] > noise_{name}.txt",
                  f"echo onoise = $&onoise_spectrum >> noise_{name}.txt"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENTS

@dataclass
class Result:
    decision_ns: float      # slowest of the alternating decisions
    sigma_v: float          # integration-time model, input-referred, differential
    gamma: float
    window_ps: float
    charge_gain: float      # integral of the input device's gm over the window, S s
    gm_weighted: float      # integral of gm squared over integral of gm, S


def read_noise(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} not found")
    values = {}
    for line in path.read_text().splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            raise SizingError(f"{path}: cannot parse {line!r}")
        try:
            values[parts[0].strip()] = float(parts[1])
        except ValueError:
            raise SizingError(f"{path}: cannot parse {line!r}") from None
    if set(values) != {"gm", "onoise"} or values["gm"] <= 0 or not values["onoise"] > 0:
        raise SizingError(f"{path}: expected positive gm and onoise, found {values}")
    return values


def gamma(noise, temp):
    return noise["onoise"] ** 2 / (4 * BOLTZMANN * (temp + 273.15) * noise["gm"])


def integration(time, clock, x, y, gm, vth, vdd):
    """The first decision's window, from the clock edge until X or Y is a pfet threshold below VDDD."""
    rising = np.flatnonzero((clock[:-1] < vdd / 2) & (clock[1:] >= vdd / 2))
    if len(rising) == 0:
        raise SizingError("the clock never rises")
    i = rising[0]
    start = time[i] + (vdd / 2 - clock[i]) * (time[i + 1] - time[i]) / (clock[i + 1] - clock[i])
    after = time > start
    engaged = after & (np.minimum(x, y) < vdd - np.abs(vth))
    if not engaged.any():
        raise SizingError("neither X nor Y fell a pfet threshold after the first edge")
    end = time[np.argmax(engaged)]
    inside = (time >= start) & (time <= end)
    if inside.sum() < 5:
        raise SizingError(f"the integration window holds {inside.sum()} timepoints")
    charge = np.trapezoid(gm[inside], time[inside])
    weighted = np.trapezoid(gm[inside] ** 2, time[inside]) / charge
    return end - start, charge, weighted


def measure(folder, temp, instance, vdd, cycles=CYCLES):
    name = temperature_name(temp)
    names = ["v(clk)"] + instance_vectors(instance)
    try:
        time, waves = read_wrdata(Path(folder) / f"tran_{name}.txt", names)
    except SettleError as error:
        raise SizingError(str(error)) from None
    x, y, outp, outn, gm, vth = (waves[vector] for vector in instance_vectors(instance))
    clock = waves["v(clk)"]
    slowest = 0.0
    for cycle, bit in enumerate(expected_bits(cycles)):
        if cycle == 0:
            continue  # the SR latch starts from the operating point, which holds no decision
        edge = (FIRST_EDGE_NS + cycle * CYCLE_NS - 1.0) * 1e-9
        try:
            seconds, _ = decision_time(time, clock, outp, outn, edge, vdd, CYCLE_NS / 2 * 1e-9 - 0.5e-9, bit,
                                       x=x, y=y)
        except ComparatorError as error:
            raise SizingError(f"{folder} {instance} at {temp} C, cycle {cycle}: {error}") from None
        slowest = max(slowest, seconds)
    if cycles > 1 and not slowest:
        raise SizingError(f"{folder} {instance} at {temp} C: no decision was measured")
    window, charge, weighted = integration(time, clock, x, y, gm, vth, vdd)
    g = gamma(read_noise(Path(folder) / f"noise_{name}.txt"), temp)
    sigma = math.sqrt(4 * BOLTZMANN * (temp + 273.15) * g / charge)
    return Result(slowest * 1e9, sigma, g, window * 1e12, charge, weighted)


# SIZING

@dataclass
class ComparatorSizing:
    sizes: dict
    results: dict           # (process, vdd, temp) -> Result
    fault: dict             # the same with the tail TAIL_FAULT times longer
    candidates: dict        # noise-capacitor length -> worst sigma over the range
    seconds: float

    def worst(self, field, results=None):
        results = self.results if results is None else results
        key = max(results, key=lambda key: getattr(results[key], field))
        return key, getattr(results[key], field)

    def slow_down(self):
        ratios = {key: self.fault[key].decision_ns / self.results[key].decision_ns for key in self.results}
        return min(ratios.values()), max(ratios.values())

    def devices(self):
        table = {}
        for device in DEVICES:
            size = self.sizes[device.size]
            table[device.name] = {"kind": device.kind, "w": round(size.w * size.fingers, 6), "l": size.l,
                                  "fingers": size.fingers, "d": device.d, "g": device.g, "s": device.s,
                                  "b": device.b, "role": device.role}
        return table


def points():
    return [Point(process, vdd) for process in PROCESSES for vdd in SUPPLIES]


def run(designs, folder, cycles=CYCLES, reuse=False):
    decks = {point.name: deck(point, designs, cycles) for point in points()}
    runs = run_decks(decks, folder, analyses=2, reuse=reuse)
    return {(point.process, point.vdd, temp): {instance: measure(runs[point.name], temp, instance, point.vdd, cycles)
                                               for instance in designs}
            for point in points() for temp in TEMPERATURES}


def size_comparator(folder, reuse=False):
    started = time.monotonic()
    folder = Path(folder)

    # Noise capacitors: the shortest that meets the noise target everywhere in the range
    candidates = {f"xl{index}": with_cap(SIZES, length) for index, length in enumerate(CAP_LENGTHS)}
    sweep = run(candidates, folder / "candidates", cycles=1, reuse=reuse)
    worst = {length: max(sweep[key][f"xl{index}"].sigma_v for key in sweep)
             for index, length in enumerate(CAP_LENGTHS)}
    chosen = next((length for length in CAP_LENGTHS if worst[length] <= NOISE_TARGET_V), None)
    if chosen is None:
        raise SizingError(f"no noise capacitor meets {NOISE_TARGET_V * 1e6:.0f} uV: "
                          + ", ".join(f"L {length} um {sigma * 1e6:.0f} uV" for length, sigma in worst.items()))
    sizes = with_cap(SIZES, chosen)

    # The design and the long-tail fault side by side
    both = run({"xdesign": sizes, "xfault": with_tail(sizes, TAIL_FAULT)}, folder / "design", reuse=reuse)
    results = {key: value["xdesign"] for key, value in both.items()}
    fault = {key: value["xfault"] for key, value in both.items()}
    sizing = ComparatorSizing(sizes, results, fault, worst, time.monotonic() - started)
    key, slowest = sizing.worst("decision_ns")
    if slowest > DECISION_NS:
        raise SizingError(f"decision takes {slowest:.2f} ns at {key}, over {DECISION_NS} ns")
    key, sigma = sizing.worst("sigma_v")
    if sigma > NOISE_LIMIT_V:
        raise SizingError(f"noise {sigma * 1e6:.0f} uV at {key}, over {NOISE_LIMIT_V * 1e6:.0f} uV")
    return sizing
