import argparse
import sys
from pathlib import Path

from elect.build import build
from elect.cells import blocks, cells, netlists


def names(text: str) -> frozenset:
    return frozenset(word.strip() for word in text.split(",") if word.strip())


def check(args, parser) -> int:
    from elect.checks import CHECKS, Flat, InputError, Options, read_gds
    from elect.kit import Kit, KitError

    options = Options(inputs=names(args.inputs), vdd=names(args.vdd), vss=names(args.vss))
    if not options.vdd or not options.vss:
        parser.error("--vdd and --vss need at least one net name")
    try:
        kit = Kit()
    except KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    failures = errors = runs = 0
    for path in args.gds:
        try:
            layout = read_gds(path, kit)
        except InputError as error:
            print(f"error: {error}", file=sys.stderr)
            errors += 1
            continue
        for top in layout.top_cells():
            flat = Flat(kit, layout, top)
            for module in CHECKS:
                runs += 1
                try:
                    result = module.check(flat, options)
                except Exception as error:  # a check that crashes must not read as a pass
                    print(f"{top.name}  {module.NAME}  ERROR  {type(error).__name__}: {error}")
                    print(f"error: {path}: {top.name}: {module.NAME} raised {type(error).__name__}: {error}",
                          file=sys.stderr)
                    errors += 1
                    continue
                print(f"{top.name}  {result.check}  {'PASS' if result.passed else 'FAIL'}  {result.summary}")
                failures += not result.passed

    print(f"{failures} failed, {errors} errors, {runs} checks run on {len(args.gds)} files")
    if errors:
        return 2
    return 1 if failures else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m elect")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("build", help="write build/gds, build/spice and build/lef")
    run.add_argument("--out", default="build")
    run.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    checks = commands.add_parser("check", help="run the guard ring, n-well, tie and wide-metal checks on GDS files")
    checks.add_argument("--inputs", default="INP,INN,BA,BB", help="nets of wells that need an n+ ring too")
    checks.add_argument("--vdd", default="VDD", help="supply nets of PMOS wells and n+ rings")
    checks.add_argument("--vss", default="VSS", help="nets of p+ rings")
    checks.add_argument("gds", nargs="+", help="GDS files")
    args = parser.parse_args(argv)

    if args.command == "check":
        return check(args, checks)

    chosen, tops, unlaid = cells(), blocks(), netlists()
    if args.cells:
        unknown = set(args.cells) - {cell.name for cell in chosen + tops + unlaid}
        if unknown:
            parser.error(f"unknown cells: {', '.join(sorted(unknown))}")
        chosen = [cell for cell in chosen if cell.name in args.cells]
        tops = [block for block in tops if block.name in args.cells]
        unlaid = [block for block in unlaid if block.name in args.cells]
    for path in build(chosen, Path(args.out), tops, unlaid):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
