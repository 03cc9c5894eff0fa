"""Wiring capacitance of each net in a flat netlist that Magic extracted with resistance."""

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


def read(path: Path) -> tuple[dict[str, float], float]:
    """Capacitance to each net and the total of every capacitor, in farad.

    Magic splits a net into pieces named NET__piece, and each piece counts to
    its net. A capacitor between two nets counts to both, and once to the total.
    """
    if not path.is_file():
        raise ParasiticsError(f"{path}: no such file")
    try:
        lines = netlists.logical_lines(path.read_text())
    except ValueError as error:
        raise ParasiticsError(f"{path}: {error}") from None
    nets, total, count = defaultdict(float), 0.0, 0
    for number, line in lines:
        words = line.split()
        if words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise ParasiticsError(f"{path}:{number}: a capacitor needs two nodes and a value: {line!r}")
        value = farad(words[3])
        first, second = net(words[1]), net(words[2])
        nets[first] += value
        if second != first:
            nets[second] += value
        total += value
        count += 1
    if not count:
        raise ParasiticsError(f"{path}: no capacitor found")
    return dict(nets), total


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m elect.parasitics",
                                     description="wiring capacitance of each net of an extracted netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="*", help="nets to print (default: all)")
    args = parser.parse_args(argv)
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
