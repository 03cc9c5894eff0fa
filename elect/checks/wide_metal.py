"""Space beside wide metal lines, M1.e, Mn.e, M1.f, Mn.f and TM2.bR."""

from dataclasses import dataclass

import klayout.db as db

from elect.checks.layout import Flat, Options, Result, format_um, least_pair
from elect.draw import nm

NAME = "wide_metal"
SEARCH = 1000   # search past the rule, nm

M1_E_WIDTH = 300        # M1.e, wider than
MN_E_WIDTH = 390        # Mn.e, wider than
E_RUN = 1000            # M1.e and Mn.e, parallel run above
F_WIDTH = 10000         # M1.f and Mn.f, wider than
F_RUN = 10000           # M1.f and Mn.f, parallel run above
M1_F_SPACE = 600        # M1.f
TM2_WIDTH = 5000        # TM2.bR, wider than
TM2_RUN = 50000         # TM2.bR, parallel run above
TM2_SPACE = 5000        # TM2.bR


@dataclass(frozen=True)
class Rule:
    layer: str
    name: str
    space: int
    width: int
    run: int

    @property
    def label(self) -> str:
        return f"{self.layer} {self.name}"


def rules(kit) -> list[Rule]:
    found = [Rule("Metal1", "M1.e", nm(kit.rule("M1.e")), M1_E_WIDTH, E_RUN),
             Rule("Metal1", "M1.f", M1_F_SPACE, F_WIDTH, F_RUN)]
    for level in range(2, 6):
        found.append(Rule(f"Metal{level}", f"M{level}.e", nm(kit.rule("Mn.e")), MN_E_WIDTH, E_RUN))
        found.append(Rule(f"Metal{level}", f"M{level}.f", nm(kit.rule("Mn.f")), F_WIDTH, F_RUN))
    found.append(Rule("TopMetal2", "TM2.bR", TM2_SPACE, TM2_WIDTH, TM2_RUN))
    return found


def least_space(metal: db.Region, rule: Rule) -> tuple[bool, float | None]:
    """Whether the layer has a line wider than the rule's width, and the least space beside one."""
    if rule.width % 2:
        raise ValueError(f"{rule.label}: width {rule.width} nm is not even")
    wide = metal.sized(-rule.width // 2).sized(rule.width // 2)
    if wide.is_empty():
        return False, None

    # Edges of the wide parts that are real sides of the metal, against every
    # metal edge, so that a wide line facing another wide line counts too.
    sides = wide.edges() & metal.edges()
    pairs = sides.separation_check(metal.edges(), rule.space + SEARCH, False, db.Metrics.Projection,
                                   None, rule.run + 1, None)
    best = least_pair(pairs)
    return True, None if best is None else best[0]


def check(flat: Flat, options: Options) -> Result:
    figures, parts, passed = {}, [], True
    for rule in rules(flat.kit):
        wide, least = least_space(flat.region(rule.layer), rule)
        if not wide:
            continue
        figures[rule.label] = least
        if least is None:
            parts.append(f"{rule.label} none within {format_um(rule.space + SEARCH)} um")
            continue
        if least < rule.space:
            passed = False
        parts.append(f"{rule.label} {format_um(least)} um, rule {format_um(rule.space)} um")
    if not parts:
        return Result(NAME, True, "no wide metal line")
    return Result(NAME, passed, "; ".join(parts), figures)
