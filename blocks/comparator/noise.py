import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from domino.analysis.comparator import (ComparatorError, clock_edges, decision_time, fit_levels,  # noqa: E402
                                        read_waveforms)
from domino.sizing.rdac import ERROR, Corner, model_lines  # noqa: E402
from domino.sizing.unitcap import SizingError  # noqa: E402

BOLTZMANN = 1.380649e-23
PORTS = ("INP", "INN", "CLK", "OUTP", "OUTN", "VDDD", "VSS")
INPUT_PAIR = {"XMIP": ("INP", "MIP"), "XMIN": ("INN", "MIN")}   # instance: (gate, sizing device)
POINTS = (("tt", 1.8, 27), ("ff", 1.8, 125), ("ss", 1.62, -40))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# NOISE SOURCES
HOLD_PS = 20.0
WHITE_RATIO = 50        # integration window over HOLD_PS, at least
SEED = 1

# INPUT LEVELS
LEVELS = 9              # spread evenly over +/- SPAN sigma_A
SPAN = 3.0
SWEEPS = 60             # decisions per level, in a shuffled order each sweep
SE_LIMIT = 0.10         # of sigma_B

# CLOCK
# The noise run is clocked at 80 MHz with 5 ns high, so that 7.5 ns of reset remain. The rate
# check below compares it with the SAR's 40 MHz clock on the same inputs without noise.
PERIOD_NS = 12.5
HIGH_NS = 5.0
REFERENCE_PERIOD_NS = 25.0
REFERENCE_HIGH_NS = 12.5
FIRST_NS = 2.0
CHANGE_NS = 0.5         # after the falling edge, the input moves to the next level
RAMP_NS = 0.05
READ_NS = 0.2           # before the falling edge, the SR latch is read
OUTPUT_LOAD_FF = 5.0
RECORD_PS = 100         # interpolated record of the noise run
CHECK_STEP_PS = 5

# RATE CHECK
# Alternating signs, so that every decision moves the SR latch and the previous decision always
# works against the next one. The tiny amplitudes show any memory that a short reset leaves.
CHECK_UV = (20.0, 100.0, 400.0, 5.0, 1.0, 50.0, 0.5, 2.0)
DECISION_MATCH = 0.01   # relative, against 40 MHz
RESET_LIMIT_MV = 2.0    # X, Y, P and Q below VDDD at the rising edge
RESET_NODES = ("x", "y", "p", "q")

LOW_LEVEL = 0.3
HIGH_LEVEL = 0.7
TIMEOUT = 1800


class NoiseError(RuntimeError):
    pass


# NOISE DENSITY

def density(gamma, gm, temp):
    """One-sided gate-referred density of the channel noise, V^2/Hz."""
    if not gamma > 0 or not gm > 0:
        raise NoiseError(f"gamma {gamma} and gm {gm} S must be positive")
    return 4 * BOLTZMANN * (temp + 273.15) * gamma / gm


def sigma_step(one_sided, hold):
    """Standard deviation of a held Gaussian sequence whose low-frequency density is one_sided.

    Independent samples of variance s^2, each held for hold seconds, have the autocorrelation
    s^2 (1 - |tau| / hold) for |tau| < hold. Its integral, s^2 hold, is the two-sided density
    at low frequency, which must equal one_sided / 2, so s = sqrt(one_sided / (2 hold)). The
    density falls as sinc^2(f hold), 0.13 % down at 1 / (50 hold).
    """
    if not one_sided > 0 or not hold > 0:
        raise NoiseError(f"density {one_sided} V^2/Hz and hold {hold} s must be positive")
    return math.sqrt(one_sided / (2 * hold))


# INPUTS

@dataclass(frozen=True)
class Point:
    process: str
    vdd: float
    temp: float

    @property
    def name(self):
        return f"{self.process}_{self.vdd:g}_{self.temp:g}"

    @property
    def folder(self):
        return self.name.replace(".", "p").replace("-", "m")


