import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from statistics import NormalDist

import numpy as np

from .kit import NUMBER, kit_root
from .unitcap import UNITS, SizingError

SEGMENTS = 32
SWITCH_L = 0.15
SD_EXTENT = 0.29  # contacted diffusion beside a gate, um
DROP = 0.01  # V across a power-down switch for its on-resistance
DROP_TAPS = tuple(0.25 * 2**index for index in range(6))  # drops across a tap switch, in tap steps
AC_FREQUENCY = 1e7
WIRING_FF = 20.0  # estimate for the cdac bottom-plate bus and the route to the rdac
CYCLE_NS = 25.0
DECISION_NS = 8.0
BUDGET_NS = 2 * CYCLE_NS - DECISION_NS
SHARE = 2 / 3  # of the budget, for the hand model
STRING_CURRENT = 22e-6
LENGTH_STEP = 0.05
PD_DROP = 1 / 50  # of a tap step, at STRING_CURRENT
PD_LEAK = 10e-9  # a tenth of the rdac_off_current row
TEMPERATURES = (-40, 27, 125)
TIMEOUT = 300

# Sweep ranges: an nfet is only tried up to tap 24 and a pfet from tap 8.
N_TAPS = range(1, 25)
P_TAPS = range(8, SEGMENTS)
CAP_TAPS = (0, 8, 16, 24, 32)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    res: str
    cap: str


CORNERS = (
    Corner("tt", "tt", 1.8, "nom", "nom"),
    Corner("slow_hot", "ss", 1.62, "high", "high"),
    Corner("fast_cold", "ff", 1.98, "low", "low"),
)
SIZING_POINT = ("slow_hot", -40)


# DEVICES

@dataclass(frozen=True)
class Device:
    kind: str  # "n" or "p"
    w: float  # per finger, um
    fingers: int = 1
    l: float = SWITCH_L

    @property
    def width(self):
        return round(self.w * self.fingers, 6)

    @property
    def area(self):
        return self.width * self.l

    @property
    def model(self):
        return {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}[self.kind]

    def card(self, name, drain, gate, source, body):
        # The drain is the side with fewer diffusion strips, so an even finger count shares it.
        drains, sources = (self.fingers + 1) // 2, (self.fingers + 2) // 2
        return (f"x{name} {drain} {gate} {source} {body} {self.model} l={self.l:g} w={self.width:g} nf={self.fingers} "
                f"ad={drains * self.w * SD_EXTENT:.6g} as={sources * self.w * SD_EXTENT:.6g} "
                f"pd={2 * drains * (self.w + SD_EXTENT):.6g} ps={2 * sources * (self.w + SD_EXTENT):.6g}")

    def label(self):
        text = f"{self.w:g} um" if self.fingers == 1 else f"{self.fingers} x {self.w:g} um"
        return text if self.l == SWITCH_L else f"{text}, L {self.l:g} um"


@lru_cache
def tap_candidates(kind):
    singles = [Device(kind, w) for w in (0.42, 0.5, 0.65, 0.84, 1.0, 1.3, 1.65, 2.0)]
    fingered = [Device(kind, w, fingers) for w, fingers in
                ((1.25, 2), (1.5, 2), (2.0, 2), (2.0, 3), (1.5, 4), (2.0, 4), (2.0, 5), (2.0, 6), (2.0, 8), (2.0, 10), (2.0, 12))]
    return tuple(sorted(singles + fingered, key=lambda device: (device.width, device.fingers)))


@lru_cache
def power_down_candidates(kind):
    lengths = (SWITCH_L,) if kind == "n" else (0.15, 0.18, 0.2, 0.25, 0.3)
    counts = (2, 3, 4, 5, 6, 8, 10, 12, 16) if kind == "n" else (4, 6, 8, 10, 12, 16, 20, 24, 32, 40, 48, 64)
    devices = [Device(kind, 4.0, fingers, l) for l in lengths for fingers in counts]
    return tuple(sorted(devices, key=lambda device: (device.area, device.width)))


@dataclass(frozen=True)
class Switch:
    kind: str  # "n", "p" or "t"
    devices: tuple

    @property
    def width(self):
        return sum(device.width for device in self.devices)

    def label(self):
        if self.kind == "t":
            return f"n {self.devices[0].label()}, p {self.devices[1].label()}"
        return self.devices[0].label()


# MODEL CARDS

