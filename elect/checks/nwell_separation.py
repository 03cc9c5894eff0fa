"""NW.b1: merged n-wells of different nets kept apart."""

import itertools

import klayout.db as db

from elect.checks.layout import Flat, Options, Result, format_um, least_distance
from elect.draw import nm

NAME = "nwell_separation"


def check(flat: Flat, options: Options) -> Result:
    rule = nm(flat.kit.rule("NW.b1"))
    wells = {}
    for net, region in flat.nets("NWell"):
        wells.setdefault(net, db.Region()).insert(region)
    if not wells:
        return Result(NAME, True, "no NWell")
    if len(wells) == 1:
        return Result(NAME, True, f"every NWell is on one net ({next(iter(wells)).name})")

    least, nets = None, ()
    for first, second in itertools.combinations(sorted(wells), 2):
        distance = least_distance(wells[first].merged(), wells[second].merged())
        if distance is not None and (least is None or distance < least):
            least, nets = distance, (first, second)
    if least is None:
        raise RuntimeError("wells of different nets found, but no space between them was measured")

    passed = least >= rule
    first, second = nets[0].name, nets[1].name
    between = f"{first} and {second}"
    if first == second:
        between += " (same label, not joined)"
    summary = f"least {format_um(least)} um between {between}, NW.b1 {format_um(rule)} um"
    return Result(NAME, passed, summary, {"least": least}, (first, second))