def read_sizing(path, point):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} not found")
    try:
        sizing = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NoiseError(f"{path}: not JSON ({error})") from None
    try:
        comparator = sizing["comparator"]
        points, devices = comparator["points"], comparator["devices"]
    except (KeyError, TypeError):
        raise NoiseError(f"{path} holds no comparator sizing (comparator.points and comparator.devices)") from None
    if point.name not in points:
        raise NoiseError(f"{path} has no comparator point {point.name} (it holds {', '.join(sorted(points))})")
    entry = points[point.name]
    values = {}
    for key in ("sigma_uv", "gamma", "window_ps", "gm_weighted_ms"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise NoiseError(f"{path}, comparator point {point.name}: {key} is {value!r}, not a positive number")
        values[key] = float(value)
    return values, devices


def read_netlist(path, devices):
    """The comparator subcircuit, refused unless its ports and input pair are the sized ones."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} not found")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: cannot be read ({error})") from None
    starts = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+comparator\b", line, re.I)]
    if len(starts) != 1:
        raise NoiseError(f"{path}: {len(starts)} '.subckt comparator' lines, not one")
    start = starts[0]
    ports = tuple(word.upper() for word in lines[start].split()[2:])
    if ports != PORTS:
        raise NoiseError(f"{path}: the comparator's ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    ends = [index for index in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)]
    if not ends:
        raise NoiseError(f"{path}: the comparator subcircuit has no .ends")
    body = lines[start:ends[0] + 1]

    for instance, (gate, name) in INPUT_PAIR.items():
        found = [line.split() for line in body if line.split()[:1] == [instance]]
        if len(found) != 1:
            raise NoiseError(f"{path}: {len(found)} lines for the input device {instance}, not one")
        words = found[0]
        if len(words) < 6 or words[2].upper() != gate:
            raise NoiseError(f"{path}: {instance} does not have its gate on {gate}")
        given = {}
        for word in words[6:]:
            match = re.fullmatch(rf"(\w+)=({NUMBER})", word)
            if not match:
                raise NoiseError(f"{path}: cannot read {word!r} on {instance}")
            given[match[1].lower()] = float(match[2])
        sized = devices.get(name, {})
        for key, sizing_key in (("w", "w"), ("l", "l"), ("nf", "fingers")):
            if key not in given or sizing_key not in sized or not math.isclose(given[key], sized[sizing_key]):
                raise NoiseError(f"{path}: {instance} has {key}={given.get(key)} where the sizing's {name} has "
                                 f"{sizing_key} {sized.get(sizing_key)}, so its noise does not belong to this netlist")
    return body


# DECKS

def levels(sigma_a):
    return [(index - (LEVELS - 1) / 2) * 2 * SPAN / (LEVELS - 1) * sigma_a for index in range(LEVELS)]


def schedule(count, sweeps, seed=SEED):
    """Level index of every cycle: each sweep visits every level once, in its own shuffled order."""
    generator = np.random.default_rng(seed)
    return [int(index) for _ in range(sweeps) for index in generator.permutation(count)]


def pwl(values, period, high):
    """Times and values of an input that takes values[k] for cycle k, moving during the reset."""
    points = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        change = FIRST_NS + (cycle - 1) * period + high + CHANGE_NS
        points += [(change, values[cycle - 1]), (change + RAMP_NS, values[cycle])]
    return points


def pwl_source(name, node, points):
    pairs = [f"{moment:.6f}n {value:.12g}" for moment, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for index in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[index:index + 6]))
    lines.append("+ )")
    return lines


def noise_source(name, plus, minus, sigma, hold):
    return f"{name} {plus} {minus} dc 0 trrandom(2 {hold:.6g} 0 {sigma:.6g} 0)"


def clock_source(name, node, vdd, period, high):
    return f"{name} {node} 0 pulse(0 {vdd:g} {FIRST_NS:g}n 50p 50p {high - 0.05:.6g}n {period:g}n)"


def control(point, vectors, step, stop, record, interpolate):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", f"option temp={point.temp:g}"]
    if interpolate:
        lines.append("option interp")
    return lines + [f"save {' '.join(vectors)}", f"tran {step:g}p {stop:.6g}n 0 {step:g}p",
                    f"wrdata {record} {' '.join(vectors)}", ".endc", ".end"]


def differential(vdd, volts):
    return ([vdd / 2 + value / 2 for value in volts], [vdd / 2 - value / 2 for value in volts])


NOISE_VECTORS = ("v(clk)", "v(outp)", "v(outn)")


def noise_deck(point, values, body, models, sweeps=SWEEPS, seed=SEED):
    """The comparator clocked once for every scheduled level, with a held Gaussian source in series with each input."""
    step = sigma_step(density(values["gamma"], values["gm_weighted_ms"] * 1e-3, point.temp), HOLD_PS * 1e-12)
    inputs = levels(values["sigma_uv"] * 1e-6)
    volts = [inputs[index] for index in schedule(len(inputs), sweeps, seed)]
    positive, negative = differential(point.vdd, volts)
    stop = FIRST_NS + (len(volts) - 1) * PERIOD_NS + HIGH_NS + 2 * READ_NS
    lines = [f"* comparator transient noise at {point.process}, {point.vdd:g} V, {point.temp:g} C", *models, *body,
             f".option seed={seed}",
             f"vdd vddd 0 {point.vdd:g}", clock_source("vclk", "clk", point.vdd, PERIOD_NS, HIGH_NS),
             *pwl_source("vinp", "sp", pwl(positive, PERIOD_NS, HIGH_NS)),
             *pwl_source("vinn", "sn", pwl(negative, PERIOD_NS, HIGH_NS)),
             "* INPUT PAIR NOISE",
             noise_source("vnoisep", "inp", "sp", step, HOLD_PS * 1e-12),
             noise_source("vnoisen", "inn", "sn", step, HOLD_PS * 1e-12),
             "xdut inp inn clk outp outn vddd 0 comparator",
             f"cp outp 0 {OUTPUT_LOAD_FF:g}f", f"cn outn 0 {OUTPUT_LOAD_FF:g}f",
             *control(point, NOISE_VECTORS, RECORD_PS, stop, "noise.txt", interpolate=True)]
    return "\n".join(lines) + "\n", volts, step


RATES = {"ref": (REFERENCE_PERIOD_NS, REFERENCE_HIGH_NS), "fast": (PERIOD_NS, HIGH_NS)}


def check_vectors(name):
    return [f"v(clk_{name})", f"v(outp_{name})", f"v(outn_{name})"] + [f"v(x{name}.{node})" for node in RESET_NODES]


def check_amplitudes():
    return [(1 if cycle % 2 == 0 else -1) * value * 1e-6 for cycle, value in enumerate(CHECK_UV)]


def check_deck(point, body, models):
    """The comparator at 40 MHz and at the noise run's clock side by side, on the same inputs and without noise."""
    lines = [f"* comparator rate check at {point.process}, {point.vdd:g} V, {point.temp:g} C", *models, *body,
             f"vdd vddd 0 {point.vdd:g}"]
    positive, negative = differential(point.vdd, check_amplitudes())
    vectors = []
    for name, (period, high) in RATES.items():
        lines += [clock_source(f"vclk_{name}", f"clk_{name}", point.vdd, period, high),
                  *pwl_source(f"vinp_{name}", f"inp_{name}", pwl(positive, period, high)),
                  *pwl_source(f"vinn_{name}", f"inn_{name}", pwl(negative, period, high)),
                  f"x{name} inp_{name} inn_{name} clk_{name} outp_{name} outn_{name} vddd 0 comparator",
                  f"cp_{name} outp_{name} 0 {OUTPUT_LOAD_FF:g}f", f"cn_{name} outn_{name} 0 {OUTPUT_LOAD_FF:g}f"]
        vectors += check_vectors(name)
    stop = FIRST_NS + len(CHECK_UV) * REFERENCE_PERIOD_NS
    lines += control(point, vectors, CHECK_STEP_PS, stop, "check.txt", interpolate=False)
    return "\n".join(lines) + "\n"


# NGSPICE

def run_ngspice(folder, text, temp, timeout=TIMEOUT):
    """Runs one deck in its own folder on one thread: CPU seconds and wall seconds."""
    if not shutil.which("ngspice"):
        raise NoiseError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(text)
    started = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, OMP_NUM_THREADS="1"))
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - started
    text = (folder / "ngspice.log").read_text(errors="replace")
    error = ERROR.search(text)
    if error:
        line = text[text.rfind("\n", 0, error.start()) + 1:].split("\n", 1)[0].strip()
        raise NoiseError(f"ngspice failed: {folder}/ngspice.log: {line}")
    if process.returncode != 0:
        reason = f"killed after {timeout} s" if wall >= timeout else f"exit {process.returncode}"
        raise NoiseError(f"ngspice failed: {folder}/ngspice.log: {reason}")
    temps = [float(value) for value in re.findall(r"^Doing analysis at TEMP = (\S+) ", text, re.M)]
    if temps != [temp]:
        raise NoiseError(f"ngspice failed: {folder}/ngspice.log: analyses ran at {temps}, not {temp:g} C")
    return usage.ru_utime + usage.ru_stime, wall