def model_lines(corner):
    """The kit's section for the transistor process with the corner's passives swapped in, as signoff loads it."""
    path = kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = list(library_section(path, corner.process))
    text = "\n".join(lines)
    if corner.res != "nom":
        if "parameters_res_nom" not in text or "res_typical__cap_typical" not in text:
            raise SizingError(f"section {corner.process} of {path} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    return text.splitlines()


def library_section(path, name):
    if not path.is_file():
        raise SizingError(f"{path} not found")
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise SizingError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from library_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


# DECKS

def tap_voltage(k, vt):
    return k * vt / SEGMENTS


def move_sides(k):
    """(output above the tap, taps moved) for the moves that end on tap k."""
    return [(above, step) for step, _, above in tap_moves()[k]]


def move_node(index, k, above):
    return f"r{index}k{k}{'a' if above else 'b'}"


def temperature_name(temp):
    return f"m{-temp}" if temp < 0 else f"{temp}"


def switch_deck(kind, corner, segment_l):
    """One kind of device at one process: on-resistance, drain and source capacitance, the power-down candidates."""
    vt = corner.vdd
    on, off = ("vdd", "0") if kind == "n" else ("0", "vdd")
    body = "0" if kind == "n" else "vdd"
    lines = [f"* rdac switches, {kind}fet at {corner.process}", *model_lines(corner), f"vdd vdd 0 {vt}"]

    # Sweeping vdrop over 0 to 5 puts 0.25 x 2^vdrop tap steps across every switch, up to the start of its move.
    lines.append("* CURRENT ALONG EACH MOVE")
    lines.append("vdrop drop 0 0")
    saved = []
    for k in (N_TAPS if kind == "n" else P_TAPS):
        v = tap_voltage(k, vt)
        lines.append(f"vt{k} t{k} 0 {v:.9g}")
        for index, device in enumerate(tap_candidates(kind)):
            for above, step in move_sides(k):
                node = move_node(index, k, above)
                lines.append(f"b{node} {node}s 0 v={v:.9g}{'+' if above else '-'}{vt / SEGMENTS:.9g}*min(0.25*pow(2,v(drop)),{step})")
                lines.append(f"v{node} {node}s {node} 0")
                lines.append(device.card(node, node, on, f"t{k}", body))
                saved.append(f"i(v{node})")

    lines.append("* CAPACITANCE")
    for k in CAP_TAPS:
        v = tap_voltage(k, vt)
        for index, device in enumerate(tap_candidates(kind)):
            for mode, gate in (("on", on), ("off", off), ("src", off)):
                node = f"c{mode}{index}k{k}"
                lines.append(f"v{node} {node} 0 {v:.9g} ac 1")
                lines.append(f"v{node}q {node}q 0 {v:.9g}")
                drain, source = (f"{node}q", node) if mode == "src" else (node, f"{node}q")
                lines.append(device.card(node, drain, gate, source, body))
                saved.append(f"i(v{node})")

    lines.append("* POWER-DOWN SWITCHES")
    for index, device in enumerate(power_down_candidates(kind)):
        if kind == "n":
            lines += [f"vpd{index} pd{index} 0 {DROP}", device.card(f"pd{index}", f"pd{index}", "vdd", "0", "0"),
                      f"vpl{index} pl{index} 0 {vt}", device.card(f"pl{index}", f"pl{index}", "0", "0", "0")]
        else:
            lines += [f"vpd{index} pd{index} 0 {vt}", f"vpe{index} pe{index} 0 {vt - DROP:.9g}",
                      device.card(f"pd{index}", f"pe{index}", "0", f"pd{index}", "vdd"),
                      f"vpl{index} pl{index} 0 {vt}", device.card(f"pl{index}", "0", "vdd", f"pl{index}", "vdd")]
        saved += [f"i(vpd{index})", f"i(vpl{index})"]

    if kind == "n":
        lines.append("* STRING")
        lines.append(f"vstring s0 0 {vt}")
        for index in range(SEGMENTS):
            end = f"s{index + 1}" if index < SEGMENTS - 1 else "0"
            lines.append(f"xs{index} s{index} {end} 0 sky130_fd_pr__res_high_po_1p41 l={segment_l:g}")
        saved.append("i(vstring)")

    lines += [f".save {' '.join(saved[start:start + 20])}" for start in range(0, len(saved), 20)]
    lines += [".control", "option klu", "set filetype=ascii"]
    for temp in TEMPERATURES:
        name = temperature_name(temp)
        lines += [f"option temp={temp}", f"dc vdrop 0 {len(DROP_TAPS) - 1} 1", f"write dc_{name}.raw",
                  f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", f"write ac_{name}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# NGSPICE

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"cannot open|mismatched|^Too (few|many) parameters|[Uu]nknown (model|subckt|parameter)", re.M)


def run_decks(decks, folder, analyses=2, reuse=False):
    """Runs every deck in its own folder, one ngspice thread each, all at once.

    Each deck must run the given number of analyses at every temperature, in order. With reuse,
    a folder whose deck is the same text and whose log holds a finished run is read again
    rather than run again."""
    if not shutil.which("ngspice"):
        raise SizingError("ngspice is not on PATH")
    jobs = {}
    for name, text in decks.items():
        run = Path(folder) / name
        if reuse and (run / "deck.sp").is_file() and (run / "deck.sp").read_text() == text \
                and (run / "ngspice.log").is_file():
            jobs[name] = (run, None, None)
            continue
        run.mkdir(parents=True, exist_ok=True)
        for old in run.glob("*.raw"):
            old.unlink()
        (run / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        (run / "deck.sp").write_text(text)
        log = open(run / "ngspice.log", "w")
        jobs[name] = (run, log, subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT,
                                                 env=dict(os.environ, OMP_NUM_THREADS="1")))
    failed = []
    for name, (run, log, process) in jobs.items():
        if process is None:
            code = 0
        else:
            try:
                code = process.wait(timeout=TIMEOUT)
            except subprocess.TimeoutExpired:
                process.kill()
                process.wait()
                code = "timeout"
            log.close()
        text = (run / "ngspice.log").read_text(errors="replace")
        error = ERROR.search(text)
        if code != 0 or error:
            line = text[text.rfind("\n", 0, error.start()) + 1:].split("\n", 1)[0].strip() if error else f"exit {code}"
            failed.append(f"{run}/ngspice.log: {line}")
            continue
        temps = [float(value) for value in re.findall(r"^Doing analysis at TEMP = (\S+) ", text, re.M)]
        expected = [float(temp) for temp in TEMPERATURES for _ in range(analyses)]
        if temps != expected:
            failed.append(f"{run}/ngspice.log: analyses ran at {temps}, not {expected}")
    if failed:
        raise SizingError("ngspice failed: " + "; ".join(failed))
    return {name: run for name, (run, _, _) in jobs.items()}


RAW_VARIABLE = re.compile(r"\t(\d+)\t(\S+)\t(?:voltage|current|frequency|notype|time)")
RAW_FIRST = {"real": re.compile(rf" *(\d+)\t({NUMBER})"), "complex": re.compile(rf" *(\d+)\t({NUMBER},{NUMBER})")}
RAW_NEXT = {"real": re.compile(rf"\t({NUMBER})"), "complex": re.compile(rf"\t({NUMBER},{NUMBER})")}


def raw_number(text, flags):
    if flags == "real":
        return float(text)
    real, imaginary = text.split(",")
    return complex(float(real), float(imaginary))


def read_raw(path):
    """An ASCII raw file, every line accounted for: values by name, one number a point or an array of them."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} not found")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    for key in ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points"):
        if index >= len(lines) or not lines[index].startswith(key + ":"):
            raise SizingError(f"{path}:{index + 1}: expected '{key}:', found {lines[index] if index < len(lines) else 'the end'!r}")
        header[key] = lines[index].split(":", 1)[1].strip()
        index += 1
    flags = header["Flags"]
    if flags not in ("real", "complex") or not header["No. Points"].isdigit() or not header["No. Variables"].isdigit():
        raise SizingError(f"{path}: unexpected header {header}")
    count, points = int(header["No. Variables"]), int(header["No. Points"])
    if lines[index:index + 1] != ["Variables:"]:
        raise SizingError(f"{path}:{index + 1}: expected 'Variables:'")
    names = []
    for offset, line in enumerate(lines[index + 1:index + 1 + count]):
        match = RAW_VARIABLE.fullmatch(line)
        if not match or int(match[1]) != offset:
            raise SizingError(f"{path}:{index + 2 + offset}: cannot parse variable line {line!r}")
        names.append(match[2])
    index += 1 + count
    if len(names) != count or lines[index:index + 1] != ["Values:"]:
        raise SizingError(f"{path}:{index + 1}: expected {count} variables, then 'Values:'")
    index += 1
    columns = [[] for _ in names]
    for point in range(points):
        for offset in range(count):
            line = lines[index] if index < len(lines) else None
            if line is None:
                raise SizingError(f"{path}: ends at point {point}, value {offset} of {count}")
            match = (RAW_NEXT[flags] if offset else RAW_FIRST[flags]).fullmatch(line)
            if not match or (offset == 0 and int(match[1]) != point):
                raise SizingError(f"{path}:{index + 1}: cannot parse value line {line!r}")
            columns[offset].append(raw_number(match[match.lastindex], flags))
            index += 1
        if index < len(lines) and lines[index] == "":
            index += 1
    if index != len(lines):
        raise SizingError(f"{path}:{index + 1}: unexpected line {lines[index]!r} after {points} points")
    return {name: column[0] if points == 1 else np.array(column) for name, column in zip(names, columns)}


def value(table, name, path):
    if name not in table:
        raise SizingError(f"{path}: no value for {name}")
    return table[name]


# MEASUREMENTS

@dataclass
class Table:
    """One corner at one temperature, as arrays over [candidate, tap 0..32] in ohm, F and A.

    curves holds the switch current over [candidate, tap, output above or below, drop]."""
    vt: float
    curves: dict
    r_on: dict
    c_on: dict
    c_off: dict
    c_source: dict
    pd_r: dict
    pd_leak: dict
    string_current: float


def on_resistance(current):
    return DROP / current if current > 0 else math.inf


def small_signal(curves, vt):
    """On-resistance at the smallest drop, the higher of the two sides where a tap is reached both ways."""
    drop = DROP_TAPS[0] * vt / SEGMENTS
    with np.errstate(divide="ignore"):
        return np.fmax(drop / curves[:, :, 0, 0], drop / curves[:, :, 1, 0])


def interpolate(columns):
    return np.array([np.interp(range(SEGMENTS + 1), CAP_TAPS, row) for row in columns])


def read_tables(runs):
    tables = {}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            name = temperature_name(temp)
            parts = {}
            for kind in "np":
                run = runs[f"{corner.process}_{kind}"]
                op_path, ac_path = run / f"dc_{name}.raw", run / f"ac_{name}.raw"
                sweep, ac = read_raw(op_path), read_raw(ac_path)
                if not np.allclose(value(sweep, "v(v-sweep)", op_path), range(len(DROP_TAPS))):
                    raise SizingError(f"{op_path}: the drop sweep is not 0 to {len(DROP_TAPS) - 1}")
                op = {name: column[0] for name, column in sweep.items()}
                candidates = tap_candidates(kind)
                curves = np.full((len(candidates), SEGMENTS + 1, 2, len(DROP_TAPS)), np.nan)
                for k in (N_TAPS if kind == "n" else P_TAPS):
                    for index in range(len(candidates)):
                        for above, step in move_sides(k):
                            count = sum(taps <= step for taps in DROP_TAPS)
                            current = value(sweep, f"i(v{move_node(index, k, above)})", op_path)[:count]
                            curves[index, k, 0 if above else 1, :count] = np.maximum(current if above else -current, 0.0)
                r_on = small_signal(curves, corner.vdd)
                caps = {}
                for mode in ("on", "off", "src"):
                    columns = np.zeros((len(candidates), len(CAP_TAPS)))
                    for index in range(len(candidates)):
                        for column, k in enumerate(CAP_TAPS):
                            current = value(ac, f"i(vc{mode}{index}k{k})", ac_path)
                            columns[index, column] = -current.imag / (2 * math.pi * AC_FREQUENCY)
                    if (columns <= 0).any():
                        raise SizingError(f"{ac_path}: a {mode} capacitance is not positive")
                    caps[mode] = interpolate(columns)
                pd = power_down_candidates(kind)
                pd_r = np.array([on_resistance(-value(op, f"i(vpd{index})", op_path)) for index in range(len(pd))])
                pd_leak = np.array([-value(op, f"i(vpl{index})", op_path) for index in range(len(pd))])
                if (pd_leak < -1e-12).any():
                    raise SizingError(f"{op_path}: an off power-down switch carries current the wrong way")
                parts[kind] = (r_on, caps, pd_r, pd_leak, curves)
                if kind == "n":
                    string_current = -value(op, "i(vstring)", op_path)
            tables[corner.name, temp] = Table(
                vt=corner.vdd,
                curves={kind: parts[kind][4] for kind in "np"},
                r_on={kind: parts[kind][0] for kind in "np"},
                c_on={kind: parts[kind][1]["on"] for kind in "np"},
                c_off={kind: parts[kind][1]["off"] for kind in "np"},
                c_source={kind: parts[kind][1]["src"] for kind in "np"},
                pd_r={kind: parts[kind][2] for kind in "np"},
                pd_leak={kind: np.maximum(parts[kind][3], 0.0) for kind in "np"},
                string_current=string_current,
            )
    return tables


def measure(segment_l, folder):
    decks = {f"{corner.process}_{kind}": switch_deck(kind, corner, segment_l) for corner in CORNERS for kind in "np"}
    return read_tables(run_decks(decks, folder))


# STRING

def string_current(model, segment_l, corner, temp, r_ends=0.0):
    return corner.vdd / (SEGMENTS * model.segment(segment_l, corner.res, corner.process, temp) + r_ends)


def segment_length(model, current=STRING_CURRENT, vt=1.8, step=LENGTH_STEP, longest=100.0):
    """Segment length on the step whose string draws nearest the current at 1.8 V, nominal, 27 C."""
    nominal = Corner("nominal", "tt", vt, "nom", "nom")
    lengths = [round(count * step, 6) for count in range(1, round(longest / step) + 1)]
    best = min(lengths, key=lambda l: (abs(string_current(model, l, nominal, 27) - current), l))
    if best in (lengths[0], lengths[-1]):
        raise SizingError(f"no segment length between {lengths[0]} and {lengths[-1]} um draws {current * 1e6:g} uA")
    return best


def thevenin(k, r_segment, r_top=0.0, r_bottom=0.0, segments=SEGMENTS):
    below = r_bottom + k * r_segment
    above = r_top + (segments - k) * r_segment
    return below * above / (below + above)


def check_string(model, segment_l, tables, tolerance=1e-3):
    for corner in CORNERS:
        for temp in TEMPERATURES:
            hand = string_current(model, segment_l, corner, temp)
            simulated = tables[corner.name, temp].string_current
            if abs(simulated / hand - 1) > tolerance:
                raise SizingError(f"string current at {corner.name}, {temp} C: ngspice {simulated * 1e6:.4f} uA, "
                                  f"hand model {hand * 1e6:.4f} uA")


# SEQUENCE

def moves(segments=SEGMENTS):
    """(from, to, taps, first) for every move of the P output. The N output takes tap 32 - k, the same set mirrored."""
    middle = segments // 2
    found = []
    frontier = [middle]
    step = middle // 2
    while step >= 1:
        reached = []
        for tap in frontier:
            for to in (tap - step, tap + step):
                found.append((tap, to, step, step == middle // 2))
                reached.append(to)
        frontier = reached
        step //= 2
    return found


@lru_cache
def tap_moves(segments=SEGMENTS):
    """(taps, first, from above) of the moves that end on each tap.

    The N output reaches each tap from the same side as the P output. Tap 16 ends no move and is held
    to one-tap moves from either side."""
    middle = segments // 2
    found = {k: [] for k in range(1, segments)}
    for start, to, step, first in moves(segments):
        found[to].append((step, first, start > to))
    found[middle] = [(1, False, True), (1, False, False)]
    return {tap: tuple(entries) for tap, entries in found.items()}


# LOAD AND SETTLING

@dataclass(frozen=True)
class Condition:
    """Everything but the tap switches at one corner and temperature."""
    name: str
    temp: int
    vt: float
    r_segment: float
    r_top: float
    r_bottom: float
    c_lsb: float  # LSB capacitor in series with the rest of its array
    c_wiring: float
    c_segment: float  # substrate cap of one segment


@dataclass(frozen=True)
class Design:
    kinds: dict  # "n", "p" or "t" by tap
    devices: dict  # candidate index by kind, a pair of n and p indices for "t"

    def switch(self, kind):
        if kind == "t":
            n, p = self.devices["t"]
            return Switch("t", (tap_candidates("n")[n], tap_candidates("p")[p]))
        return Switch(kind, (tap_candidates(kind)[self.devices[kind]],))

    def used(self):
        return sorted(set(self.kinds.values()), key="npt".index)

    def width(self):
        return sum(self.switch(kind).width for kind in self.kinds.values())

    def transistors(self):
        return sum(len(self.switch(kind).devices) for kind in self.kinds.values())


def switch_arrays(table, kind, devices):
    """On, off and source capacitance and small-signal on-resistance of one switch kind over taps 0..32."""
    parts = list(zip("np", devices["t"])) if kind == "t" else [(kind, devices[kind])]
    c_on = sum(table.c_on[part][index] for part, index in parts)
    c_off = sum(table.c_off[part][index] for part, index in parts)
    c_source = sum(table.c_source[part][index] for part, index in parts)
    with np.errstate(divide="ignore"):
        r_on = 1 / sum(1 / table.r_on[part][index] for part, index in parts)
    return c_on, c_off, c_source, r_on


def move_integral(drops, currents, r_thevenin, start, band, points=48):
    """Time per farad for the output to settle from start to band, the integral of de / I(e).

    The error e is the switch's drop plus the string's Thevenin drop, e = d + I(d) R_th. Below the
    smallest drop the switch is taken as linear."""
    if not (currents > 0).all():
        return math.inf
    log_error = np.log(drops + currents * r_thevenin)
    log_current = np.log(currents)
    grid = np.linspace(math.log(band), math.log(start), points)
    current = np.interp(grid, log_error, log_current)
    below = grid < log_error[0]
    current[below] = log_current[0] + grid[below] - log_error[0]
    integrand = np.exp(grid - current)
    return float(((integrand[1:] + integrand[:-1]) / 2 * np.diff(grid)).sum())


def tap_integrals(curves, k, tap_step, r_thevenin):
    """The slowest move onto tap k for each row of curves [row, tap, side, drop]."""
    result = np.zeros(curves.shape[0])
    for step, _, above in tap_moves()[k]:
        count = sum(drop <= step for drop in DROP_TAPS)
        drops = np.array(DROP_TAPS[:count]) * tap_step
        rows = curves[:, k, 0 if above else 1, :count]
        times = [move_integral(drops, row, r_thevenin, step * tap_step, tap_step / 4) for row in rows]
        result = np.maximum(result, times)
    return result


def switch_integrals(condition, table):
    """Settling time per farad of load for every candidate of each kind (pairs for "t") over taps 0..32."""
    tap_step = condition.vt / SEGMENTS
    pairs = tgate_pairs()
    curves = dict(table.curves)
    curves["t"] = table.curves["n"][[i for i, _ in pairs]] + table.curves["p"][[j for _, j in pairs]]
    measured = {"n": N_TAPS, "p": P_TAPS, "t": range(P_TAPS.start, N_TAPS.stop)}
    found = {}
    for kind, rows in curves.items():
        found[kind] = np.full((rows.shape[0], SEGMENTS + 1), np.nan)
        for k in measured[kind]:
            r_thevenin = thevenin(k, condition.r_segment, condition.r_top, condition.r_bottom)
            found[kind][:, k] = tap_integrals(rows, k, tap_step, r_thevenin)
    return found


def all_integrals(conditions, tables):
    return {key: switch_integrals(condition, tables[key]) for key, condition in conditions.items()}


def settle(condition, table, design, integrals):
    """Hand settling of the moves onto each tap, as arrays over taps 0..32 (ends unused), in ohm, F and s."""
    taps = np.arange(SEGMENTS + 1)
    inner = slice(1, SEGMENTS)
    arrays = {kind: switch_arrays(table, kind, design.devices) for kind in design.used()}
    kinds = [design.kinds.get(k) for k in taps]
    c_on, c_off, c_source, r_on = (np.array([arrays[kind][part][k] if kind else np.nan for k, kind in enumerate(kinds)])
                                   for part in range(4))
    off_all = sum(arrays[design.kinds[k]][1] for k in design.kinds)
    junctions = off_all - c_off + c_on
    load = condition.c_lsb + condition.c_wiring + junctions

    c_string = np.nansum(condition.c_segment + 2 * c_source[inner])
    r_loop = SEGMENTS * condition.r_segment + condition.r_top + condition.r_bottom
    tau_wake = r_loop * c_string / math.pi**2
    # The string's slowest mode takes 4/pi of a uniform error, here a whole rail.
    wake = tau_wake * math.log(4 / math.pi * 4 * SEGMENTS)

    pairs = tgate_pairs()
    index = {"n": design.devices["n"], "p": design.devices["p"], "t": pairs.index(tuple(design.devices["t"]))}
    per_farad = np.array([integrals[kind][index[kind], k] if kind else np.nan for k, kind in enumerate(kinds)])
    step, first = move_arrays()
    r_thevenin = thevenin_array(condition)
    time = load * per_farad + np.where(first, wake, 0.0)
    return {"r_on": r_on, "r_thevenin": r_thevenin, "load": load, "junctions": junctions, "per_farad": per_farad,
            "time": time, "step": step, "first": first, "wake": wake, "tau_wake": tau_wake, "c_string": c_string}


@lru_cache
def move_arrays():
    """The longest move onto each tap, and whether it is a first move, over taps 0..32."""
    moves_by_tap = tap_moves()
    taps = range(SEGMENTS + 1)
    step = np.array([max(move[0] for move in moves_by_tap[k]) if k in moves_by_tap else np.nan for k in taps])
    first = np.array([k in moves_by_tap and any(move[1] for move in moves_by_tap[k]) for k in taps])
    return step, first


@lru_cache
def thevenin_array(condition):
    return np.array([thevenin(k, condition.r_segment, condition.r_top, condition.r_bottom) for k in range(SEGMENTS + 1)])


def allowed_integral(result, target):
    """The largest settling time per farad that meets the target at each tap with the present load."""
    return (target - np.where(result["first"], result["wake"], 0.0)) / result["load"]


# CHOICE

@lru_cache
def tgate_pairs():
    n, p = tap_candidates("n"), tap_candidates("p")
    pairs = [(i, j) for i in range(len(n)) for j in range(len(p)) if n[i].fingers == p[j].fingers]
    return tuple(sorted(pairs, key=lambda pair: (n[pair[0]].width + p[pair[1]].width, abs(n[pair[0]].width - p[pair[1]].width), pair)))


def meeting(integrals, allowed, taps):
    """Which candidates stay within the allowed time per farad at every condition and tap."""
    ok = np.ones(integrals[0].shape[0], dtype=bool)
    for table, limit in zip(integrals, allowed):
        ok &= (table[:, taps] <= limit[taps]).all(axis=1)
    return ok


def least_sizes(kinds, conditions, tables, target, integrals=None, rounds=200):
    """The smallest sizes of each kind that meet the target everywhere, or None.

    Growing a switch adds load to every move, so each kind starts at its smallest candidate and only
    moves up the list, to the next one that meets, until every kind meets with the load of the others."""
    integrals = integrals or all_integrals(conditions, tables)
    keys = list(conditions)
    pairs = tgate_pairs()
    rows = {kind: [integrals[key][kind] for key in keys] for kind in "npt"}
    taps = {kind: [k for k, value in kinds.items() if value == kind] for kind in "npt"}
    index = {"n": 0, "p": 0, "t": 0}
    for _ in range(rounds):
        design = Design(kinds, {"n": index["n"], "p": index["p"], "t": pairs[index["t"]]})
        allowed = [allowed_integral(settle(conditions[key], tables[key], design, integrals[key]), target) for key in keys]
        moved = False
        for kind in "npt":
            if not taps[kind]:
                continue
            ok = meeting(rows[kind], allowed, taps[kind])
            if ok[index[kind]]:
                continue
            above = np.flatnonzero(ok[index[kind] + 1:])
            if not above.size:
                return None
            index[kind] += 1 + int(above[0])
            moved = True
        if not moved:
            return design
    raise SizingError(f"switch sizes did not settle in {rounds} rounds for kinds {kinds}")


def least_target(kinds, conditions, tables, high, integrals=None, resolution=0.05e-9):
    """The shortest target that some sizes of these kinds meet, to the resolution."""
    integrals = integrals or all_integrals(conditions, tables)
    low = 0.0
    if least_sizes(kinds, conditions, tables, high, integrals) is None:
        return None
    while high - low > resolution:
        middle = (low + high) / 2
        if least_sizes(kinds, conditions, tables, middle, integrals) is None:
            low = middle
        else:
            high = middle
    return high


def kinds_between(last_n, first_p, segments=SEGMENTS):
    return {k: "n" if k <= last_n else "p" if k >= first_p else "t" for k in range(1, segments)}


def choose_switches(conditions, tables, target, integrals=None):
    """Kinds by tap voltage, nfets from tap 1, pfets to tap 31, transmission gates between; least total width wins."""
    integrals = integrals or all_integrals(conditions, tables)
    best = None
    for last_n in range(min(P_TAPS) - 1, max(N_TAPS) + 1):
        for first_p in range(max(last_n + 1, min(P_TAPS)), max(N_TAPS) + 2):
            design = least_sizes(kinds_between(last_n, first_p), conditions, tables, target, integrals)
            if design is None:
                continue
            cost = (round(design.width(), 6), design.transistors(), last_n, -first_p)
            if best is None or cost < best[0]:
                best = (cost, design)
    if best is None:
        raise SizingError(f"no tap switches of the candidate sizes settle within {target * 1e9:.1f} ns at every corner")
    return best[1]


def choose_power_down(tables, drop=PD_DROP, current=STRING_CURRENT, leak=PD_LEAK, point=SIZING_POINT):
    """Smallest gate area whose drop at the string current stays within a share of a tap step at the sizing point,
    and whose leakage when off stays below the limit everywhere."""
    table = tables[point]
    limit = drop * table.vt / SEGMENTS / current
    chosen = {}
    for kind in "np":
        for index, device in enumerate(power_down_candidates(kind)):
            if table.pd_r[kind][index] <= limit and all(other.pd_leak[kind][index] <= leak for other in tables.values()):
                chosen[kind] = index
                break
        else:
            raise SizingError(f"no power-down {kind}fet has at most {limit:.1f} ohm at {point[0]}, {point[1]} C "
                              f"and leaks at most {leak * 1e9:g} nA when off")
    return chosen


# MISMATCH

def segment_sigma(model, segment_l):
    body = model.body(segment_l)
    head = model.head()
    sigma_body = model.mismatch_body / math.sqrt(model.w * segment_l) * body
    sigma_head = model.mismatch_head / math.sqrt(model.w) * head
    return math.hypot(sigma_body, sigma_head) / (body + head), sigma_body / body, sigma_head / head


def step_sigma(sigma_segment, segments=SEGMENTS):
    # A step is one segment over the mean of all of them, so its own share drops out once.
    return sigma_segment * math.sqrt(1 - 1 / segments)


def dnl_sigma(sigma_step):
    # A code step moves each side by one tap, half an LSB each, on two different segments.
    return sigma_step / math.sqrt(2)


def expected_extreme(draws):
    return NormalDist().inv_cdf(1 - 0.5 / draws)


# SIZING

@dataclass
class RdacSizing:
    segment_l: float
    model: object
    tables: dict
    conditions: dict
    design: Design
    power_down: dict
    results: dict
    target: float
    floor: float
    sigma: tuple
    neighbours: dict
    c_unit_ff: dict
    cp_ff: float
    seconds: float

    def switch(self, kind):
        return self.design.switch(kind)

    def power_down_device(self, kind):
        return power_down_candidates(kind)[self.power_down[kind]]

    def worst_first(self, key):
        """The slower 8-tap move from power-down at one condition: (time, tap)."""
        result = self.results[key]
        return max((float(result["time"][k]), k) for k in range(1, SEGMENTS) if result["first"][k])

    def worst_move(self, key):
        result = self.results[key]
        return max((float(result["time"][k]), k) for k in range(1, SEGMENTS))


def lsb_series(c_unit, cp):
    rest = (UNITS - 1) * c_unit + cp
    return c_unit * rest / (c_unit + rest)


def build_conditions(model, segment_l, tables, power_down, unit):
    conditions = {}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            table = tables[corner.name, temp]
            conditions[corner.name, temp] = Condition(
                name=corner.name, temp=temp, vt=corner.vdd,
                r_segment=model.segment(segment_l, corner.res, corner.process, temp),
                r_top=table.pd_r["p"][power_down["p"]],
                r_bottom=table.pd_r["n"][power_down["n"]],
                c_lsb=lsb_series(unit.c_unit_ff[corner.cap] * 1e-15, unit.cp_ff["total"] * 1e-15),
                c_wiring=WIRING_FF * 1e-15,
                c_segment=model.substrate_cap(segment_l, corner.cap, corner.process),
            )
    return conditions


def neighbour_sizes(design, conditions, tables, integrals, point=SIZING_POINT):
    """Worst settling at the sizing point with one kind a candidate smaller or larger."""
    pairs = tgate_pairs()
    found = {}
    for kind in design.used():
        rows = {}
        for shift in (-1, 1):
            devices = dict(design.devices)
            if kind == "t":
                index = pairs.index(devices["t"]) + shift
                if not 0 <= index < len(pairs):
                    continue
                devices["t"] = pairs[index]
            else:
                devices[kind] += shift
                if not 0 <= devices[kind] < len(tap_candidates(kind)):
                    continue
            other = Design(design.kinds, devices)
            result = settle(conditions[point], tables[point], other, integrals[point])
            rows[shift] = (other.switch(kind), float(np.nanmax(result["time"])))
        found[kind] = rows
    return found


def size_rdac(unit, model, folder, share=SHARE):
    start = time.perf_counter()
    segment_l = segment_length(model)
    tables = measure(segment_l, folder)
    check_string(model, segment_l, tables)
    power_down = choose_power_down(tables)
    conditions = build_conditions(model, segment_l, tables, power_down, unit)
    target = share * BUDGET_NS * 1e-9
    integrals = all_integrals(conditions, tables)
    design = choose_switches(conditions, tables, target, integrals)
    results = {key: settle(condition, tables[key], design, integrals[key]) for key, condition in conditions.items()}
    worst = max(float(np.nanmax(result["time"])) for result in results.values())
    if worst > target:
        raise SizingError(f"chosen switches settle in {worst * 1e9:.2f} ns, over the {target * 1e9:.1f} ns target")
    return RdacSizing(
        segment_l=segment_l, model=model, tables=tables, conditions=conditions, design=design,
        power_down=power_down, results=results, target=target,
        floor=least_target(design.kinds, conditions, tables, target, integrals),
        sigma=segment_sigma(model, segment_l), neighbours=neighbour_sizes(design, conditions, tables, integrals),
        c_unit_ff=unit.c_unit_ff, cp_ff=unit.cp_ff["total"], seconds=time.perf_counter() - start,
    )
