"""Wiring capacitance of each net in a flat netlist that Magic extracted with resistance,
and the capacitance between the nets of a block for the sizing runs."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from elect import netlists


class ParasiticsError(ValueError):
    pass


def net(node: str) -> str:
    return node.split("__")[0].upper()


def farad(text: str) -> float:
    try:
        value = float(netlists.number(text))
    except ValueError:
        value = -1.0
    if value < 0:
        raise ParasiticsError(f"cannot read the capacitance {text!r}")
    return value


def capacitors(path: Path) -> list[tuple[str, str, float]]:
    """(net, net, farad) of every capacitor, each node named by its net. A missing or
    garbled file, or one without a capacitor, raises ParasiticsError."""
    if not path.is_file():
        raise ParasiticsError(f"{path}: no such file")
    try:
        lines = netlists.logical_lines(path.read_text())
    except ValueError as error:
        raise ParasiticsError(f"{path}: {error}") from None
    found = []
    for number, line in lines:
        words = line.split()
        if words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise ParasiticsError(f"{path}:{number}: a capacitor needs two nodes and a value: {line!r}")
        found.append((net(words[1]), net(words[2]), farad(words[3])))
    if not found:
        raise ParasiticsError(f"{path}: no capacitor found")
    return found


def read(path: Path) -> tuple[dict[str, float], float]:
    """Capacitance to each net and the total of every capacitor, in farad.

    Magic splits a net into pieces named NET__piece, and each piece counts to
    its net. A capacitor between two nets counts to both, and once to the total.
    """
    nets, total = defaultdict(float), 0.0
    for first, second, value in capacitors(path):
        nets[first] += value
        if second != first:
            nets[second] += value
        total += value
    return dict(nets), total


def couplings(path: Path, kept: tuple, ground: str) -> dict[tuple[str, str], float]:
    """Capacitance between each pair of the kept nets, in farad, keyed by the two names
    in order. A net that is not kept counts as ground, and a capacitor within one net
    is left out."""
    kept = tuple(name.upper() for name in kept)
    ground = ground.upper()
    if ground not in kept:
        raise ParasiticsError(f"the ground net {ground} must be one of the kept nets")
    found = defaultdict(float)
    for first, second, value in capacitors(path):
        ends = sorted(name if name in kept else ground for name in (first, second))
        if ends[0] != ends[1]:
            found[tuple(ends)] += value
    missing = [name for name in kept if not any(name in pair for pair in found)]
    if missing:
        raise ParasiticsError(f"{path}: no capacitor on {', '.join(missing)}")
    return dict(sorted(found.items()))


def write_couplings(found: dict, path: Path, source: str) -> None:
    lines = [f"# capacitance between the nets of {source}",
             "# written by python3 -m elect.parasitics --couplings; do not edit",
             "net_a,net_b,farad"]
    lines += [f"{first},{second},{value:.6g}" for (first, second), value in found.items()]
    path.write_text("\n".join(lines) + "\n")


def read_couplings(path: Path) -> tuple[tuple[str, str, float], ...]:
    """The (net_a, net_b, farad) rows of a file that write_couplings wrote."""
    if not path.is_file():
        raise ParasiticsError(f"{path}: no such file")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0] != "net_a,net_b,farad":
        raise ParasiticsError(f"{path}: expected the header net_a,net_b,farad")
    found = []
    for number, line in enumerate(rows[1:], 2):
        words = line.split(",")
        if len(words) != 3 or not all(words[:2]) or words[0] == words[1]:
            raise ParasiticsError(f"{path}: row {number} needs two different nets and a value: {line!r}")
        found.append((words[0], words[1], farad(words[2])))
    if not found:
        raise ParasiticsError(f"{path}: no coupling found")
    return tuple(found)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m elect.parasitics",
                                     description="wiring capacitance of each net of an extracted netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="*", help="nets to print (default: all), or with --couplings "
                        "the nets to keep, the first of them the ground")
    parser.add_argument("--couplings", type=Path, metavar="CSV",
                        help="write the capacitance between each pair of the nets to this file")
    parser.add_argument("--source", default="", help="words for the file's first line")
    args = parser.parse_args(argv)
    if args.couplings:
        if len(args.nets) < 2:
            parser.error("--couplings needs a ground net and at least one other net")
        try:
            found = couplings(args.netlist, tuple(args.nets), args.nets[0])
        except ParasiticsError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        write_couplings(found, args.couplings, args.source or str(args.netlist))
        for (first, second), value in found.items():
            print(f"{first} {second} = {value * 1e15:.2f} fF")
        return 0
    try:
        nets, total = read(args.netlist)
    except ParasiticsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    wanted = [name.upper() for name in args.nets] or sorted(nets)
    missing = [name for name in wanted if name not in nets]
    if missing:
        print(f"error: {args.netlist}: no capacitor on {', '.join(missing)}", file=sys.stderr)
        return 2
    for name in wanted:
        print(f"{name} = {nets[name] * 1e15:.2f} fF")
    print(f"total = {total * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