def read_record(path, names):
    try:
        return read_waveforms(path, names)
    except ComparatorError as error:
        raise NoiseError(str(error)) from None


# DECISIONS

def count_decisions(time_axis, clock, outp, outn, vdd, delay):
    """The bit of every rising clock edge, read delay seconds after it: 1 when OUTP is high and OUTN low.

    Outputs that are not complementary at the read (one above HIGH_LEVEL of vdd and the other
    below LOW_LEVEL) make an undecided cycle, which is refused.
    """
    try:
        edges = clock_edges(time_axis, clock, vdd)
    except ComparatorError as error:
        raise NoiseError(str(error)) from None
    time_axis = np.asarray(time_axis, dtype=float)
    outp, outn = np.asarray(outp, dtype=float), np.asarray(outn, dtype=float)
    if outp.shape != time_axis.shape or outn.shape != time_axis.shape:
        raise NoiseError(f"outp and outn must have the {time_axis.size} samples of time")
    if not edges.size:
        raise NoiseError("the clock never rises")
    bits = []
    for cycle, edge in enumerate(edges):
        read = edge + delay
        if read > time_axis[-1]:
            raise NoiseError(f"cycle {cycle}: the read at {read * 1e9:.3f} ns lies past the end of the record "
                             f"({time_axis[-1] * 1e9:.3f} ns)")
        if cycle + 1 < edges.size and read >= edges[cycle + 1]:
            raise NoiseError(f"cycle {cycle}: the read at {read * 1e9:.3f} ns reaches the next rising edge")
        p, n = float(np.interp(read, time_axis, outp)), float(np.interp(read, time_axis, outn))
        if p >= HIGH_LEVEL * vdd and n <= LOW_LEVEL * vdd:
            bits.append(1)
        elif n >= HIGH_LEVEL * vdd and p <= LOW_LEVEL * vdd:
            bits.append(0)
        else:
            raise NoiseError(f"cycle {cycle} is undecided: OUTP {p:.3f} V and OUTN {n:.3f} V at "
                             f"{read * 1e9:.3f} ns are not complementary")
    return bits


