import json
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parents[1] / "blocks" / "cdac"))
import generate  # noqa: E402

from domino import gds  # noqa: E402

RUNS = 5


def main():
    unit = json.loads(Path("build/sizing/sizing.json").read_text())["unit_w_um"]
    times = []
    with tempfile.TemporaryDirectory() as folder:
        for run in range(RUNS):
            start = time.perf_counter()
            design, _layout = generate.build(unit)
            gds.write(design, Path(folder) / f"cdac{run}.gds", "cdac")
            times.append(time.perf_counter() - start)
    times.sort()
    print(f"cdac generation, {RUNS} runs: median {times[RUNS // 2]:.2f} s, least {times[0]:.2f} s")


if __name__ == "__main__":
    main()
