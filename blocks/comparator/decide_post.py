import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from post import run  # noqa: E402

from domino.analysis.comparator import ComparatorError, captured, clock_edges, read_waveforms  # noqa: E402

NAMES = ["v(clk)", "v(outp)", "v(outn)", "v(q)", "v(inp)", "v(inn)", "v(track)", "i(vddd)"]
CYCLES = 9          # rising edges of the 40 MHz record
SETTLED_NS = 5.5    # after the falling edge, with the input still held
READ_NS = 3.0       # after the falling edge, where the register's Q is read


def measure(path, vdd):
    time, waves = read_waveforms(path, NAMES)
    clock = waves["v(clk)"]
    rises = clock_edges(time, clock, vdd)
    falls = clock_edges(time, clock, vdd, rising=False)
    if len(rises) != CYCLES or len(falls) != CYCLES:
        raise ComparatorError(f"{path}: {len(rises)} rising and {len(falls)} falling clock edges, not {CYCLES} of each")

    # CAPTURE
    # Cycle k holds a positive input for even k, so the expected bit alternates from 1. A decision
    # that misses the falling edge leaves the register with the previous bit.
    expected = [1 - cycle % 2 for cycle in range(CYCLES)]
    bits = captured(time, list(falls), waves["v(q)"], vdd, READ_NS * 1e-9)
    errors = sum(bit != want for bit, want in zip(bits, expected))

    # KICKBACK ON THE HELD TOP PLATES
    difference = waves["v(inp)"] - waves["v(inn)"]
    residual, peak = [], []
    for cycle in range(1, CYCLES):
        for moment in (rises[cycle] - 0.5e-9, falls[cycle] + SETTLED_NS * 1e-9):
            if np.interp(moment, time, waves["v(track)"]) > vdd / 2:
                raise ComparatorError(f"{path}: the inputs track at {moment * 1e9:.3f} ns, where they must be held")
        before = np.interp(rises[cycle] - 0.5e-9, time, difference)
        after = np.interp(falls[cycle] + SETTLED_NS * 1e-9, time, difference)
        inside = (time >= rises[cycle] - 0.5e-9) & (time <= falls[cycle] + SETTLED_NS * 1e-9)
        residual.append(abs(after - before))
        peak.append(np.max(np.abs(difference[inside] - before)))

    # POWER OVER WHOLE CYCLES
    start, stop = rises[1], rises[-1]
    inside = (time >= start) & (time <= stop)
    current = -np.trapezoid(waves["i(vddd)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])

    return {
        "capture_errors": errors,
        "kickback_uv": max(residual) * 1e6,
        "kick_peak_mv": max(peak) * 1e3,
        "i_vddd_ua": current * 1e6,
        "power_uw": current * vdd * 1e6,
    }


def main(argv=None):
    run("decide_post", "decide.dat", measure, argv)


if __name__ == "__main__":
    main()