def tally(volts, bits):
    if len(volts) != len(bits):
        raise NoiseError(f"{len(bits)} decisions where {len(volts)} cycles were scheduled")
    distinct = sorted(set(volts))
    ones = [sum(bit for volt, bit in zip(volts, bits) if volt == level) for level in distinct]
    totals = [volts.count(level) for level in distinct]
    return distinct, ones, totals


def standard_errors(levels_v, totals, offset, sigma):
    """Standard errors of offset and sigma from the probit fit's Fisher information."""
    z = (np.asarray(levels_v, dtype=float) - offset) / sigma
    totals = np.asarray(totals, dtype=float)
    phi = np.exp(-z * z / 2) / math.sqrt(2 * math.pi)
    cdf = np.array([0.5 * math.erfc(-value / math.sqrt(2)) for value in z])
    weight = totals * phi ** 2 / (cdf * (1 - cdf)) / sigma ** 2
    information = np.array([[np.sum(weight), np.sum(weight * z)], [np.sum(weight * z), np.sum(weight * z * z)]])
    try:
        covariance = np.linalg.inv(information)
    except np.linalg.LinAlgError:
        raise NoiseError("the fit's Fisher information is singular") from None
    return math.sqrt(covariance[0, 0]), math.sqrt(covariance[1, 1])


