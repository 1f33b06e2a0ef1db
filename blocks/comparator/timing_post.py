import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from post import run  # noqa: E402

from domino.analysis.comparator import ComparatorError, clock_edges, decision_time, read_waveforms  # noqa: E402

NAMES = ["v(clk)", "v(outp)", "v(outn)"]
BITS = (1, 0)       # the first decision from the SR latch's 0, then the other sign
WINDOW_NS = 48.0    # of the 50 ns high phase


def measure(path, vdd):
    time, waves = read_waveforms(path, NAMES)
    clock = waves["v(clk)"]
    rises = clock_edges(time, clock, vdd)
    if len(rises) != len(BITS):
        raise ComparatorError(f"{path}: {len(rises)} rising clock edges, not {len(BITS)}")
    times = []
    for rise, bit in zip(rises, BITS):
        seconds, _bit = decision_time(time, clock, waves["v(outp)"], waves["v(outn)"], rise - 0.5e-9, vdd,
                                      WINDOW_NS * 1e-9, bit)
        times.append(seconds)
    return {"decision_ns": max(times) * 1e9, "decision_fast_ns": min(times) * 1e9}


def main(argv=None):
    run("timing_post", "timing.dat", measure, argv)


if __name__ == "__main__":
    main()
