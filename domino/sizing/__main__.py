import argparse
import sys
from pathlib import Path

from .kit import KitError, read_kit
from .report import render, summary, to_json
from .unitcap import ArrayGeometry, SizingError, size_unit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m domino.sizing")
    parser.add_argument("--json", type=Path, help="numbers for the layout generators")
    parser.add_argument("--report", type=Path, help="Markdown report, doc/sizing.md")
    args = parser.parse_args(argv)

    try:
        kit = read_kit()
        geometry = ArrayGeometry.from_tech()
        sizing = size_unit(kit, geometry)
    except (KitError, SizingError) as error:
        sys.exit(f"sizing: {error}")

    for path, text in ((args.json, to_json(sizing)), (args.report, render(kit, sizing, geometry))):
        if path:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    print(summary(sizing), end="")


if __name__ == "__main__":
    main()
