import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

SCALE = "time"
NUMBER = re.compile(r"[+-]?((\d+\.?\d*|\.\d+)([eE][+-]?\d+)?|nan|inf|infinity)", re.IGNORECASE)

# A waveform must stay in the band for a tenth of the record after the edge, and for 5 ns or
# more, before it counts as settled. A slow tail that creeps into the band just before the
# record ends is refused rather than reported. At the 42 ns limit the record must therefore
# run 47 ns or more past the edge.
HOLD_FRACTION = 0.1
HOLD_MIN = 5e-9


class SettleError(ValueError):
    pass


# WAVEFORMS

def read_wrdata(path, names):
    """Time and the named columns of an ngspice wrdata file.

    The file must be written with wr_singlescale and wr_vecnames set. Equal consecutive
    times are kept, because wrdata prints nine significant digits unless numdgt is raised and
    a fast edge late in a long record then prints as a run of equal times. A crossing inside
    such a run is placed at its time. Time that falls is refused.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SettleError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SettleError(f"{path}: cannot be read ({error})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise SettleError(f"{path}: empty file")

    header = lines[0].split()
    if NUMBER.fullmatch(header[0]):
        raise SettleError(f"{path}: the first line names no columns (write it with set wr_vecnames)")
    if header[0] != SCALE:
        raise SettleError(f"{path}: the first column is {header[0]}, not {SCALE}")
    if header.count(SCALE) > 1:
        raise SettleError(f"{path}: {SCALE} comes before every vector (write it with set wr_singlescale)")

    names = list(names)
    if not names:
        raise SettleError("no waveform named")
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise SettleError(f"{path}: no column {', '.join(missing)} (the file holds {', '.join(header[1:])})")
    repeated = [name for name in names if header.count(name) > 1]
    if repeated:
        raise SettleError(f"{path}: column {', '.join(repeated)} appears more than once")

    # PARSE
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise SettleError(f"{path}, line {number}: blank line inside the data")
        if len(fields) != len(header):
            raise SettleError(f"{path}, line {number}: {len(fields)} columns where the header names {len(header)}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise SettleError(f"{path}, line {number}: {field!r} is not a number")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise SettleError(f"{path}: {len(rows)} sample, two or more are needed")
    data = np.array(rows)

    # CHECK
    wanted = [SCALE] + names
    for name in wanted:
        column = data[:, header.index(name)]
        bad = np.flatnonzero(~np.isfinite(column))
        if bad.size:
            raise SettleError(f"{path}, line {bad[0] + 2}: {name} is {column[bad[0]]}")
    time = data[:, 0]
    falls = np.flatnonzero(np.diff(time) < 0)
    if falls.size:
        index = falls[0] + 1
        raise SettleError(f"{path}, line {index + 2}: time falls from {time[index - 1]:g} s to {time[index]:g} s")
    if time[-1] <= time[0]:
        raise SettleError(f"{path}: time does not advance")
    return time, {name: data[:, header.index(name)] for name in names}


# SETTLING

def _finite(label, number):
    try:
        number = float(number)
    except (TypeError, ValueError):
        raise SettleError(f"{label} {number!r} is not a number") from None
    if not math.isfinite(number):
        raise SettleError(f"{label} is {number}")
    return number


def settling_time(time, value, start, final, band, hold=None):
    """Seconds from start until the waveform enters final +/- band for the last time.

    The crossing is interpolated linearly between samples. The waveform must end inside the
    band and have been there for hold seconds (by default HOLD_FRACTION of the record after
    start, and HOLD_MIN or more).
    """
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise SettleError(f"time and value must be numbers ({error})") from None
    if time.ndim != 1 or time.shape != value.shape:
        raise SettleError(f"time and value differ in shape ({time.shape} and {value.shape})")
    if time.size < 2:
        raise SettleError(f"{time.size} sample, two or more are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SettleError("time or value holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise SettleError("time falls")
    start = _finite("start", start)
    final = _finite("final", final)
    band = _finite("band", band)
    if band <= 0:
        raise SettleError(f"band {band:g} V is not positive")
    if not time[0] <= start <= time[-1]:
        raise SettleError(f"start {start * 1e9:g} ns lies outside the record "
                          f"({time[0] * 1e9:g} ns to {time[-1] * 1e9:g} ns)")
    if time[-1] == start:
        raise SettleError(f"no sample after start {start * 1e9:g} ns")

    # RECORD AFTER START
    first = np.searchsorted(time, start, side="left")
    times, values = time[first:], value[first:]
    if times[0] > start:
        level = np.interp(start, time[first - 1:first + 1], value[first - 1:first + 1])
        times = np.concatenate(([start], times))
        values = np.concatenate(([level], values))
    end = times[-1]
    if hold is None:
        hold = max(HOLD_FRACTION * (end - start), HOLD_MIN)
    hold = _finite("hold", hold)
    if hold < 0:
        raise SettleError(f"hold {hold:g} s is negative")

    # LAST ENTRY
    error = values - final
    outside = np.abs(error) > band
    if outside[-1]:
        raise SettleError(f"never settles: the record ends {error[-1] * 1e3:.3f} mV from {final:g} V, "
                          f"outside the band of +/-{band * 1e3:.3f} mV")
    entry = start
    if outside.any():
        last = np.flatnonzero(outside)[-1]
        edge = final + band if error[last] > 0 else final - band
        fraction = (edge - values[last]) / (values[last + 1] - values[last])
        entry = times[last] + fraction * (times[last + 1] - times[last])
    if end - entry < hold:
        raise SettleError(f"inside the band for only {(end - entry) * 1e9:.3f} ns at the end of the record, "
                          f"the hold time is {hold * 1e9:.3f} ns")
    return entry - start


def worst(results):
    """Name and time of the slowest waveform; equal times go to the name that sorts first."""
    if not results:
        raise SettleError("no settling times to compare")
    for name, value in results.items():
        _finite(f"settling time of {name}", value)
    name = max(sorted(results), key=lambda key: results[key])
    return name, results[name]


# COMMAND LINE

def parse_final(text):
    name, equals, volts = text.rpartition("=")
    if not equals or not name:
        raise SettleError(f"--final {text!r} is not NAME=VOLTS")
    return name, _finite(f"--final {name}", volts)


def measure(path, start, band, finals, hold=None):
    """Settling time of every named waveform in a wrdata file, in seconds."""
    time, columns = read_wrdata(path, finals)
    results = {}
    for name, final in finals.items():
        try:
            results[name] = settling_time(time, columns[name], start, final, band, hold)
        except SettleError as error:
            raise SettleError(f"{name}: {error}") from None
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m domino.analysis.settle")
    parser.add_argument("--data", type=Path, required=True, help="ngspice wrdata file")
    parser.add_argument("--start", type=float, required=True, help="control edge, s")
    parser.add_argument("--band", type=float, required=True, help="half width of the band, V")
    parser.add_argument("--final", action="append", required=True, metavar="NAME=VOLTS",
                        help="waveform and its final value, once for each waveform")
    parser.add_argument("--hold", type=float, help="time the waveform must stay in the band, s")
    parser.add_argument("--figure", default="settle_ns", help="name of the printed figures")
    args = parser.parse_args(argv)

    try:
        finals = {}
        for text in args.final:
            name, volts = parse_final(text)
            if name in finals:
                raise SettleError(f"--final {name} is given twice")
            finals[name] = volts
        results = measure(args.data, args.start, args.band, finals, args.hold)
        _name, slowest = worst(results)
    except SettleError as error:
        sys.exit(f"settle: {error}")

    for name, seconds in results.items():
        print(f"{args.figure}_{name} = {seconds * 1e9:.3f}")
    print(f"{args.figure} = {slowest * 1e9:.3f}")


if __name__ == "__main__":
    main()
