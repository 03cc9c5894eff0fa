import argparse
import sys
from pathlib import Path

from elect.build import build
from elect.cells import cells


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m elect")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("build", help="write build/gds, build/spice and build/lef")
    run.add_argument("--out", default="build")
    run.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    args = parser.parse_args(argv)

    chosen = cells()
    if args.cells:
        unknown = set(args.cells) - {cell.name for cell in chosen}
        if unknown:
            parser.error(f"unknown cells: {', '.join(sorted(unknown))}")
        chosen = [cell for cell in chosen if cell.name in args.cells]
    for path in build(chosen, Path(args.out)):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