def fit(volts, bits):
    distinct, ones, totals = tally(volts, bits)
    try:
        offset, sigma = fit_levels(distinct, ones, totals)
    except ComparatorError as error:
        raise NoiseError(f"S-curve fit: {error}") from None
    offset_error, sigma_error = standard_errors(distinct, totals, offset, sigma)
    return {"levels_uv": [round(level * 1e6, 4) for level in distinct], "ones": ones, "totals": totals,
            "offset_uv": offset * 1e6, "offset_se_uv": offset_error * 1e6,
            "sigma_b_uv": sigma * 1e6, "sigma_b_se_uv": sigma_error * 1e6}


def rate_check(path, vdd):
    """Decision times and reset residue of the two clocks; refused unless they agree."""
    names = [name for rate in RATES for name in check_vectors(rate)]
    time_axis, waves = read_record(path, names)
    times, residue = {}, {}
    for rate, (period, high) in RATES.items():
        wave = {name: waves[vector] for name, vector in zip(("clk", "outp", "outn", *RESET_NODES), check_vectors(rate))}
        try:
            edges = clock_edges(time_axis, wave["clk"], vdd)
        except ComparatorError as error:
            raise NoiseError(f"rate check, {period:g} ns clock: {error}") from None
        if edges.size < len(CHECK_UV):
            raise NoiseError(f"rate check, {period:g} ns clock: {edges.size} rising edges, not {len(CHECK_UV)}")
        times[rate], residue[rate] = [], []
        for cycle, amplitude in enumerate(check_amplitudes()):
            if cycle == 0:
                continue  # the SR latch starts from the operating point, which holds no decision
            try:
                seconds, _ = decision_time(time_axis, wave["clk"], wave["outp"], wave["outn"], edges[cycle] - 0.5e-9,
                                           vdd, (high - 0.5) * 1e-9, int(amplitude > 0), x=wave["x"], y=wave["y"])
            except ComparatorError as error:
                raise NoiseError(f"rate check, {period:g} ns clock, cycle {cycle} "
                                 f"({amplitude * 1e6:+g} uV): {error}") from None
            times[rate].append(seconds)
            residue[rate].append(max(vdd - float(np.interp(edges[cycle], time_axis, wave[node]))
                                     for node in RESET_NODES))
    mismatch = max(abs(fast / ref - 1) for fast, ref in zip(times["fast"], times["ref"]))
    if mismatch > DECISION_MATCH:
        raise NoiseError(f"rate check: the decision time at {PERIOD_NS:g} ns differs from {REFERENCE_PERIOD_NS:g} ns "
                         f"by {mismatch * 100:.2f} %, over {DECISION_MATCH * 100:g} %")
    worst = max(residue["fast"])
    if worst > RESET_LIMIT_MV * 1e-3:
        raise NoiseError(f"rate check: reset leaves a node {worst * 1e3:.3f} mV below VDDD at a rising edge, "
                         f"over {RESET_LIMIT_MV:g} mV")
    return {"decision_ps": {rate: [round(value * 1e12, 2) for value in values] for rate, values in times.items()},
            "decision_mismatch": mismatch,
            "reset_residue_mv": {rate: max(values) * 1e3 for rate, values in residue.items()}}


# POINTS

def prepare(point, sizing, netlist):
    values, devices = read_sizing(sizing, point)
    body = read_netlist(netlist, devices)
    if values["window_ps"] < WHITE_RATIO * HOLD_PS:
        raise NoiseError(f"{point.name}: the window of {values['window_ps']:g} ps is under {WHITE_RATIO} noise "
                         f"samples of {HOLD_PS:g} ps, so the noise is not white across it")
    return values, body


