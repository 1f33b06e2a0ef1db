import argparse
import os
import sys
from pathlib import Path

from domino.analysis.comparator import ComparatorError


def run(prog, default, measure, argv=None):
    """Reads a bench's wrdata file from its run folder, or from --data, and prints its figures."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--data", type=Path, help=f"wrdata file; default {default} in $SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, help="default $SIGNOFF_VDD")
    args = parser.parse_args(argv)
    folder, vdd = os.environ.get("SIGNOFF_DIR"), args.vdd or os.environ.get("SIGNOFF_VDD")
    path = args.data or (Path(folder) / default if folder else None)
    if path is None or vdd is None:
        sys.exit(f"{prog}: give --data and --vdd, or set SIGNOFF_DIR and SIGNOFF_VDD")
    try:
        figures = measure(path, float(vdd))
    except (ComparatorError, ValueError) as error:
        sys.exit(f"{prog}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
