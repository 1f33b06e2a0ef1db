import argparse
import sys
from pathlib import Path

from .comparator import size_comparator
from .kit import KitError, read_kit, read_resistor
from .rdac import size_rdac
from .report import render, summary, to_json
from .unitcap import ArrayGeometry, SizingError, size_unit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m domino.sizing")
    parser.add_argument("--json", type=Path, help="numbers for the layout generators")
    parser.add_argument("--report", type=Path, help="Markdown report, doc/sizing.md")
    parser.add_argument("--runs", type=Path, default=Path("build/sizing/rdac"), help="ngspice run folders of the rdac sizing")
    parser.add_argument("--comparator-runs", type=Path, default=Path("build/sizing/comparator"),
                        help="ngspice run folders of the comparator sizing")
    parser.add_argument("--reuse-runs", action="store_true",
                        help="read the comparator's runs again where their decks are unchanged")
    args = parser.parse_args(argv)

    try:
        kit = read_kit()
        geometry = ArrayGeometry.from_tech()
        sizing = size_unit(kit, geometry)
        rdac = size_rdac(sizing, read_resistor(), args.runs)
        comparator = size_comparator(args.comparator_runs, reuse=args.reuse_runs)
    except (KitError, SizingError) as error:
        sys.exit(f"sizing: {error}")

    for path, text in ((args.json, to_json(sizing, rdac, comparator)),
                       (args.report, render(kit, sizing, geometry, rdac=rdac, comparator=comparator))):
        if path:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    print(summary(sizing, rdac, comparator), end="")


if __name__ == "__main__":
    main()