def run_point(point, values, body, folder, sweeps=SWEEPS):
    try:
        models = model_lines(Corner(point.name, point.process, point.vdd, "nom", "nom"))
    except SizingError as error:
        raise NoiseError(str(error)) from None
    folder = Path(folder) / point.folder
    text, volts, step = noise_deck(point, values, body, models, sweeps)
    outcome = {}

    def check():
        try:
            cpu, wall = run_ngspice(folder / "check", check_deck(point, body, models), point.temp)
            outcome["check"] = dict(rate_check(folder / "check" / "check.txt", point.vdd), cpu_s=cpu, wall_s=wall)
        except NoiseError as error:
            outcome["check_error"] = error

    # The rate check runs beside the noise run, in its own process.
    thread = threading.Thread(target=check)
    thread.start()
    try:
        cpu, wall = run_ngspice(folder / "noise", text, point.temp)
    finally:
        thread.join()
    if "check_error" in outcome:
        raise outcome["check_error"]
    time_axis, waves = read_record(folder / "noise" / "noise.txt", NOISE_VECTORS)
    delay = (HIGH_NS - READ_NS) * 1e-9
    bits = count_decisions(time_axis, waves["v(clk)"], waves["v(outp)"], waves["v(outn)"], point.vdd, delay)
    result = fit(volts, bits)
    sigma_a = values["sigma_uv"]
    sv = density(values["gamma"], values["gm_weighted_ms"] * 1e-3, point.temp)
    return {"process": point.process, "vdd": point.vdd, "temp": point.temp,
            "sigma_a_uv": sigma_a, "gamma": values["gamma"], "gm_weighted_ms": values["gm_weighted_ms"],
            "window_ps": values["window_ps"], "density_nv_rthz": math.sqrt(sv) * 1e9,
            "hold_ps": HOLD_PS, "sigma_step_uv": step * 1e6, **result,
            "ratio": result["sigma_b_uv"] / sigma_a, "ratio_se": result["sigma_b_se_uv"] / sigma_a,
            "se_relative": result["sigma_b_se_uv"] / result["sigma_b_uv"],
            "decisions": len(bits), "cpu_s": cpu, "wall_s": wall, "s_per_decision": cpu / len(bits),
            "rate_check": outcome["check"]}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizing", type=Path, default=Path("build/sizing/sizing.json"))
    parser.add_argument("--netlist", type=Path, default=Path("blocks/comparator/comparator.spice"))
    parser.add_argument("--out", type=Path, default=Path("build/comparator_noise/noise.json"))
    parser.add_argument("--sweeps", type=int, default=SWEEPS, help="decisions per level")
    parser.add_argument("--point", action="append", metavar="PROCESS,VDD,TEMP",
                        help="a point of the range; default tt,1.8,27 ff,1.8,125 ss,1.62,-40")
    args = parser.parse_args(argv)
    try:
        chosen = POINTS
        if args.point:
            try:
                chosen = [(process, float(vdd), float(temp)) for process, vdd, temp in
                          (text.split(",") for text in args.point)]
            except ValueError:
                raise NoiseError(f"--point takes PROCESS,VDD,TEMP, not {args.point}") from None
        if args.sweeps < 1:
            raise NoiseError(f"--sweeps {args.sweeps} is not positive")
        points = [Point(*values) for values in chosen]
        prepared = {point: prepare(point, args.sizing, args.netlist) for point in points}

        # One thread waits on each point's ngspice processes.
        results, errors = {}, {}

        def work(point):
            try:
                results[point] = run_point(point, *prepared[point], args.out.parent, args.sweeps)
            except NoiseError as error:
                errors[point] = error

        threads = [threading.Thread(target=work, args=(point,)) for point in points]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if errors:
            raise NoiseError("; ".join(f"{point.name}: {error}" for point, error in errors.items()))
    except NoiseError as error:
        sys.exit(f"noise: {error}")

    report = {"sizing": str(args.sizing), "netlist": str(args.netlist), "seed": SEED,
              "clock_ns": {"period": PERIOD_NS, "high": HIGH_NS}, "levels": LEVELS, "span_sigma_a": SPAN,
              "points": {point.name: results[point] for point in points}}
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(report, indent=1) + "\n")
    print(f"{'point':14} {'sigma_A':>8} {'sigma_B':>8} {'se':>6} {'ratio':>6} {'offset':>8} {'decisions':>9} "
          f"{'cpu s':>7}")
    for name, entry in report["points"].items():
        print(f"{name:14} {entry['sigma_a_uv']:8.1f} {entry['sigma_b_uv']:8.1f} {entry['sigma_b_se_uv']:6.1f} "
              f"{entry['ratio']:6.3f} {entry['offset_uv']:8.1f} {entry['decisions']:9d} {entry['cpu_s']:7.0f}")
    over = [name for name, entry in report["points"].items() if entry["se_relative"] > SE_LIMIT]
    if over:
        sys.exit(f"noise: the standard error of sigma_B is over {SE_LIMIT * 100:g} % at {', '.join(over)}; "
                 f"raise --sweeps")


if __name__ == "__main__":
    main()
