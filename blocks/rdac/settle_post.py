import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from bench import PHASES, probed_taps  # noqa: E402

from domino.analysis.settle import SettleError, read_wrdata, settling_time, worst  # noqa: E402

FINAL_NS = 5.0  # the tap's own voltage, averaged over the end of each phase


def measure(folder, vdd):
    """Settling time in ns of every output move, grouped by the figure it counts toward."""
    band = vdd / 128
    names = ["v(outp)", "v(outn)"] + [f"v(xdut.t{tap})" for tap in probed_taps()]
    time, waves = read_wrdata(Path(folder) / "settle.dat", names)
    figures = {}
    for phase in PHASES:
        start, end = phase["start"] * 1e-9, phase["end"] * 1e-9
        inside = (time >= start) & (time <= end)
        tail = inside & (time >= end - FINAL_NS * 1e-9)
        for side, tap in phase["after"].items():
            final = float(np.mean(waves[f"v(xdut.t{tap})"][tail]))
            output = waves[f"v(out{side.lower()})"]
            if side in phase["before"]:
                # A move from a tap the output never reached would be measured from the wrong place.
                before = phase["before"][side]
                error = np.interp(start, time, output) - np.interp(start, time, waves[f"v(xdut.t{before})"])
                if abs(error) > band:
                    raise SettleError(f"output {side} was {error * 1e3:.1f} mV from tap {before} when it moved "
                                      f"to tap {tap} at {phase['start']:g} ns")
            seconds = settling_time(time[inside], output[inside], start, final, band)
            figures.setdefault(phase["figure"], {})[f"{side.lower()}{tap}"] = seconds * 1e9
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("settle_post: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        figures = measure(folder, float(vdd))
        lines = []
        for figure, moves in figures.items():
            lines += [f"{figure}_{move} = {ns:.4g}" for move, ns in moves.items()]
            lines.append(f"{figure} = {worst(moves)[1]:.4g}")
    except (SettleError, ValueError) as error:
        sys.exit(f"settle_post: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
